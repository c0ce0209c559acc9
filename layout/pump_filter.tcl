# pump_filter from Magic's sky130 device generators, every wire painted here; make builds it from the root

set output [file normalize build/gds/pump_filter.gds]
set work [file rootname $output]_mag
file mkdir $work
cd $work
drc off

# Painting helpers, in µm on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A path through Manhattan points, w wide, each segment carried w/2 past its ends
proc path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Vias sized so that each metal overlaps its cut by the larger margin in one direction
proc cut {layer x y half_x half_y} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}
proc via1 {x y} { cut via1 $x $y 0.13 0.16 }
proc via2 {x y} { cut via2 $x $y 0.17 0.185 }
proc via3 {x y} { cut via3 $x $y 0.19 0.19 }
proc stack13 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    via2 $x $y
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.22}] [expr {$y + 0.25}]
}

# Substrate or well tap over a box at least 0.5 µm on each side, with its metal1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc label_at {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# Transistors from the kit's generator, one gate contact, placed by the centre of their diffusion.
# rot 270 puts the gate contact on the left, 90 on the right, 0 on top, 180 below. Terminals go
# to G (gate contact), A and B: top and bottom strips when turned, left and right when upright.
proc fet {name type w l x y rot} {
    set key "$type $w $l"
    if {![info exists ::fetcell($key)]} {
        set ::fetcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
        load $::editcell
    }
    set centre [expr {$type eq "n" ? -0.155 : -0.18}]
    set reach [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set sd [expr {$l / 2.0 + 0.145}]
    switch $rot {
        0   { set ox $x; set oy [expr {$y - $centre}]
              set ::G($name) [list $x [expr {$y + $reach}]]
              set ::A($name) [list [expr {$x - $sd}] $y]; set ::B($name) [list [expr {$x + $sd}] $y] }
        180 { set ox $x; set oy [expr {$y + $centre}]
              set ::G($name) [list $x [expr {$y - $reach}]]
              set ::A($name) [list [expr {$x - $sd}] $y]; set ::B($name) [list [expr {$x + $sd}] $y] }
        90  { set ox [expr {$x - $centre}]; set oy $y
              set ::G($name) [list [expr {$x + $reach}] $y]
              set ::A($name) [list $x [expr {$y + $sd}]]; set ::B($name) [list $x [expr {$y - $sd}]] }
        270 { set ox [expr {$x + $centre}]; set oy $y
              set ::G($name) [list [expr {$x - $reach}] $y]
              set ::A($name) [list $x [expr {$y + $sd}]]; set ::B($name) [list $x [expr {$y - $sd}]] }
    }
    box 0 0 0 0
    getcell $::fetcell($key) $rot child 0 0 parent [grid $ox]um [grid $oy]um
    identify $name
    select clear
}

proc gx {name} { return [lindex $::G($name) 0] }
proc gy {name} { return [lindex $::G($name) 1] }
proc ax {name} { return [lindex $::A($name) 0] }
proc ay {name} { return [lindex $::A($name) 1] }
proc bx {name} { return [lindex $::B($name) 0] }
proc by {name} { return [lindex $::B($name) 1] }

# ---------------------------------------------------------------------------------------------
# vcp_delay: the late-drive cell, a row of PMOS over a row of NMOS between its own rails, with the
# schematic's sizes. Signals that skip a column cross on metal2 tracks in the channel between the rows.

set cell(height) 10.0
set rail(vss) 0.25
set rail(vdd) 9.55
set row(n1) 1.3
set row(n2) 2.9
set row(p1) 7.4
set row(p2) 8.5
set track(inb) 6.0
set track(hold_stop_b) 5.5
set track(hop) 5.0
set track(late_b) 4.5
set jog 3.8

# One inverter column. side left: gate line at x, devices to its right; side right: the mirror.
# Returns the x where the next column's gate line may start.
proc inverter {name x side wp wn l} {
    set s [expr {$side eq "left" ? 1 : -1}]
    set rot [expr {$side eq "left" ? 270 : 90}]
    fet ${name}_p p $wp $l [expr {$x + $s * ($wp / 2.0 + 0.32)}] $::row(p1) $rot
    fet ${name}_n n $wn $l [expr {$x + $s * ($wn / 2.0 + 0.275)}] $::row(n2) $rot
    path metal1 0.23 $x [gy ${name}_n] $x [gy ${name}_p]
    set out [expr {$x + $s * (0.32 + 0.275 + $wn) / 2.0}]
    path metal1 0.23 $out [by ${name}_p] $out [ay ${name}_n]
    path metal1 0.23 [ax ${name}_p] [ay ${name}_p] [ax ${name}_p] $::rail(vdd)
    path metal1 0.23 [bx ${name}_n] [by ${name}_n] [bx ${name}_n] $::rail(vss)
    set ::OUT($name) $out
    return [expr {$x + $s * ($wp + 0.32 + 0.62)}]
}

# Output of one column to the gate line of the next, across the channel
proc jog {from to} {
    path metal1 0.23 $::OUT($from) $::jog $to $::jog
}

# A short metal2 hop between two metal1 lines, at track height y
proc hop {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    path metal2 0.2 $x1 $y $x2 $y
}

# The hold set and release: P set and N switch share the gate line (inb) at x, the long release sits in
# the lower N row, the MOS capacitor beside it. side left: the cluster grows to the right of x.
# Returns the x of the hold line, which is the next column's gate line.
proc hold {name x side release_length} {
    set s [expr {$side eq "left" ? 1 : -1}]
    set rot [expr {$side eq "left" ? 270 : 90}]
    fet ${name}_set p 2 0.15 [expr {$x + $s * 1.32}] $::row(p1) $rot
    fet ${name}_switch n 0.42 0.15 [expr {$x + $s * 0.485}] $::row(n2) $rot
    path metal1 0.23 $x [gy ${name}_switch] $x [gy ${name}_set]
    path metal1 0.23 [ax ${name}_set] [ay ${name}_set] [ax ${name}_set] $::rail(vdd)
    path metal1 0.23 [bx ${name}_switch] [by ${name}_switch] [bx ${name}_switch] $::rail(vss)

    # release in the lower N row, its tail end under the switch, gate tied to vdd on metal3
    set tail_x [expr {$x + $s * 1.2}]
    set centre [expr {$tail_x + $s * ($release_length / 2.0 + 0.145)}]
    fet ${name}_release n 0.42 $release_length $centre $::row(n1) 0
    set head_x [expr {$centre + $s * ($release_length / 2.0 + 0.145)}]
    stack13 $centre [gy ${name}_release]
    path metal3 0.4 $centre [gy ${name}_release] $centre $::rail(vdd)
    stack13 $centre $::rail(vdd)

    # tail: switch drain to the release's near end on metal2
    via1 [ax ${name}_switch] [ay ${name}_switch]
    via1 $tail_x $::row(n1)
    path metal2 0.26 [ax ${name}_switch] [ay ${name}_switch] $tail_x [ay ${name}_switch] $tail_x $::row(n1)

    # hold: set drain down across the channel, out to the release's far end and the capacitor
    set drop_x [expr {$x + $s * 2.0}]
    set far_x [expr {$head_x + $s * 0.45}]
    set cap_x [expr {$far_x + $s * 1.2}]
    fet ${name}_cap n 1 1 $cap_x $::row(n1) 0
    path metal1 0.23 $drop_x [by ${name}_set] $drop_x $::jog $cap_x $::jog $cap_x [gy ${name}_cap]
    path metal1 0.23 $head_x $::row(n1) $far_x $::row(n1) $far_x $::jog
    path metal1 0.23 [ax ${name}_cap] [ay ${name}_cap] [ax ${name}_cap] $::rail(vss)
    path metal1 0.23 [bx ${name}_cap] [by ${name}_cap] [bx ${name}_cap] $::rail(vss)
    set line [expr {$cap_x + $s * 1.2}]
    path metal1 0.23 $cap_x $::jog $line $::jog
    return $line
}

proc delay_cell {} {
    cellname create vcp_delay
    load vcp_delay
    set ::editcell vcp_delay

    # input inverter and the start side's hold
    set x 0.6
    set ::pin(in) $x
    set next [inverter in $x left 2 1 0.15]
    jog in $next
    set ::pin(inb) $next
    set x [hold hold_start $next left 5]

    # start chain: start_b, start, six slow stages
    set names {start_b start start1 start2 start3 start4 start5 start6}
    foreach name $names {
        if {$name in {start_b start}} {
            set next [inverter $name $x left 0.84 0.42 0.15]
        } else {
            set next [inverter $name $x left 1 0.42 0.65]
        }
        jog $name $next
        set x $next
    }

    # NAND of start_late and stop_late_b: P in parallel, N in series (upper N on start_late)
    set left $x
    set right [expr {$x + 3.2}]
    fet nand_pa p 1 0.15 [expr {$left + 0.82}] $::row(p1) 270
    fet nand_pb p 1 0.15 [expr {$right - 0.82}] $::row(p1) 90
    fet nand_na n 1 0.15 [expr {$left + 0.775}] $::row(n2) 270
    fet nand_nb n 1 0.15 [expr {$right - 0.775}] $::row(n1) 90
    path metal1 0.23 $left [gy nand_na] $left [gy nand_pa]
    path metal1 0.23 $right [gy nand_nb] $right [gy nand_pb]
    path metal1 0.23 [ax nand_pa] [ay nand_pa] [ax nand_pa] $::rail(vdd)
    path metal1 0.23 [ax nand_pb] [ay nand_pb] [ax nand_pb] $::rail(vdd)
    path metal1 0.23 [bx nand_pa] [by nand_pa] [bx nand_pb] [by nand_pb]
    set out [expr {$left + 0.8}]
    path metal1 0.23 $out [by nand_pa] $out [ay nand_na]
    path metal1 0.23 [bx nand_na] [by nand_na] [expr {$left + 1.6}] [by nand_na] \
        [expr {$left + 1.6}] [ay nand_nb] [ax nand_nb] [ay nand_nb]
    path metal1 0.23 [bx nand_nb] [by nand_nb] [bx nand_nb] $::rail(vss)

    # late inverter, fed from the NAND on metal2
    set x [expr {$right + 0.9}]
    set next [inverter late $x left 2 1 0.15]
    hop $out $x $::track(late_b)
    set ::pin(late_b) $x
    set ::pin(late) $::OUT(late)

    # stop side, flowing right to left: stop_late_b, six slow stages, the NOR
    set x [expr {$next + 0.62 + 0.32 + 0.84}]
    set x_stop_late_b $x
    inverter stop_late_b $x right 0.84 0.42 0.15
    hop $::OUT(stop_late_b) $right $::track(hop)
    set chain {}
    foreach name {stop6 stop5 stop4 stop3 stop2 stop1} {
        set x [expr {$x + 1.94}]
        inverter $name $x right 1 0.42 0.65
        lappend chain $name $x
    }
    set target $x_stop_late_b
    foreach {name gate} $chain {
        jog $name $target
        set target $gate
    }
    set stop_gate $x

    # NOR of in_delayed and hold_stop_b: P in series (hold on top), N in parallel
    set hold_line [expr {$x + 1.2}]
    set in_line [expr {$hold_line + 2.32}]
    fet nor_phold p 1.68 0.15 [expr {$hold_line + 1.16}] $::row(p2) 270
    fet nor_pin p 1.68 0.15 [expr {$in_line - 1.16}] $::row(p1) 90
    fet nor_nhold n 0.42 0.15 [expr {$hold_line + 0.485}] $::row(n2) 270
    fet nor_nin n 0.42 0.15 [expr {$in_line - 0.485}] $::row(n2) 90
    path metal1 0.23 $hold_line [gy nor_nhold] $hold_line [gy nor_phold]
    path metal1 0.23 $in_line [gy nor_nin] $in_line [gy nor_pin]
    path metal1 0.23 [ax nor_phold] [ay nor_phold] [ax nor_phold] $::rail(vdd)
    path metal1 0.23 [bx nor_phold] [by nor_phold] [ax nor_pin] [ay nor_pin]
    set out [expr {$hold_line + 1.16}]
    path metal1 0.23 [ax nor_nhold] [ay nor_nhold] [ax nor_nin] [ay nor_nin]
    path metal1 0.23 $out [by nor_pin] $out [ay nor_nin]
    path metal1 0.23 [bx nor_nhold] [by nor_nhold] [bx nor_nhold] $::rail(vss)
    path metal1 0.23 [bx nor_nin] [by nor_nin] [bx nor_nin] $::rail(vss)
    hop $out $stop_gate $::track(hop)

    # in_delayed chain, right to left, first stage on inb
    set x [expr {$in_line + 0.62 + 0.32 + 0.84}]
    set target $in_line
    foreach name {in_delayed in_delayed4 in_delayed3 in_delayed2 in_delayed1} {
        inverter $name $x right 0.84 0.42 0.15
        jog $name $target
        set target $x
        set x [expr {$x + 0.62 + 0.32 + 0.84 + 0.32}]
    }
    set inb_end $target

    # hold_stop_b inverter and the stop side's hold, mirrored
    set x [expr {$x + 0.5}]
    inverter hold_stop_b $x right 0.84 0.42 0.15
    set gate_stop [expr {$x + 10 + 4.34}]
    hold hold_stop $gate_stop right 10
    hop $::OUT(hold_stop_b) $hold_line $::track(hold_stop_b)

    # inb along its track: hold gates at both ends and the in_delayed chain
    via1 $::pin(inb) $::track(inb)
    via1 $inb_end $::track(inb)
    via1 $gate_stop $::track(inb)
    path metal2 0.2 $::pin(inb) $::track(inb) $gate_stop $::track(inb)

    # rails, taps and the well
    set width [expr {$gate_stop + 0.8}]
    rect metal1 0 [expr {$::rail(vss) - 0.25}] $width [expr {$::rail(vss) + 0.25}]
    rect metal1 0 [expr {$::rail(vdd) - 0.25}] $width [expr {$::rail(vdd) + 0.25}]
    tap p 0.2 [expr {$::rail(vss) - 0.25}] [expr {$width - 0.2}] [expr {$::rail(vss) + 0.25}]
    tap n 0.2 [expr {$::rail(vdd) - 0.25}] [expr {$width - 0.2}] [expr {$::rail(vdd) + 0.25}]
    rect nwell 0 6.5 $width $::cell(height)
    set ::cell(width) $width
}


# Drive column between the two delay cells: the band3 inverter and the UP inverter
proc drive_cell {} {
    cellname create vcp_drive
    load vcp_drive
    set ::editcell vcp_drive
    set width 16.0

    inverter band3 6.0 left 0.42 0.42 0.15
    path metal1 0.23 $::OUT(band3) $::jog 9.0 $::jog
    stack13 9.0 $::jog
    stack13 6.0 5.0

    # UP inverter, its output jogging on into the UP delay cell's input
    set gate [expr {$width + 0.6 - 2.94}]
    inverter up $gate left 2 1 0.15
    path metal1 0.23 $::OUT(up) $::jog [expr {$width + 0.6}] $::jog
    stack13 $gate 5.0

    rect metal1 0 [expr {$::rail(vss) - 0.25}] $width [expr {$::rail(vss) + 0.25}]
    rect metal1 0 [expr {$::rail(vdd) - 0.25}] $width [expr {$::rail(vdd) + 0.25}]
    tap p 0.2 [expr {$::rail(vss) - 0.25}] [expr {$width - 0.2}] [expr {$::rail(vss) + 0.25}]
    tap n 0.2 [expr {$::rail(vdd) - 0.25}] [expr {$width - 0.2}] [expr {$::rail(vdd) + 0.25}]
    rect nwell 0 6.5 $width $::cell(height)
    set ::drive(width) $width
    set ::drive(band3) 6.0
    set ::drive(band3_b) 9.0
    set ::drive(upb) $gate
}

# Magic leaves a failing batch script with exit status 0, so the drawing runs under catch
if {[catch {

delay_cell
save vcp_delay
array set delay [array get pin]
drive_cell
save vcp_drive

# ---------------------------------------------------------------------------------------------
# Top cell

cellname create pump_filter
load pump_filter
set editcell pump_filter

# Leg heights: the strips centred on 12, then the buses and the switch rows above them
set leg(strip_y) 12.0
set leg(pitch) 9.6
set bus(vctrl) 24.6
set bus(n_gate) 25.3
set bus(vss) 26.1
set row(n_switch) 27.3
set row(p_switch) 28.7
set bus(vdd) 29.85
set bus(p_gate) 30.8
set well(bottom) 28.05
set well(top) 30.3
set gap(left) 48.0
set gap(right) 68.0
set field(left) [expr {$gap(left) - 6 * $leg(pitch)}]
set field(right) [expr {$gap(right) + 6 * $leg(pitch)}]

set stripcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 19.7 guard 0 full_metal 1]
load pump_filter

proc strip {x y} {
    box 0 0 0 0
    getcell $::stripcell child 0 0 parent [grid $x]um [grid $y]um
    select clear
}

# One leg, drawn flat. Local x runs from the vctrl end (strip 9) to the switch column; s = -1 mirrors
# the leg about x0. The switch sources are left to the caller (rails, or the enables of legs 5 and 11).
proc leg {index x0 s} {
    set X [list apply {{x0 s x} {expr {$x0 + $s * $x}}} $x0 $s]
    set rot [expr {$s > 0 ? 90 : 270}]
    set y $::leg(strip_y)
    set head_top [expr {$y + 11.9}]
    set head_bottom [expr {$y - 11.9}]
    set head_low [expr {$y + 9.795}]
    set head_high [expr {$y - 9.795}]

    # ten strips, strip 0 on pd beside the switches, joined top and bottom in turn
    for {set k 0} {$k < 10} {incr k} {
        set xs($k) [{*}$X [expr {8.07 - 0.83 * $k}]]
        strip $xs($k) $y
    }
    foreach {a b} {0 1 2 3 4 5 6 7 8 9} {
        rect metal1 [expr {$xs($a) - 0.125}] $head_bottom [expr {$xs($b) + 0.125}] $head_high
    }
    foreach {a b} {1 2 3 4 5 6 7 8} {
        rect metal1 [expr {$xs($a) - 0.125}] $head_low [expr {$xs($b) + 0.125}] $head_top
    }

    # switches, drains joined on pd and down to strip 0
    set cx [{*}$X 8.67]
    fet leg${index}_n n 0.42 0.15 $cx $::row(n_switch) $rot
    fet leg${index}_p p 0.42 0.15 $cx $::row(p_switch) $rot
    path metal1 0.23 $cx [by leg${index}_p] $cx [ay leg${index}_n]
    path metal1 0.23 $cx [ay leg${index}_n] $xs(0) [ay leg${index}_n] $xs(0) [expr {$head_top - 0.1}]
    set ::pd($index) [list $xs(0) [expr {$head_top + 1.0}]]

    # gates down to the NMOS bus and up to the PMOS bus
    path metal1 0.23 [gx leg${index}_n] [gy leg${index}_n] [gx leg${index}_n] $::bus(n_gate)
    via1 [gx leg${index}_n] $::bus(n_gate)
    path metal1 0.23 [gx leg${index}_p] [gy leg${index}_p] [gx leg${index}_p] $::bus(p_gate)
    via1 [gx leg${index}_p] $::bus(p_gate)

    # strip 9 up to the vctrl bus
    path metal1 0.25 $xs(9) [expr {$head_top - 0.1}] $xs(9) $::bus(vctrl)
    via1 $xs(9) $::bus(vctrl)

    # substrate and well taps in the free part of the leg, on the rails
    set t1 [{*}$X 2.0]
    set t2 [{*}$X 7.0]
    tap p [expr {min($t1, $t2)}] [expr {$::bus(vss) - 0.25}] [expr {max($t1, $t2)}] [expr {$::bus(vss) + 0.25}]
    tap n [expr {min($t1, $t2)}] [expr {$::bus(vdd) - 0.25}] [expr {max($t1, $t2)}] [expr {$::bus(vdd) + 0.25}]
    foreach t {2.6 4.5 6.4} {
        via1 [{*}$X $t] $::bus(vss)
        via1 [{*}$X $t] $::bus(vdd)
    }
}

# Legs 0 to 5 to the left of the gap, legs 11 to 6 mirrored to its right, so that the enable legs 5
# and 11 meet at the gap and every leg's switches face the centre
for {set i 0} {$i < 6} {incr i} {
    leg $i [expr {$field(left) + $i * $leg(pitch)}] 1
}
foreach index {11 10 9 8 7 6} j {0 1 2 3 4 5} {
    leg $index [expr {$gap(right) + ($j + 1) * $leg(pitch)}] -1
}

# Plain legs: PMOS source up to the vdd rail, NMOS source down to the vss rail
foreach index {0 1 2 3 4 6 7 8 9 10} {
    path metal1 0.23 [ax leg${index}_p] [ay leg${index}_p] [ax leg${index}_p] $bus(vdd)
    via1 [ax leg${index}_p] $bus(vdd)
    path metal1 0.23 [bx leg${index}_n] [by leg${index}_n] [bx leg${index}_n] $bus(vss)
    via1 [bx leg${index}_n] $bus(vss)
}

# Enables of legs 5 and 11 in the gap, mirrored about its centre
proc enable_pair {} {
    set centre [expr {($::gap(left) + $::gap(right)) / 2.0}]
    set yp 28.9
    set yn 26.8
    foreach index {5 11} s {1 -1} {
        set X [list apply {{c s x} {expr {$c - $s * $x}}} $centre $s]
        set rot [expr {$s > 0 ? 90 : 270}]
        # P 2 x 8 / 0.15 and N 2 x 4 / 0.15, turned so that their fingers lie along the rows
        foreach {kind w y cell} [list p 8 $yp pen n 4 $yn nen] {
            set key "$kind $w nf2"
            if {![info exists ::fetcell($key)]} {
                set ::fetcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 \
                    w $w l 0.15 nf 2 guard 0 full_metal 1]
                load pump_filter
            }
            set x [{*}$X 5.0]
            box 0 0 0 0
            getcell $::fetcell($key) $rot child 0 0 parent [grid $x]um [grid $y]um
            identify ${cell}$index
            select clear
            set reach [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
            # gate contacts: one at each end, on opposite sides of the middle strip
            set inner [expr {$x + $s * $reach}]
            set outer [expr {$x - $s * $reach}]
            set pads [list $inner [expr {$y - $s * 0.24}] $outer [expr {$y + $s * 0.24}]]
            set leg_switch leg${index}_[string index $kind 0]

            # gate contacts joined under the device, outward of each end
            set link [expr {$kind eq "p" ? 27.75 : 25.2}]
            foreach {px py} $pads {
                set out [expr {$px + ($px > $x ? 0.45 : -0.45)}]
                path metal1 0.23 $px $py $out $py $out $link
            }
            lappend ::links($kind) [expr {$outer - $s * 0.45}]

            # middle strip to the leg's switch source, on metal2
            set near [expr {$x - $s * 1.0}]
            via1 $near $y
            if {$kind eq "p"} {
                via1 [ax $leg_switch] [ay $leg_switch]
                path metal2 0.26 [ax $leg_switch] [ay $leg_switch] [ax $leg_switch] 29.25 $near 29.25 $near $y
                set ::upper($index) [list [expr {$near - $s * 1.0}] 29.25]
            } else {
                via1 [bx $leg_switch] [by $leg_switch]
                path metal2 0.26 [bx $leg_switch] [by $leg_switch] [bx $leg_switch] 26.8 $near 26.8 $near $y
                set ::lower($index) [list [expr {$near - $s * 1.0}] 26.8]
            }

            # outer strips to their rail
            set far [expr {$x + $s * ($kind eq "p" ? 3.0 : 1.0)}]
            via1 $far [expr {$y - 0.48}]
            via1 $far [expr {$y + 0.48}]
            set rail [expr {$kind eq "p" ? $::bus(vdd) : $::bus(vss)}]
            path metal2 0.26 $far [expr {$y - 0.48}] $far [expr {$y + 0.48}]
            path metal2 0.26 $far $y $far $rail
        }
    }
}
enable_pair

# Each enable gate bus runs under both enable legs' devices
foreach {kind y} {p 27.75 n 25.2} {
    path metal1 0.23 [lindex $links($kind) 0] $y [lindex $links($kind) 1] $y
}

# Buses across the legs: vctrl and the rails whole, the gate buses split at the gap
set reach_left -38.0
# The rails' right end stays short of the preset gates, however far the legs reach
set reach_right 150.0
rect metal2 [expr {$field(left) - 1.0}] [expr {$bus(vctrl) - 0.2}] [expr {$field(right) + 1.0}] [expr {$bus(vctrl) + 0.2}]
rect metal2 $reach_left [expr {$bus(vss) - 0.3}] $reach_right [expr {$bus(vss) + 0.3}]
rect metal2 $reach_left [expr {$bus(vdd) - 0.3}] $reach_right [expr {$bus(vdd) + 0.3}]
foreach {x1 x2} [list $field(left) $gap(left) $gap(right) $field(right)] {
    rect metal2 $x1 [expr {$bus(n_gate) - 0.15}] $x2 [expr {$bus(n_gate) + 0.15}]
    rect metal2 $x1 [expr {$bus(p_gate) - 0.15}] $x2 [expr {$bus(p_gate) + 0.15}]
}
rect nwell [expr {$field(left) - 0.5}] $well(bottom) [expr {$field(right) + 0.5}] $well(top)

# Drive row: the DN delay cell mirrored on the left, so that both delay inputs face the centre
set drive(y) 31.6
set centre [expr {($gap(left) + $gap(right)) / 2.0}]
set drive(x) [expr {$centre - $drive(width) / 2.0}]
set delay_dn(x) $drive(x)
set delay_up(x) [expr {$drive(x) + $drive(width)}]
box 0 0 0 0
getcell vcp_delay h child 0 0 parent [grid $delay_dn(x)]um [grid $drive(y)]um
identify xdelay_dn
box 0 0 0 0
getcell vcp_drive child 0 0 parent [grid $drive(x)]um [grid $drive(y)]um
identify xdrive
box 0 0 0 0
getcell vcp_delay child 0 0 parent [grid $delay_up(x)]um [grid $drive(y)]um
identify xdelay_up
select clear
proc dn_cell {x} { expr {$::delay_dn(x) - $x} }
proc up_cell {x} { expr {$::delay_up(x) + $x} }
proc row_y {y} { expr {$::drive(y) + $y} }
set drive(left) [expr {$delay_dn(x) - $cell(width)}]
set drive(right) [expr {$delay_up(x) + $cell(width)}]

# Late drives down to the gate buses on metal3
set dn_late_x [dn_cell $delay(late)]
stack13 $dn_late_x [row_y 4.0]
path metal3 0.4 $dn_late_x [row_y 4.0] $dn_late_x $bus(n_gate)
via2 $dn_late_x $bus(n_gate)
set up_late_b_x [up_cell $delay(late_b)]
stack13 $up_late_b_x [row_y 3.3]
path metal3 0.4 $up_late_b_x [row_y 3.3] $up_late_b_x $bus(p_gate)
via2 $up_late_b_x $bus(p_gate)

# Ports at the top edge. upb feeds the left PMOS bus and the UP inverter; dn the right NMOS bus and
# the DN delay input. Their branches cross, so dn's runs on metal2.
set top [expr {$drive(y) + $cell(height) + 2.4}]
set upb_x [expr {$gap(left) - 3.0}]
set dn_x [expr {$gap(right) + 2.5}]
set band3_x [expr {$drive(x) + $drive(band3)}]
path metal3 0.4 $upb_x $top $upb_x $bus(p_gate)
via2 $upb_x $bus(p_gate)
set upb_branch [expr {$top - 1.2}]
set upb_inverter [expr {$drive(x) + $drive(upb)}]
path metal3 0.4 $upb_x $upb_branch $upb_inverter $upb_branch $upb_inverter [row_y 5.0]
path metal3 0.4 $dn_x $top $dn_x $bus(n_gate)
via2 $dn_x $bus(n_gate)
set dn_branch [expr {$top - 2.1}]
set dn_input [dn_cell $delay(in)]
via2 $dn_x $dn_branch
via2 $dn_input $dn_branch
path metal2 0.3 $dn_x $dn_branch $dn_input $dn_branch
path metal3 0.4 $dn_input $dn_branch $dn_input [row_y 5.0]
stack13 $dn_input [row_y 5.0]

# band3 to the inverter and the PMOS enables, band3_b to the NMOS enables. band3 climbs to its port
# on metal4 over upb's branch.
set band3_up [expr {$top - 2.2}]
path metal3 0.4 $band3_x $band3_up $band3_x 27.75
stack13 $band3_x 27.75
via3 $band3_x $band3_up
rect metal3 [expr {$band3_x - 0.3}] [expr {$band3_up - 0.3}] [expr {$band3_x + 0.3}] [expr {$band3_up + 0.3}]
path metal4 0.6 $band3_x $band3_up $band3_x $top
set band3_b_x [expr {$drive(x) + $drive(band3_b)}]
path metal3 0.4 $band3_b_x [row_y $jog] $band3_b_x 25.2
stack13 $band3_b_x 25.2

# Drive row supplies: rails carried past both ends, and metal3 straps down to the leg rails
foreach {x1 x2} [list [expr {$reach_left}] $drive(left) $drive(right) [expr {$reach_right}]] {
    rect metal1 $x1 [row_y 0] $x2 [row_y 0.5]
    rect metal1 $x1 [row_y 9.3] $x2 [row_y 9.8]
}
foreach x [list [expr {$reach_left + 0.5}] [expr {$reach_right - 1.3}]] {
    stack13 $x $bus(vss)
    path metal3 0.4 $x $bus(vss) $x [row_y 0.25]
    stack13 $x [row_y 0.25]
    stack13 [expr {$x + 0.8}] $bus(vdd)
    path metal3 0.4 [expr {$x + 0.8}] $bus(vdd) [expr {$x + 0.8}] [row_y 9.55]
    stack13 [expr {$x + 0.8}] [row_y 9.55]
}

# ---------------------------------------------------------------------------------------------
# Loop filter: C1 as one array of 12 x 9 MIM units under everything, C2 as a row of four units beside
# the legs, R2 between them and the preset gates

# 108 units, 196 pF: 12/10 of the ten-leg C1
set c1(nx) 12
set c1(ny) 9
set c1(x) 166.5
set c1(y) [expr {-6.6 - $c1(ny) * 15.8}]
set c1cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $c1(nx) ny $c1(ny)]
# four units of 30 x 40 µm, 9.6 pF
set c2(l) 40.0
set c2(x) 263.5
set c2(y) [expr {21.0 + ($c2(l) - 33.0) / 2.0}]
set c2cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l $c2(l) nx 4 ny 1]
# 1.875 kΩ, 10/12 of the ten-leg R2
set r2(l) 6.95
set r2(y) 8.0
set r2cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $r2(l) guard 0 full_metal 1]
set r2(top) [expr {$r2(y) + 6.2 - (8.56 - $r2(l)) / 2.0}]
set r2(bottom) [expr {$r2(y) - 6.0 + (8.56 - $r2(l)) / 2.0}]
load pump_filter
foreach {name cellname x y} [list xc1 $c1cell $c1(x) $c1(y) xc2 $c2cell $c2(x) $c2(y) xr2 $r2cell 192.0 $r2(y)] {
    box 0 0 0 0
    getcell $cellname child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}
