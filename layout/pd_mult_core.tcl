drc off
snap internal
cellname rename (UNNAMED) pd_mult_core

# GRID AND PAINT
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# UNITS
# name, model, width per finger, length, fingers, then the gate, drain, source and body nets.
# Even stripes are drains.
proc unit {name model w l nf gate drain source body} {
    return [list $name $model $w $l $nf $gate $drain $source $body]
}

# MP runs from VDD (A) up to GN (F), MN from GP (A) down to VSS (H), M3 from OUT (A) down to S (D).
proc mp {pos half} {
    set order {A B C D E F}
    set index [lsearch $order $pos]
    set drain [expr {$index == 5 ? "GN$half" : "P$pos$half"}]
    set source [expr {$index == 0 ? "VDD" : "P[lindex $order [expr {$index - 1}]]$half"}]
    return [unit MP$pos$half pfet 4 2 3 VBP $drain $source VDD]
}

proc mn {pos half} {
    set order {A B C D E F G H}
    set index [lsearch $order $pos]
    set drain [expr {$index == 0 ? "GP$half" : "N$pos$half"}]
    set source [expr {$index == 7 ? "VSS" : "N[lindex $order [expr {$index + 1}]]$half"}]
    return [unit MN$pos$half nfet 2 4 1 VBN $drain $source VSS]
}

proc m3 {pos half} {
    set order {A B C D}
    set index [lsearch $order $pos]
    set drain [expr {$index == 0 ? "OUT$half" : "K[lindex $order [expr {$index - 1}]]$half"}]
    set source [expr {$index == 3 ? "S$half" : "K$pos$half"}]
    return [unit M3$pos$half nfet 20 1 4 GN$half $drain $source GN$half]
}

proc dummy {model w l net} {
    return [unit DUMMY $model $w $l 1 $net $net $net $net]
}

# COMMON-CENTROID ROWS, TOP TO BOTTOM
# A and B name the half, D is a dummy with every terminal on one net.
#   MP     D  MPA.A MPA.B MPB.B MPB.A ... MPF.B MPF.A  D                 n-well on VDD
#   M6     D  A B B A A B B A A B B A  D                                 n-well islands on GPA, GPB
#   M4 M5  D  M4A M4B M5B M5A M5A M5B M4B M4A  D                         n-well islands on GPA, GPB
#   M1 M2  D  M1A M1B M2B M2A M2A M2B M1B M1A  D                         p-well islands, deep n-well
#   M3 M7  D  M7A M3A.A M3A.B M3B.B M3B.A M7B M7B M3C.A M3C.B M3D.B M3D.A M7A  D
#                                                                        p-well islands, deep n-well
#   MN     D  MNA.A MNA.B MNB.B MNB.A ... MNH.B MNH.A  D                 substrate
# Each entry holds the units and the gap between them.
set rows {}

set row [list [dummy pfet 4 2 VDD]]
foreach {pos half} {A A A B B B B A C A C B D B D A E A E B F B F A} {lappend row [mp $pos $half]}
lappend row [dummy pfet 4 2 VDD]
lappend rows [list $row 0.5]

set row [list [dummy pfet 12.5 1 VDD]]
foreach half {A B B A A B B A A B B A} {
    lappend row [unit M6$half pfet 12.5 1 10 GP$half VSS S$half GP$half]
}
lappend row [dummy pfet 12.5 1 VDD]
lappend rows [list $row 2.0]

set row [list [dummy pfet 12.5 1 VDD]]
foreach {device half} {4 A 4 B 5 B 5 A 5 A 5 B 4 B 4 A} {
    set input [expr {$device == 5 ? "Y" : ($half == "A" ? "XP" : "XN")}]
    lappend row [unit M$device$half pfet 12.5 1 3 GP$half GP$half $input GP$half]
}
lappend row [dummy pfet 12.5 1 VDD]
lappend rows [list $row 2.0]

