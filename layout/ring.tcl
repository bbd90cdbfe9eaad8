# Ring cell layout from the kit's device generators, written to build/layout/ring.gds

# sizes
set starve_p_w 20.0
set starve_p_l 2.0
set starve_p_fingers 2
set starve_n_w 10.0
set starve_n_l 2.0
set starve_n_fingers 1
set diode_p_w 1.6
set diode_p_l 2.0
set copy_w 1.6
set copy_l 2.0
set diode_n_w 0.8
set diode_n_l 2.0
set switch_p_w 2.5
set switch_p_l 0.26
set switch_n_w 1.25
set nand_n_w 2.5
set switch_n_l 0.26
set cap_side 7.2

# clock inverters: name, input, output, pmos w l, nmos w l, side of the output line
set inverters {
    clk_trim x4 clk_trim 2.0 0.13 1.0  0.13 west
    x4       x3 x4       1.0 0.13 0.5  0.13 west
    x3       x1 x3       1.0 0.13 0.5  0.13 west
    clk      x2 clk      2.0 0.13 1.0  0.13 west
    x2       x1 x2       1.0 0.13 0.5  0.13 west
    x1       s4 x1       2.4 0.52 0.95 0.52 west
}

# Stages from the bottom row up. The order is folded so that no ring link spans
# more than two rows, and s4 sits next to the clock inverters it drives.
set row_stages {4 0 3 1 2}

# spacing
set device_gap 0.6
set tap_width 0.6
set line_pitch 0.9
set track_pitch 0.6
set slot_count 7

set gds_path [file join [pwd] build layout ring.gds]

units microns
snap internal
drc off
load ring -silent

# helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc activ_width {l nf} {
    return [expr {$nf * $l + 0.68 + ($nf - 1) * 0.38}]
}

# one generated cell for each distinct device
proc device_cell {generator params} {
    global device_cells
    set key "$generator $params"
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$params
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $device_cells($key)
}

# One MOS with its activ's lower left corner at x, y. pads is top, bottom, riser or
# dummy, and a dummy's gate is tied to its source by an L of metal1. Terminals are
# appended to the caller's stripes and gate_pads lists.
proc mos {kind w l nf x y pads gate_nets contact_nets} {
    upvar stripes stripes gate_pads gate_pads
    # Below 0.58 um the generator's gate via sits too near a short gate's stripes,
    # so a riser carries the top contact 0.5 um up to its own via1.
    if {$pads ne "dummy" && $l < 0.42 && $w < 0.58 && $pads ne "riser"} {
        error "ring: a $w/$l $kind needs a riser to reach its gate"
    }
    switch $pads {
        top    {set params "topc 1 botc 0 viagate 100"; set offset -0.095}
        riser  {set params "topc 1 botc 0 viagate 0"; set offset -0.095}
        bottom {set params "topc 0 botc 1 viagate 100"; set offset 0.095}
        dummy  {set params "topc 0 botc 1 viagate 0"; set offset 0.095}
    }
    set width [activ_width $l $nf]
    set cell [device_cell sg13_lv_$kind "w $w l $l nf $nf m 1 doports 0 $params"]
    set xc [grid [expr {$x + $width / 2.0}]]
    set yc [grid [expr {$y + $w / 2.0 - $offset}]]
    getcell $cell child 0 0 parent $xc $yc

    # The generator shortens the metal2 stripes of short gates to clear the gate vias.
    set inset [expr {$pads ne "dummy" && $l < 0.42 && $w >= 0.58 ? 0.135 : 0.03}]
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [list [lindex $contact_nets $k] [expr {$x + 0.15 + $k * $pitch}] \
            [expr {$y + $inset}] [expr {$y + $w - $inset}]]
    }

    # Gate pads of short gates get more metal2, away from the stripes, for M2.d.
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + 0.34 + $l / 2.0 + $j * $pitch}]
        if {$pads eq "top"} {
            set pad [expr {$y + $w + 0.075}]
            rect m2 [expr {$gx - 0.1}] $pad [expr {$gx + 0.1}] [expr {$pad + 0.75}]
            lappend gate_pads [list [lindex $gate_nets $j] $gx [expr {$y + $w + 0.22}]]
        } elseif {$pads eq "bottom"} {
            lappend gate_pads [list [lindex $gate_nets $j] $gx [expr {$y - 0.22}]]
        } elseif {$pads eq "riser"} {
            set pad [expr {$y + $w + 0.14}]
            rect m1 [expr {$gx - 0.13}] $pad [expr {$gx + 0.13}] [expr {$pad + 0.51}]
            via via1 $gx [expr {$pad + 0.36}]
            rect m2 [expr {$gx - 0.1}] [expr {$pad + 0.21}] [expr {$gx + 0.1}] [expr {$pad + 0.96}]
            lappend gate_pads [list [lindex $gate_nets $j] $gx [expr {$pad + 0.36}]]
        }
    }

    if {$pads eq "dummy"} {
        set gx [expr {$x + 0.34 + $l / 2.0}]
        set sx [expr {$x + 0.15 + $pitch}]
        rect m1 [expr {$sx - 0.13}] [expr {$y - 0.30}] [expr {$sx + 0.13}] [expr {$y + 0.2}]
        rect m1 $gx [expr {$y - 0.30}] $sx [expr {$y - 0.14}]
    }
    return [expr {$x + $width}]
}

