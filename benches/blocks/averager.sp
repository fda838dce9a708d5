pd_averager operating point, time constant and noise
.include header.spice
.include cells.spice

.param vin={vdd - 0.15}
XAVG ina inb avga avgb 0 pd_averager
Vina ina 0 DC {vin} AC 1
Vinb inb 0 DC {vin} PULSE({vin} {vin + 0.01} 10u 100n 100n 10 20)

.control
set num_threads=1

* NOISE OF THE RESISTOR
noise v(avga) vina dec 10 10 100k
print onoise_total
setplot noise2
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"

* OPERATING POINT
op
let offset_uv = 1e6 * (v(avga) - v(ina))
echo "op_offset_uv = $&offset_uv"

* STEP RESPONSE
save avgb inb
tran 2u 2.5m
let target = v(inb)[0] + 0.00632
meas tran t63 when v(avgb) = target rise=1
let tau_ms = 1e3 * (t63 - 10.05e-6)
echo "tau_ms = $&tau_ms"
.endc
.end