set row [list [dummy nfet 20 1 VDD]]
foreach {device half} {1 A 1 B 2 B 2 A 2 A 2 B 1 B 1 A} {
    set input [expr {$device == 2 ? "Y" : ($half == "A" ? "XP" : "XN")}]
    lappend row [unit M$device$half nfet 20 1 5 GN$half GN$half $input GN$half]
}
lappend row [dummy nfet 20 1 VDD]
lappend rows [list $row 1.5]

set row [list [dummy nfet 20 4 VDD]]
foreach {device half} {7 A A A A B B B B A 7 B 7 B C A C B D B D A 7 A} {
    if {$device == 7} {
        lappend row [unit M7$half nfet 20 4 1 VDD VDD OUT$half VDD]
    } else {
        lappend row [m3 $device $half]
    }
}
lappend row [dummy nfet 20 4 VDD]
lappend rows [list $row 1.5]

set row [list [dummy nfet 2 4 VSS]]
foreach {pos half} {A A A B B B B A C A C B D B D A E A E B F B F A G A G B H B H A} {
    lappend row [mn $pos $half]
}
lappend row [dummy nfet 2 4 VSS]
lappend rows [list $row 0.6]

set deep_rows {3 4}
# Half A's spines stand on the left and half B's on the right at mirrored places. The shared
# nets have a spine further out on each side and tracks across the whole width, so they cross
# both halves' spines alike.
set half_a_spines {XP OUTA GNA GPA SA}
set half_b_spines {XN OUTB GNB GPB SB}
set shared_spines {VDD VSS Y VBP VBN}
set spine_nets [concat $half_a_spines $half_b_spines $shared_spines]
set partner [dict create XP XN XN XP OUTA OUTB OUTB OUTA GNA GNB GNB GNA GPA GPB GPB GPA SA SB SB SA]
set ports {VDD VSS XP XN Y OUTA OUTB GNA GNB GPA GPB VBP VBN}

# UNIT GEOMETRY
# Offsets of the kit generator's output with topc 1, botc 0 and guard 1, from the lower left of
# the guard ring's centre line. Its n-well and our p-well islands extend 0.265 um past that line.
proc unit_width {l nf} {return [expr {1.14 + $nf * ($l + 0.29)}]}
proc unit_height {model w} {return [expr {0.475 + $w + ($model eq "nfet" ? 0.785 : 0.835)}]}
proc pad_offset {model} {return [expr {$model eq "nfet" ? 0.16 : 0.205}]}

# X PLACEMENT AND PINS
# pins: row index, side (drop or rise), net, x
set pins {}
set placed {}
set xmin 1e9
set xmax -1e9
foreach entry $rows {
    lassign $entry units gap
    set total [expr {-$gap}]
    foreach u $units {
        lassign $u name model w l nf
        set total [expr {$total + [unit_width $l $nf] + $gap}]
    }
    set x [expr {round(-$total / 2.0 * 200) / 200.0}]
    set xs {}
    foreach u $units {
        lassign $u name model w l nf gate drain source body
        lappend xs $x
        set pitch [expr {$l + 0.29}]
        set r [llength $placed]
        lappend pins [list $r rise $gate [expr {$x + 0.715 + $l / 2.0}]]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            if {$net ne $gate} {lappend pins [list $r drop $net [expr {$x + 0.57 + $k * $pitch}]]}
        }
        if {$body ne $gate} {lappend pins [list $r drop $body $x]}
        set x [expr {$x + [unit_width $l $nf] + $gap}]
    }
    set xmin [expr {min($xmin, [lindex $xs 0])}]
    set xmax [expr {max($xmax, $x - $gap)}]
    lappend placed $xs
}

# SPINES
# spine_x holds each net's spines, left before right
set spine_x [dict create]
set offset 6.0
foreach a $half_a_spines b $half_b_spines {
    dict set spine_x $a [list [expr {$xmin - $offset}]]
    dict set spine_x $b [list [expr {$xmax + $offset}]]
    set offset [expr {$offset + 1.0}]
}
foreach net $shared_spines {
    dict set spine_x $net [list [expr {$xmin - $offset}] [expr {$xmax + $offset}]]
    set offset [expr {$offset + 1.0}]
}