# row of devices with a common activ top, items {kind w l nf pads gate_nets contact_nets}
proc row {items x y_top} {
    upvar stripes stripes gate_pads gate_pads
    global device_gap
    foreach item $items {
        lassign $item kind w l nf pads gate_nets contact_nets
        set x [expr {[mos $kind $w $l $nf $x [expr {$y_top - $w}] $pads $gate_nets $contact_nets] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

proc dummy {kind w l rail} {
    return [list $kind $w $l 1 dummy [list $rail] [list $rail $rail]]
}

proc alternate {nf drain source} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? $source : $drain}]}
    return $nets
}

proc row_width {items} {
    global device_gap
    set width [expr {-$device_gap}]
    foreach item $items {
        lassign $item kind w l nf
        set width [expr {$width + [activ_width $l $nf] + $device_gap}]
    }
    return $width
}

# stripes to their nets' metal3 tracks, which also span the x positions in reach(net)
proc route_tracks {tracks} {
    upvar stripes stripes reach reach
    foreach {net y} $tracks {set xs($net) {}}
    foreach stripe $stripes {
        lassign $stripe net x bottom top
        if {![info exists xs($net)]} continue
        set y [dict get $tracks $net]
        if {$y - 0.15 < $bottom} {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.05}]
        } elseif {$y + 0.15 > $top} {
            rect m2 [expr {$x - 0.1}] [expr {$top - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        via via2 $x $y
        lappend xs($net) $x
    }
    foreach {net y} $tracks {
        if {[info exists reach($net)]} {lappend xs($net) {*}$reach($net)}
        if {$xs($net) eq ""} continue
        set xs($net) [lsort -real $xs($net)]
        rect m3 [expr {[lindex $xs($net) 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs($net) end] + 0.2}] [expr {$y + 0.15}]
    }
}

# Gate pads are joined in runs of one net on a metal3 band. Each x in reach(net)
# stretches only the nearest run of that net, because stage 0 has two s4 runs.
proc route_band {y} {
    upvar gate_pads gate_pads reach reach
    set runs {}
    foreach pad [lsort -real -index 1 $gate_pads] {
        lassign $pad net x
        via via2 $x $y
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $x
        } else {
            lappend runs [list $net $x $x]
        }
    }
    foreach net [array names reach] {
        foreach x $reach($net) {
            set best -1
            set distance 1e9
            for {set k 0} {$k < [llength $runs]} {incr k} {
                lassign [lindex $runs $k] run_net x1 x2
                if {$run_net ne $net} continue
                set d [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
                if {$d < $distance} {set best $k; set distance $d}
            }
            if {$best < 0} continue
            lassign [lindex $runs $best] run_net x1 x2
            lset runs $best [list $net [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        }
    }
    foreach run $runs {
        lassign $run net x1 x2
        rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

proc tap {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "nsd" ? "nsc" : "psc"}]
    rect $kind $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# metal3 track down to a tap's metal1, offset so that no vias stack
proc tap_drop {x y} {
    via via2 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via1 $x [expr {$y - 0.45}]
}

proc line {x y1 y2 {half 0.15}} {
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    select area label
    port make
}

# device rows of a stage

set finger_p_w [expr {$starve_p_w / (2 * $starve_p_fingers)}]
set finger_n_w [expr {$starve_n_w / (2 * $starve_n_fingers)}]

proc mirror_p {stage} {
    global finger_p_w starve_p_l starve_p_fingers diode_p_w diode_p_l copy_w copy_l
    set half [list pmos $finger_p_w $starve_p_l $starve_p_fingers top \
        [lrepeat $starve_p_fingers pbias] [alternate $starve_p_fingers s${stage}_p vdd_int]]
    set copy [list pmos [expr {$copy_w / 2.0}] $copy_l 1 top {pbias} {nbias vdd_int}]
    set diode [list pmos $diode_p_w $diode_p_l 1 top {pbias} {pbias vdd_int}]
    set end [dummy pmos $finger_p_w $starve_p_l vdd_int]
    return [list $end $half $copy $diode $copy $half $end]
}

proc mirror_n {stage} {
    global finger_n_w starve_n_l starve_n_fingers diode_n_w diode_n_l
    set half [list nmos $finger_n_w $starve_n_l $starve_n_fingers top \
        [lrepeat $starve_n_fingers nbias] [alternate $starve_n_fingers s${stage}_n vss]]
    set diode [list nmos $diode_n_w $diode_n_l 1 top {nbias} {nbias vss}]
    set end [dummy nmos $finger_n_w $starve_n_l vss]
    return [list $end $half $diode $half $end]
}

# Stage 0 is the NAND: its pmos pair shares the drain s0, and its nmos pair is
# in series through s0_m with the en finger west, so that en sits between the s4 pads.
proc switch_p {stage input} {
    global switch_p_w switch_p_l
    set end [dummy pmos $switch_p_w $switch_p_l vdd_int]
    if {$stage == 0} {
        set switch [list pmos $switch_p_w $switch_p_l 2 top [list $input en] {s0 s0_p s0}]
    } else {
        set switch [list pmos $switch_p_w $switch_p_l 1 top [list $input] [list s$stage s${stage}_p]]
    }
    return [list $end $switch $end]
}

proc switch_n {stage input} {
    global switch_n_w nand_n_w switch_n_l
    if {$stage == 0} {
        set end [dummy nmos $nand_n_w $switch_n_l vss]
        set switch [list nmos $nand_n_w $switch_n_l 2 top [list en $input] {s0_n s0_m s0}]
    } else {
        set end [dummy nmos $switch_n_w $switch_n_l vss]
        set switch [list nmos $switch_n_w $switch_n_l 1 top [list $input] [list s$stage s${stage}_n]]
    }
    return [list $end $switch $end]
}

# x plan, the same for every row

set x_tap_left 0.6
set x_mirror_p [expr {$x_tap_left + $tap_width + 0.8}]
set x_mirror_p_end [expr {$x_mirror_p + [row_width [mirror_p 0]]}]
set x_switch_p [expr {$x_mirror_p_end + 1.2}]
set switch_p_width 0.0
set switch_n_width 0.0
foreach stage {0 1} {
    set switch_p_width [expr {max($switch_p_width, [row_width [switch_p $stage s4]])}]
    set switch_n_width [expr {max($switch_n_width, [row_width [switch_n $stage s4]])}]
}
set x_tap_right [expr {$x_switch_p + $switch_p_width + 0.8}]
set x_well_end [expr {$x_tap_right + $tap_width + 0.4}]
set x_tap_a [expr {$x_well_end + 0.6}]
set x_switch_n [expr {$x_tap_a + $tap_width + 0.8}]
set x_mirror_n [expr {$x_switch_n + $switch_n_width + 1.2}]
set x_mirror_n_end [expr {$x_mirror_n + [row_width [mirror_n 0]]}]
set x_tap_b [expr {$x_mirror_n_end + 0.8}]
set x_vss [expr {$x_tap_b + $tap_width / 2.0}]
set x_vdd [expr {$x_tap_left + $tap_width / 2.0}]

# The bias lines sit off the diode gates so that via3 never stacks on via2.
set x_pbias [expr {($x_mirror_p + $x_mirror_p_end) / 2.0 + 0.45}]
set x_nbias [expr {($x_mirror_n + $x_mirror_n_end) / 2.0 + 0.45}]

# Line slots for the ring links, between the pbias and nbias gate runs. The s4
# link has one slot each side of stage 0's en run.
set slot_west [expr {$x_mirror_p_end + 0.35}]
set slot_east [expr {$x_mirror_n - 0.35}]
set slot_step [expr {($slot_east - $slot_west) / ($slot_count - 1)}]
set slots {}
for {set k 0} {$k < $slot_count} {incr k} {lappend slots [expr {$slot_west + $k * $slot_step}]}
lassign $slots slot_s4 slot_s0 slot_s1 slot_en slot_s2 slot_s3 slot_s4_east
if {$slot_step < $line_pitch} {error "ring: link slots are $slot_step um apart, under $line_pitch um"}

# y plan

set tallest [expr {max($finger_p_w, $finger_n_w, $switch_p_w, $nand_n_w, $diode_p_w)}]
set cap_pitch [grid [expr {$cap_side - 0.4 + 1.7}]]
set row_pitch [grid [expr {max($cap_pitch, $tallest + 2.4)}]]

set p_tallest 0.0
set n_tallest 0.0
foreach {name input output pw pl nw nl side} $inverters {
    set p_tallest [expr {max($p_tallest, $pw)}]
    set n_tallest [expr {max($n_tallest, $nw)}]
}
set y_tap_bottom 0.4
set y_vss_buffer [expr {$y_tap_bottom + 1.3}]
set y_out_n [expr {$y_vss_buffer + $track_pitch}]
set y_n_top [expr {$y_out_n + 0.35 + $n_tallest}]
set y_p_bottom [expr {$y_n_top + 2.1}]
set y_out_p [expr {$y_p_bottom + $p_tallest + 0.35}]
set y_vdd_buffer [expr {$y_out_p + $track_pitch}]
set y_first_top [expr {$y_vdd_buffer + 1.6 + $tallest + 0.3}]

set y_top_last [expr {$y_first_top + 4 * $row_pitch}]
set y_well_bottom [expr {$y_p_bottom - 0.36}]
set y_high [expr {$y_top_last + 2.0}]

# Body tracks below the gate band. The node track keeps clear of the band and of
# the rail, because every femtofarad on a stage node slows the ring by about 1%.
set track_depth {node 0.65 rail 1.55 nbias 2.15 pbias 2.75 source 3.35}
proc track_y {y_top name} {
    global track_depth
    return [expr {$y_top - [dict get $track_depth $name]}]
}

# stage rows

set inputs {s4 s0 s1 s2 s3}
set link_slot [dict create s0 $slot_s0 s1 $slot_s1 s2 $slot_s2 s3 $slot_s3 s4 $slot_s4]
foreach stage {0 1 2 3 4} {set link_rows(s$stage) {}}

for {set r 0} {$r < 5} {incr r} {
    set stage [lindex $row_stages $r]
    set input [lindex $inputs $stage]
    set y_top [expr {$y_first_top + $r * $row_pitch}]
    set row_top($stage) $y_top
    set stripes {}
    set gate_pads {}

    row [mirror_p $stage] $x_mirror_p $y_top
    row [switch_p $stage $input] $x_switch_p $y_top
    row [switch_n $stage $input] $x_switch_n $y_top
    row [mirror_n $stage] $x_mirror_n $y_top

    array unset reach
    set reach(vdd_int) [list $x_vdd [expr {$x_tap_right + 0.3}]]
    set reach(vss) [list [expr {$x_tap_a + 0.3}] [expr {$x_vss + 0.3}]]
    set reach(pbias) [list $x_pbias]
    set reach(nbias) [list $x_nbias]
    set reach(s$stage) [list [dict get $link_slot s$stage]]
    if {$stage == 4} {lappend reach(s4) $slot_s4_east}
    set tracks [dict create s$stage [track_y $y_top node] nbias [track_y $y_top nbias] \
        pbias [track_y $y_top pbias] vdd_int [track_y $y_top rail] vss [track_y $y_top rail] \
        s${stage}_p [track_y $y_top source] s${stage}_n [track_y $y_top source]]
    route_tracks $tracks

    set y_band [expr {$y_top + 0.22}]
    array unset reach
    set reach(pbias) [list $x_pbias]
    set reach(nbias) [list $x_nbias]
    if {$stage == 0} {
        set reach(en) [list $slot_en]
        set reach(s4) [list $slot_s4 $slot_s4_east]
    } else {
        set reach($input) [list [dict get $link_slot $input]]
    }
    route_band $y_band

    # via3 where each line meets its net
    foreach {net y} [list pbias [track_y $y_top pbias] pbias $y_band nbias [track_y $y_top nbias] nbias $y_band] {
        via via3 [expr {$net eq "pbias" ? $x_pbias : $x_nbias}] $y
    }
    set y_node [track_y $y_top node]
    via via3 [dict get $link_slot s$stage] $y_node
    lappend link_rows(s$stage) $y_node
    if {$stage == 0} {
        via via3 $slot_en $y_band
        set y_en_top $y_band
        via via3 $slot_s4 $y_band
        via via3 $slot_s4_east $y_band
        lappend link_rows(s4) $y_band
        set y_s4_east $y_band
    } else {
        via via3 [dict get $link_slot $input] $y_band
        lappend link_rows($input) $y_band
    }

    # rails to the buses and taps
    set y_rail [track_y $y_top rail]
    via via3 [expr {$x_vdd + 0.3}] $y_rail
    tap_drop $x_vdd $y_rail
    tap_drop [expr {$x_tap_right + 0.3}] $y_rail
    tap_drop [expr {$x_tap_a + 0.3}] $y_rail
    via via3 [expr {$x_vss + 0.3}] $y_rail
    tap_drop $x_vss $y_rail
}

# clock inverters: pmos above nmos, one gate line each on metal2

proc dummy_pair {x pw pl nw nl} {
    upvar stripes stripes gate_pads gate_pads
    global y_p_bottom y_n_top device_gap
    mos pmos $pw $pl 1 $x $y_p_bottom dummy {vdd_int} {vdd_int vdd_int}
    mos nmos $nw $nl 1 $x [expr {$y_n_top - $nw}] dummy {vss} {vss vss}
    return [expr {$x + max([activ_width $pl 1], [activ_width $nl 1]) + $device_gap}]
}

set stripes {}
set gate_pads {}
lassign [lrange $inverters 0 7] name input output pw pl nw nl side
set x [dummy_pair $x_mirror_p $pw $pl $nw $nl]

set y_stub_upper [expr {$y_p_bottom - 0.75}]
set y_stub_lower [expr {$y_p_bottom - 1.35}]
foreach {name input output pw pl nw nl side} $inverters {
    if {$side eq "west"} {
        set out_line($output) [expr {$x + 0.15}]
        set x [expr {$x + $line_pitch}]
    }
    set width [expr {max([activ_width $pl 1], [activ_width $nl 1])}]
    set xp [expr {$x + ($width - [activ_width $pl 1]) / 2.0}]
    set xn [expr {$x + ($width - [activ_width $nl 1]) / 2.0}]
    mos pmos $pw $pl 1 $xp $y_p_bottom bottom [list $input] [list $output vdd_int]
    set riser [expr {$nl < 0.42 && $nw < 0.58}]
    mos nmos $nw $nl 1 $xn [expr {$y_n_top - $nw}] [expr {$riser ? "riser" : "top"}] [list $input] [list $output vss]
    set gate_x($name) [expr {$x + $width / 2.0}]
    set y_gate [expr {$y_n_top + ($riser ? 0.35 : 0.075)}]
    rect m2 [expr {$gate_x($name) - 0.1}] $y_gate [expr {$gate_x($name) + 0.1}] [expr {$y_p_bottom - 0.075}]
    set x [expr {$x + $width + $device_gap}]
    if {$side eq "east"} {
        set out_line($output) [expr {$x + 0.15}]
        set x [expr {$x + $line_pitch}]
    }
}
lassign [lrange $inverters end-7 end] name input output pw pl nw nl side
set x_buffer_end [expr {[dummy_pair $x $pw $pl $nw $nl] - $device_gap}]
if {$x_buffer_end > $x_tap_right - 0.8} {error "ring: the clock inverters overrun the well"}

# pmos drains up, nmos drains down
set p_stripes {}
set n_stripes {}
foreach stripe $stripes {
    if {[lindex $stripe 2] >= $y_p_bottom} {lappend p_stripes $stripe} else {lappend n_stripes $stripe}
}
proc route_vertical {stripes tracks up} {
    foreach stripe $stripes {
        lassign $stripe net x bottom top
        if {![dict exists $tracks $net]} continue
        set y [dict get $tracks $net]
        if {$up} {
            rect m2 [expr {$x - 0.1}] [expr {$top - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.05}]
        }
        via via2 $x $y
        lappend ::track_x($net,$y) $x
    }
}
array unset track_x
set p_tracks [dict create vdd_int $y_vdd_buffer]
set n_tracks [dict create vss $y_vss_buffer]
foreach {name input output pw pl nw nl side} $inverters {
    dict set p_tracks $output $y_out_p
    dict set n_tracks $output $y_out_n
}
route_vertical $p_stripes $p_tracks 1
route_vertical $n_stripes $n_tracks 0
foreach {name input output pw pl nw nl side} $inverters {
    lappend track_x($output,$y_out_p) $out_line($output)
    lappend track_x($output,$y_out_n) $out_line($output)
    via via3 $out_line($output) $y_out_p
    via via3 $out_line($output) $y_out_n
}
lappend track_x(vdd_int,$y_vdd_buffer) $x_vdd [expr {$x_tap_right + 0.3}]
lappend track_x(vss,$y_vss_buffer) [expr {$x_vss + 0.3}]
foreach key [array names track_x] {
    lassign [split $key ,] net y
    set xs [lsort -real $track_x($key)]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}
via via3 [expr {$x_vdd + 0.3}] $y_vdd_buffer
tap_drop $x_vdd $y_vdd_buffer
tap_drop [expr {$x_tap_right + 0.3}] $y_vdd_buffer
via via3 [expr {$x_vss + 0.3}] $y_vss_buffer
tap_drop [expr {$x_tap_a + 0.3}] $y_vss_buffer

# gate stubs in the band between the rows, on two levels
foreach {name input output pw pl nw nl side} $inverters {
    lappend stub_x($input) $gate_x($name)
}
set stubs {}
foreach net [array names stub_x] {
    set line_x [expr {$net eq "s4" ? $slot_s4 : $out_line($net)}]
    set xs [lsort -real [concat $stub_x($net) $line_x]]
    lappend stubs [list $net [lindex $xs 0] [lindex $xs end] $line_x]
}
set level_end [list -1e9 -1e9]
foreach stub [lsort -real -index 1 $stubs] {
    lassign $stub net x1 x2 line_x
    set level [expr {[lindex $level_end 0] < $x1 - 0.7 ? 0 : 1}]
    if {[lindex $level_end $level] >= $x1 - 0.7} {error "ring: the gate stubs need a third level"}
    lset level_end $level $x2
    set y [expr {$level == 0 ? $y_stub_upper : $y_stub_lower}]
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
    foreach gx $stub_x($net) {via via2 $gx $y}
    via via3 $line_x $y
    if {$net eq "s4"} {
        lappend link_rows(s4) $y
    } else {
        line $line_x [expr {$y_out_n - 0.15}] [expr {$y_out_p + 0.15}]
    }
}

# clock outputs reach the bottom edge
foreach output {clk clk_trim} {
    line $out_line($output) 0 [expr {$y_out_p + 0.15}]
    port_label $output metal4 [expr {$out_line($output) - 0.15}] 0 [expr {$out_line($output) + 0.15}] 0.3
}

# substrate ties under the inverters
set y_tap_top [expr {$y_tap_bottom + 0.6}]
rect psd [expr {$x_mirror_p - 0.6}] $y_tap_bottom [expr {$x_tap_a + $tap_width}] $y_tap_top
rect psc [expr {$x_mirror_p - 0.45}] [expr {$y_tap_bottom + 0.15}] [expr {$x_tap_a + $tap_width - 0.15}] [expr {$y_tap_top - 0.15}]
rect m1 [expr {$x_mirror_p - 0.5}] [expr {$y_tap_bottom + 0.1}] [expr {$x_tap_a + $tap_width - 0.1}] [expr {$y_tap_top - 0.1}]

# Wells and ties: columns at both ends of each well, and a row of ties above
# every stage row and above the clock inverters, so that LU.a and LU.b hold
# whatever the row widths are.
set y_tie_top [expr {$y_top_last + 1.7}]
set x_tie_end [expr {$x_tap_right + $tap_width}]
rect nwell [expr {$x_tap_left - 0.4}] $y_well_bottom $x_well_end [expr {$y_tie_top + 0.4}]
tap nsd $x_tap_left [expr {$y_well_bottom + 0.4}] [expr {$x_tap_left + $tap_width}] $y_tie_top
tap nsd $x_tap_right [expr {$y_well_bottom + 0.4}] $x_tie_end $y_tie_top
tap psd $x_tap_a $y_tap_bottom [expr {$x_tap_a + $tap_width}] $y_tie_top
tap psd $x_tap_b [expr {$y_first_top - $tallest - 1.0}] [expr {$x_tap_b + $tap_width}] $y_tie_top
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$y_first_top + $r * $row_pitch + 1.1}]
    tap nsd $x_tap_left $y $x_tie_end [expr {$y + $tap_width}]
    tap psd $x_tap_a $y [expr {$x_tap_b + $tap_width}] [expr {$y + $tap_width}]
}
set y [expr {$y_vdd_buffer + 0.45}]
tap nsd $x_tap_left $y $x_tie_end [expr {$y + $tap_width}]

# vertical lines
line $x_vdd 0 $y_high 0.5
foreach net {pbias nbias} x [list $x_pbias $x_nbias] {
    line $x [expr {$y_first_top - 3.0}] $y_high
    port_label $net metal4 [expr {$x - 0.15}] [expr {$y_high - 0.3}] [expr {$x + 0.15}] $y_high
}
line $slot_en 0 [expr {$y_en_top + 0.15}]
port_label en metal4 [expr {$slot_en - 0.15}] 0 [expr {$slot_en + 0.15}] 0.3
foreach net {s0 s1 s2 s3 s4} {
    set ys [lsort -real $link_rows($net)]
    line [dict get $link_slot $net] [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
}
set ys [lsort -real [list $y_s4_east [track_y $row_top(4) node]]]
line $slot_s4_east [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys 1] + 0.15}]
via via3 $slot_s4_east [track_y $row_top(4) node]
port_label vdd_int metal4 [expr {$x_vdd - 0.5}] [expr {$y_high - 0.5}] [expr {$x_vdd + 0.5}] $y_high
port_label vss metal4 [expr {$x_vss - 0.5}] [expr {$y_high - 0.5}] [expr {$x_vss + 0.5}] $y_high