select clear

# C1: each column's top plates come out at the array's top edge, the bottom plates between columns.
# Tops join on a metal4 bar above the array (c1), bottoms on one below it (vss).
set c1(top) [expr {$c1(y) + $c1(ny) * 15.8}]
set c1(bottom) [expr {$c1(y) - $c1(ny) * 15.8}]
set c1(first) [expr {$c1(x) - ($c1(nx) - 1) * 16.53 - 0.73}]
for {set i 0} {$i < $c1(nx)} {incr i} {
    set x [expr {$c1(first) + 33.06 * $i}]
    rect metal4 [expr {$x - 0.26}] [expr {$c1(top) - 0.5}] [expr {$x + 0.26}] [expr {$c1(top) + 1.0}]
    set x [expr {$c1(first) + 16.4 + 33.06 * $i}]
    rect metal4 [expr {$x - 0.26}] [expr {$c1(bottom) - 1.0}] [expr {$x + 0.26}] [expr {$c1(bottom) + 0.5}]
}
set c1(last) [expr {$c1(first) + 33.06 * ($c1(nx) - 1)}]
set c1(bar) [expr {$c1(top) + 1.3}]
set c1(vss_bar) [expr {$c1(bottom) - 1.3}]
rect metal4 [expr {$c1(first) - 0.37}] [expr {$c1(bar) - 0.3}] [expr {$c1(last) + 0.33}] [expr {$c1(bar) + 0.3}]
rect metal4 [expr {$reach_left}] [expr {$c1(vss_bar) - 0.3}] [expr {$c1(last) + 16.66}] [expr {$c1(vss_bar) + 0.3}]