# TRACKS
# Channel c lies above row c. Its upper zone takes the source and drain stripes of row c - 1,
# which drop in metal1, and its lower zone the gates of row c, which rise in metal1, so the two
# never cross. Tracks are packed left-edge first within a zone. A track of one half reaches
# as far as the mirror image of its partner's, so the two halves' tracks have equal length.
set tracks [dict create]
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} {
    foreach zone {upper lower} {
        set spans [dict create]
        foreach pin $pins {
            lassign $pin r side net x
            if {!(($zone eq "upper" && $side eq "drop" && $r == $c - 1) ||
                  ($zone eq "lower" && $side eq "rise" && $r == $c))} continue
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set reach [dict create]
        foreach net [dict keys $spans] {
            lassign [dict get $spans $net] a b
            if {$net in $half_b_spines} {set far $a} else {set far $b}
            if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} {
                lassign [dict get $spans [dict get $partner $net]] pa pb
                if {$net in $half_b_spines} {set far [expr {min($a, -$pb)}]} else {set far [expr {max($b, -$pa)}]}
            }
            dict set reach $net $far
        }
        foreach net [dict keys $spans] {
            if {$net in $half_b_spines} {
                dict set spans $net [list [dict get $reach $net] [lindex [dict get $spine_x $net] 0]]
            } elseif {$net in $half_a_spines} {
                dict set spans $net [list [lindex [dict get $spine_x $net] 0] [dict get $reach $net]]
            } elseif {$net in $shared_spines} {
                dict set spans $net [dict get $spine_x $net]
            }
        }
        # Spine nets take a slot each, half A's above the shared nets and half B's mirrored below
        # them, so the two halves see the same neighbours.
        set ends {}
        set assigned {}
        set a_side {}
        set b_side {}
        set middle {}
        foreach a $half_a_spines b $half_b_spines {
            if {[dict exists $spans $a]} {set a_side [linsert $a_side 0 $a]}
            if {[dict exists $spans $b]} {lappend b_side $b}
        }
        foreach net $shared_spines {
            if {[dict exists $spans $net]} {lappend middle $net}
        }
        foreach net [concat $a_side $middle $b_side] {
            lassign [dict get $spans $net] a b
            lappend assigned [list $net [llength $ends] $a $b]
            lappend ends 1e9
        }

        # the other nets packed below them
        set local [lmap net [dict keys $spans] {expr {$net in $spine_nets ? [continue] : $net}}]
        set sorted [lsort -real -index 1 [lmap net $local {list $net {*}[dict get $spans $net]}]]
        foreach span $sorted {
            lassign $span net a b
            set slot -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] < $a - 1.0} {set slot $i; break}
            }
            if {$slot < 0} {set slot [llength $ends]; lappend ends $b} else {lset ends $slot $b}
            lappend assigned [list $net $slot $a $b]
        }
        dict set tracks $c $zone [list [llength $ends] $assigned]
    }
}

# Y PLACEMENT, BOTTOM UP
set pitch_track 0.6
set margin 1.0
# Channels 3 and 5 hold the edges of the deep n-well, which keeps 4.5 um from the pfet n-wells
# above it and its n-well ring clear of the substrate taps below it.
set channel_min [dict create 3 6.5 5 3.5]
set channel_y [dict create]
set row_y [dict create]
set y 0.0
for {set c $nrows} {$c >= 0} {incr c -1} {
    set upper [lindex [dict get $tracks $c upper] 0]
    set lower [lindex [dict get $tracks $c lower] 0]
    set height [expr {2 * $margin + ($upper + $lower) * $pitch_track + ($upper && $lower ? $pitch_track : 0)}]
    if {[dict exists $channel_min $c]} {set height [expr {max($height, [dict get $channel_min $c])}]}
    dict set channel_y $c [list $y [expr {$y + $height}]]
    set y [expr {$y + $height}]
    if {$c > 0} {
        set units [lindex [lindex $rows [expr {$c - 1}]] 0]
        lassign [lindex $units 0] name model w
        dict set row_y [expr {$c - 1}] $y
        set y [expr {$y + [unit_height $model $w]}]
    }
}