# stage capacitors: one MIM array with a ring of dummies, tops to vss

set x_land [expr {$x_tap_b + 4.0}]
set x_array [expr {$x_land + 1.8}]
set cap_cell [device_cell cap_cmim "w $cap_side l $cap_side doports 0"]
set cap_x0 [expr {$x_array + $cap_pitch / 2.0}]
set cap_y0 [expr {[track_y $row_top([lindex $row_stages 0]) node] + 3.5 - $cap_pitch}]
for {set column 0} {$column < 3} {incr column} {
    for {set r 0} {$r < 7} {incr r} {
        set xc [grid [expr {$cap_x0 + $column * $cap_pitch}]]
        set yc [grid [expr {$cap_y0 + $r * $cap_pitch}]]
        getcell $cap_cell child 0 0 parent $xc $yc
        set stage_cap [expr {$column == 1 && $r > 0 && $r < 6}]
        if {$stage_cap} continue
        if {$column != 1 && $r < 6} {
            rect m6 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yc + $cap_pitch}]
        }
        if {($r == 0 || $r == 6) && $column < 2} {
            rect m6 $xc [expr {$yc - 1.0}] [expr {$xc + $cap_pitch}] [expr {$yc + 1.0}]
        }
    }
}
set x_array_end [expr {$x_array + 3 * $cap_pitch}]
set y_array [expr {$cap_y0 - $cap_pitch / 2.0}]
set y_array_end [expr {$cap_y0 + 6.5 * $cap_pitch}]
rect m5 $x_array $y_array $x_array_end $y_array_end