# C2: tops joined on a bar above the row (vctrl), bottoms below it (vss)
set c2(top) [expr {$c2(y) + 16.3 + ($c2(l) - 33.0) / 2.0}]
set c2(bottom) [expr {$c2(y) - 16.64 - ($c2(l) - 33.0) / 2.0}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$c2(x) - 50.32 + 33.06 * $i}]
    rect metal4 [expr {$x - 0.3}] [expr {$c2(top) - 1.0}] [expr {$x + 0.3}] [expr {$c2(top) + 2.0}]
    set x [expr {$c2(x) - 33.92 + 33.06 * $i}]
    rect metal4 [expr {$x - 0.24}] [expr {$c2(bottom) - 1.0}] [expr {$x + 0.24}] [expr {$c2(bottom) + 0.5}]
}
set c2(bar) [expr {$c2(top) + 2.3}]
set c2(vss_bar) [expr {$c2(bottom) - 1.3}]
rect metal4 194.2 [expr {$c2(bar) - 0.3}] [expr {$c2(x) + 49.2}] [expr {$c2(bar) + 0.3}]
rect metal4 196.2 [expr {$c2(vss_bar) - 0.3}] [expr {$c2(x) + 65.5}] [expr {$c2(vss_bar) + 0.3}]

# Preset gates: the NMOS pair (preset) and the PMOS pair (presetb), each with its vctrl device on top
# of its c1 device, so that the two vpreset strips face each other
set preset(n_gate) 152.0
set preset(p_gate) 163.575
set preset(top) 15.0
set preset(bottom) 13.9
fet preset_n_vctrl n 10 0.15 [expr {$preset(n_gate) + 5.275}] $preset(top) 270
fet preset_n_c1 n 10 0.15 [expr {$preset(n_gate) + 5.275}] $preset(bottom) 270
fet preset_p_vctrl p 20 0.15 [expr {$preset(p_gate) + 10.32}] $preset(top) 270
fet preset_p_c1 p 20 0.15 [expr {$preset(p_gate) + 10.32}] $preset(bottom) 270
foreach pair {n p} {
    set gate $preset(${pair}_gate)
    path metal1 0.23 $gate $preset(bottom) $gate $preset(top)
    set w [expr {$pair eq "n" ? 10.0 : 20.0}]
    set x1 [expr {[ax preset_${pair}_vctrl] - $w / 2.0}]
    rect metal1 $x1 [ay preset_${pair}_c1] [expr {$x1 + $w}] [by preset_${pair}_vctrl]
}
rect nwell [expr {$preset(p_gate) - 0.6}] 12.9 [expr {$preset(p_gate) + 21.2}] 17.0
tap n [expr {$preset(p_gate) + 0.4}] 16.0 [expr {$preset(p_gate) + 20.4}] 16.5
tap p [expr {$preset(n_gate) + 0.3}] 12.5 [expr {$preset(n_gate) + 10.3}] 13.0