proc track_y {c zone slot} {
    global channel_y margin pitch_track
    lassign [dict get $channel_y $c] bottom top
    if {$zone eq "upper"} {return [expr {$top - $margin - $slot * $pitch_track}]}
    return [expr {$bottom + $margin + $slot * $pitch_track}]
}

proc net_track {c zone net} {
    global tracks
    foreach t [lindex [dict get $tracks $c $zone] 1] {
        lassign $t name slot a b
        if {$name eq $net} {return [track_y $c $zone $slot]}
    }
    error "no track for $net in channel $c $zone"
}

# DEVICES AND THEIR LOCAL WIRING
set serial 0
set wells [dict create]
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] units gap
    set y0 [dict get $row_y $r]
    foreach u $units x0 [lindex $placed $r] {
        lassign $u name model w l nf gate drain source body
        set options [list m 1 guard 1 topc 1 botc 0]
        if {$body ne $gate} {lappend options viagl 100}
        box [um $x0] [um $y0] [um $x0] [um $y0]
        magic::gencell sky130::sky130_fd_pr__${model}_01v8_lvt x[incr serial] \
            w $w l $l nf $nf {*}$options

        set pitch [expr {$l + 0.29}]
        set height [unit_height $model $w]
        set top [expr {$y0 + 0.475 + $w}]
        set pad0 [expr {$top + [pad_offset $model]}]
        set pad1 [expr {$pad0 + 0.23}]
        set last [expr {$x0 + 0.57 + $nf * $pitch}]

        # gate bar over the pads, stripes on the gate net joined to it
        rect m1 [expr {$x0 + 0.455}] $pad0 [expr {$last + 0.115}] $pad1
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set sx [expr {$x0 + 0.57 + $k * $pitch}]
            if {$net eq $gate} {
                rect m1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] [expr {$pad0 + 0.1}]
            } else {
                set ty [net_track [expr {$r + 1}] upper $net]
                rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$y0 + 0.575}]
                via1 $sx $ty
            }
        }

        # well tap: DTMOS and dummy rings strapped to the gate pad, the others dropped to their net
        if {$body eq $gate} {
            set li0 [expr {$pad0 + 0.03}]
            rect li [expr {$x0 + 0.715}] $li0 [expr {$x0 + 0.715 + min($l, 0.6)}] [expr {$y0 + $height + 0.085}]
        } else {
            set ty [net_track [expr {$r + 1}] upper $body]
            rect m1 [expr {$x0 - 0.115}] $ty [expr {$x0 + 0.115}] [expr {$y0 + 0.1}]
            via1 $x0 $ty
        }

        # gate riser
        set rx [expr {$x0 + 0.715 + $l / 2.0}]
        set ty [net_track $r lower $gate]
        rect m1 [expr {$rx - 0.115}] $pad0 [expr {$rx + 0.115}] $ty
        via1 $rx $ty

        # well bookkeeping for pd_mult_wells
        if {$name ne "DUMMY" && $body ne "VDD" && $body ne "VSS"} {
            set width [unit_width $l $nf]
            set area [expr {($width + 0.53) * ($height + 0.53)}]
            set perimeter [expr {2 * ($width + $height + 1.06)}]
            if {[dict exists $wells $body]} {
                lassign [dict get $wells $body] a p
                dict set wells $body [list [expr {$a + $area}] [expr {$p + $perimeter}]]
            } else {
                dict set wells $body [list $area $perimeter]
            }
        }
    }
}

# METAL2 TRACKS AND METAL3 SPINES
# Every port has a spine, which joins its tracks in all channels and carries its label.
set spine_span [dict create]
dict for {c zones} $tracks {
    foreach zone {upper lower} {
        foreach t [lindex [dict get $zones $zone] 1] {
            lassign $t net slot a b
            set ty [track_y $c $zone $slot]
            rect m2 [expr {$a - 0.2}] [expr {$ty - 0.18}] [expr {$b + 0.2}] [expr {$ty + 0.18}]
            if {$net in $spine_nets} {
                foreach x [dict get $spine_x $net] {via2 $x $ty}
                if {[dict exists $spine_span $net]} {
                    lassign [dict get $spine_span $net] lo hi
                    dict set spine_span $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
                } else {
                    dict set spine_span $net [list $ty $ty]
                }
            }
        }
    }
}
foreach net $spine_nets {
    lassign [dict get $spine_span $net] lo hi
    foreach x [dict get $spine_x $net] {
        rect m3 [expr {$x - 0.2}] [expr {$lo - 0.3}] [expr {$x + 0.2}] [expr {$hi + 0.3}]
    }
}

# DEEP N-WELL
# The n-well covers the deep n-well except the p-well islands, which keeps every island apart.
set islands {}
set island_left 1e9
set island_top -1e9
set island_bottom 1e9
set island_right -1e9
foreach r $deep_rows {
    lassign [lindex $rows $r] units
    set y0 [dict get $row_y $r]
    foreach u $units x0 [lindex $placed $r] {
        lassign $u name model w l nf
        set x1 [expr {$x0 + [unit_width $l $nf]}]
        set y1 [expr {$y0 + [unit_height $model $w]}]
        lappend islands [list [expr {$x0 - 0.265}] [expr {$y0 - 0.265}] [expr {$x1 + 0.265}] [expr {$y1 + 0.265}]]
        set island_top [expr {max($island_top, $y1 + 0.265)}]
        set island_bottom [expr {min($island_bottom, $y0 - 0.265)}]
        set island_left [expr {min($island_left, $x0 - 0.265)}]
        set island_right [expr {max($island_right, $x1 + 0.265)}]
    }
}
set deep [list [expr {$island_left - 2.5}] [expr {$island_bottom - 1.2}] [expr {$island_right + 2.5}] [expr {$island_top + 1.2}]]
lassign $deep dx0 dy0 dx1 dy1
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
foreach island $islands {
    box {*}[lmap v $island {um $v}]
    erase nwell
}

# n-tap strips on VDD along the left and right edges of the deep n-well
set ty0 [expr {$dy0 + 0.5}]
set ty1 [expr {$dy1 - 0.5}]
foreach tx [list [expr {$dx0 + 0.8}] [expr {$dx1 - 0.8}]] {
    rect nsd [expr {$tx - 0.205}] [expr {$ty0 - 0.12}] [expr {$tx + 0.205}] [expr {$ty1 + 0.12}]
    rect nsc [expr {$tx - 0.085}] $ty0 [expr {$tx + 0.085}] $ty1
    rect li [expr {$tx - 0.085}] [expr {$ty0 - 0.08}] [expr {$tx + 0.085}] [expr {$ty1 + 0.08}]
    box [um [expr {$tx - 0.085}]] [um $ty0] [um [expr {$tx + 0.085}]] [um $ty1]
    sky130::mcon_draw vert
    dict for {c zones} $tracks {
        foreach zone {upper lower} {
            foreach t [lindex [dict get $zones $zone] 1] {
                lassign $t net slot a b
                set ty [track_y $c $zone $slot]
                if {$net eq "VDD" && $ty > $ty0 + 0.3 && $ty < $ty1 - 0.3} {via1 $tx $ty}
            }
        }
    }
}

# PORT LABELS ON THE SPINES
set index 0
foreach net $ports {
    set x [lindex [dict get $spine_x $net] 0]
    lassign [dict get $spine_span $net] lo hi
    box [um [expr {$x - 0.2}]] [um $hi] [um [expr {$x + 0.2}]] [um [expr {$hi + 0.3}]]
    label $net center m3
    port make [incr index]
}

# WELL AREAS FOR pd_mult_wells
dict for {net figures} $wells {
    lassign $figures area perimeter
    puts [format "well %s area %.0f um2 perimeter %.0f um" $net $area $perimeter]
}
puts [format "well DNW area %.0f um2 perimeter %.0f um" \
    [expr {($dx1 - $dx0) * ($dy1 - $dy0)}] [expr {2 * ($dx1 - $dx0 + $dy1 - $dy0)}]]

# OUTPUT
file mkdir build/layout
cd build/layout
select top cell
writeall force
gds write pd_mult_core.gds
quit -noprompt