# dummy tops to the plate, beyond the array's right edge
set yc [expr {$cap_y0 + 6 * $cap_pitch}]
rect m6 [expr {$x_array_end - 1.5}] [expr {$yc - 1.0}] [expr {$x_array_end + 2.5}] [expr {$yc + 1.0}]
rect m5 $x_array_end [expr {$yc - 1.0}] [expr {$x_array_end + 2.5}] [expr {$yc + 1.0}]
via via5 [expr {$x_array_end + 1.4}] $yc 0.31

# plate to the vss line along the dummy rows
foreach r {0 6} {
    set yc [expr {$cap_y0 + $r * $cap_pitch}]
    rect m5 [expr {$x_vss - 0.5}] [expr {$yc - 1.0}] [expr {$x_array + 1.0}] [expr {$yc + 1.0}]
    foreach dy {-0.5 0.0 0.5} {via via4 $x_vss [expr {$yc + $dy}]}
}
set y_low [expr {min(0.0, $y_array)}]
set y_high [expr {max($y_high, $y_array_end)}]
line $x_vss $y_low $y_high 0.5

# Node runs: metal5 from each node's link line to its landing, then TopMetal2
# across the dummy column to the near edge of the stage cap's plate. Both are
# kept short and narrow, since the bar over the dummy's plate is the largest
# single load on a stage node.
foreach stage {0 1 2 3 4} {
    set y [track_y $row_top($stage) node]
    set x_slot [dict get $link_slot s$stage]
    rect m4 [expr {$x_slot - 0.15}] [expr {$y - 0.15}] [expr {$x_slot + 0.15}] [expr {$y + 0.7}]
    via via4 $x_slot [expr {$y + 0.45}]
    rect m5 [expr {$x_slot - 0.3}] [expr {$y + 0.35}] [expr {$x_land + 0.4}] [expr {$y + 0.55}]
    rect m5 [expr {$x_land - 0.4}] [expr {$y + 0.35}] [expr {$x_land + 0.4}] [expr {$y + 2.4}]
    via via5 $x_land [expr {$y + 1.8}] 0.31
    rect m6 [expr {$x_land - 1.0}] [expr {$y + 1.0}] [expr {$x_land + 1.0}] [expr {$y + 4.5}]
    via via6 $x_land [expr {$y + 3.5}] 0.95
    set x_cap [expr {$cap_x0 + $cap_pitch - $cap_side / 2.0 + 1.2}]
    rect m7 [expr {$x_land - 1.0}] [expr {$y + 2.5}] [expr {$x_cap + 1.0}] [expr {$y + 4.5}]
    via via6 $x_cap [expr {$y + 3.5}] 0.95
}

# output

select top cell
puts "ring: bounding box [box values] um, row pitch $row_pitch um"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