# vctrl: both upper strips and R2's far end up to the vctrl bus, which runs on to C2
rect metal2 [expr {$field(right) + 1.0}] [expr {$bus(vctrl) - 0.2}] 194.7 [expr {$bus(vctrl) + 0.2}]
foreach x {155.0 170.0} {
    set device [expr {$x < $preset(p_gate) ? "preset_n_vctrl" : "preset_p_vctrl"}]
    via1 $x [ay $device]
    path metal2 0.3 $x [ay $device] $x $bus(vctrl)
}
path metal1 0.3 192.0 $r2(top) 192.0 $bus(vctrl)
via1 192.0 $bus(vctrl)
via2 194.5 $bus(vctrl)
path metal3 0.4 194.5 $bus(vctrl) 194.5 $c2(bar)
via3 194.5 $c2(bar)
rect metal3 194.2 [expr {$c2(bar) - 0.3}] 194.8 [expr {$c2(bar) + 0.3}]

# vpreset between the pairs
set preset(mid) [expr {($preset(top) + $preset(bottom)) / 2.0}]
via1 159.0 $preset(mid)
via1 176.0 $preset(mid)
path metal2 0.3 159.0 $preset(mid) 176.0 $preset(mid)

# c1: lower strips, R2's near end and the C1 bar, on a metal2 line below the gates
set c1(line) 3.0
foreach x {161.0 180.0} {
    set device [expr {$x < $preset(p_gate) ? "preset_n_c1" : "preset_p_c1"}]
    via1 $x [by $device]
    path metal2 0.3 $x [by $device] $x $c1(line)
}
path metal2 0.3 161.0 $c1(line) 192.0 $c1(line)
path metal1 0.5 192.0 $r2(bottom) 192.0 $c1(line)
via1 192.0 $c1(line)
stack13 186.0 $c1(line)
path metal3 0.4 186.0 $c1(line) 186.0 $c1(bar)
via3 186.0 $c1(bar)
rect metal3 185.7 [expr {$c1(bar) - 0.3}] 186.3 [expr {$c1(bar) + 0.3}]

# Supplies of the filter side: vss rail on to C2's bottom bar, wells and substrate of the gates
rect metal2 $reach_right [expr {$bus(vss) - 0.3}] 196.8 [expr {$bus(vss) + 0.3}]
rect metal2 $reach_right [expr {$bus(vdd) - 0.3}] 185.3 [expr {$bus(vdd) + 0.3}]
stack13 196.5 $bus(vss)
path metal3 0.4 196.5 $bus(vss) 196.5 $c2(vss_bar)
via3 196.5 $c2(vss_bar)
rect metal3 196.2 [expr {$c2(vss_bar) - 0.3}] 196.8 [expr {$c2(vss_bar) + 0.3}]
stack13 153.0 $bus(vss)
path metal3 0.4 153.0 $bus(vss) 153.0 12.75
stack13 153.0 12.75
stack13 183.0 $bus(vdd)
path metal3 0.4 183.0 $bus(vdd) 183.0 16.25
stack13 183.0 16.25

# Substrate under the strips, and the left strap that ties it, the leg rails, the drive row and C1
tap p [expr {$field(left) - 0.5}] -1.3 [expr {$field(right) + 0.5}] -0.8
rect metal1 $reach_left -1.25 $field(left) -0.85
set strap [expr {$reach_left + 0.5}]
stack13 $strap -1.05
path metal3 0.4 $strap $c1(vss_bar) $strap [row_y 0.25]
via3 $strap $c1(vss_bar)
rect metal3 [expr {$strap - 0.3}] [expr {$c1(vss_bar) - 0.3}] [expr {$strap + 0.3}] [expr {$c1(vss_bar) + 0.3}]

# Labels: ports on metal in the top cell, and the inner nets that benches probe
label_at upb metal3 $upb_x [expr {$top - 0.2}]
label_at dn metal3 $dn_x [expr {$top - 0.2}]
label_at band3 metal4 $band3_x [expr {$top - 0.2}]
label_at vdd metal2 [expr {$reach_left + 2.0}] $bus(vdd)
label_at vss metal2 [expr {$reach_left + 2.0}] $bus(vss)
label_at vctrl metal2 [expr {$field(right) + 5.0}] $bus(vctrl)
label_at vpreset metal2 167.0 $preset(mid)
label_at preset metal1 $preset(n_gate) $preset(mid)
label_at presetb metal1 $preset(p_gate) $preset(mid)
label_at xlf_c1 metal2 170.0 $c1(line)
for {set index 0} {$index < 12} {incr index} {
    label_at xvcp_xleg${index}_pd metal1 {*}$pd($index)
}
foreach index {5 11} {
    label_at xvcp_xleg${index}_upper metal2 {*}$upper($index)
    label_at xvcp_xleg${index}_lower metal2 {*}$lower($index)
}
label_at xvcp_dn_late metal3 $dn_late_x [expr {$bus(n_gate) + 1.0}]
label_at xvcp_up_late_b metal3 $up_late_b_x [expr {$bus(p_gate) + 1.0}]
save pump_filter
gds write $output

} problem]} {
    puts stderr "pump_filter.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
