#!/usr/bin/env bash
# Model header for one corner: PROCESS TEMP VDD [RES CAP], res and cap each typical, high or low.
set -euo pipefail
process=$1 temp=$2 vdd=$3 res=${4:-typical} cap=${5:-typical}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
[ -d "$lib" ] || { echo "corner_header: no $lib" >&2; exit 1; }
case $process in tt|ss|ff|sf|fs) ;; *) echo "corner_header: unknown process $process" >&2; exit 1;; esac
rescap=res_${res}__cap_${cap}
res_params=${res/typical/nom} cap_params=${cap/typical/nom}
[ -f "$lib/rescap/$rescap.spice" ] || { echo "corner_header: no rescap corner $rescap" >&2; exit 1; }

cat <<HEADER
* $process, $vdd V, $temp C, $rescap
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_$res_params.spice
.include $lib/continuous/parameters_cap_$cap_params.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER
