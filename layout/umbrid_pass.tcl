# run from the project root by make layout

# array grid, ring of dummies included
set rows 10
set columns 53
set pitch_x 2.0
set pitch_y 12.4

# replica units about the centre (row 4.5, column 26), each with a pass unit between it and its pair
set replica {{4 25} {4 27} {5 25} {5 27}}

# Gate risers by column. Each met3 riser adds about 25 fF from the gate to the
# stripes beside it, so three are drawn.
set risers {8 26 44}

# n-tap strips by the row below them
set taps {0 2 4 6 8}

# The kit's technology LEF gives 6.8 mA/um on met3 and met4 and 2.8 mA/um on met1
# and met2 (DCCURRENTDENSITY AVERAGE, Iavg_max at Tj = 90 C). A quarter of that is
# used at 125 C, where Black's law (n = 2, Ea near 0.9 eV) gives about 3.5, so 20 mA
# needs 11.8 um of met4 and each bus is 15 um wide.
set bus_width 15.0

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc gap_x {gap} { return [expr {($gap + 0.5) * $::pitch_x}] }

proc role {row column} {
    set last_row [expr {$::rows - 1}]
    set last_column [expr {$::columns - 1}]
    if {$row == 0 || $row == $last_row || $column == 0 || $column == $last_column} {
        return dummy
    }
    # the four array corners are spare, which leaves 404 active units
    if {($row == 1 || $row == $last_row - 1) && ($column == 1 || $column == $last_column - 1)} {
        return dummy
    }
    if {[lsearch -exact $::replica [list $row $column]] >= 0} {
        return replica
    }
    return pass
}

# box values are read in lambda unless units are internal (5 nm here)
drc off
units internal
cellname create umbrid_pass
load umbrid_pass

# unit cell
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 seed w 10 l 0.5 nf 1 guard 0 topc 1 botc 1 full_metal 1
set unit [instance list celldef seed]
select cell seed
delete

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        box values [um [unit_x $column]] [um [unit_y $row]] [um [unit_x $column]] [um [unit_y $row]]
        getcell $unit child 0 0
        identify unit_${row}_${column}
    }
}
select clear

set last_x [unit_x [expr {$columns - 1}]]
set last_y [unit_y [expr {$rows - 1}]]
set first_active_y [unit_y 1]
set last_active_y [unit_y [expr {$rows - 2}]]

# well and n-tap guard ring
rect nwell -1.95 -6.95 [expr {$last_x + 1.95}] [expr {$last_y + 6.95}]
foreach side [list \
        [list -1.6 -6.6 -1.0 [expr {$last_y + 6.6}]] \
        [list [expr {$last_x + 1.0}] -6.6 [expr {$last_x + 1.6}] [expr {$last_y + 6.6}]] \
        [list -1.6 -6.6 [expr {$last_x + 1.6}] -6.0] \
        [list -1.6 [expr {$last_y + 6.0}] [expr {$last_x + 1.6}] [expr {$last_y + 6.6}]]] {
    lassign $side x1 y1 x2 y2
    rect mvnsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach side [list \
        [list -1.385 -6.385 -1.215 [expr {$last_y + 6.385}]] \
        [list [expr {$last_x + 1.215}] -6.385 [expr {$last_x + 1.385}] [expr {$last_y + 6.385}]] \
        [list -1.385 -6.385 [expr {$last_x + 1.385}] -6.215] \
        [list -1.385 [expr {$last_y + 6.215}] [expr {$last_x + 1.385}] [expr {$last_y + 6.385}]]] {
    lassign $side x1 y1 x2 y2
    rect mvnsubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

# n-tap strips across the array, so that no p-diff lies 15 um from a tap (LU.3)
foreach boundary $taps {
    set y [expr {[unit_y $boundary] + 6.2}]
    foreach layer {mvnsubdiff locali metal1} {
        rect $layer -1.6 [expr {$y - 0.25}] [expr {$last_x + 1.6}] [expr {$y + 0.25}]
    }
    foreach layer {mvnsubdiffcont viali} {
        rect $layer -1.385 [expr {$y - 0.085}] [expr {$last_x + 1.385}] [expr {$y + 0.085}]
    }
}

# VIN band over the upper half of every row, tied to the ring at both ends
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    rect metal2 -1.6 [expr {$y + 0.5}] [expr {$last_x + 1.6}] [expr {$y + 4.5}]
    rect via1 -1.57 [expr {$y + 0.6}] -1.03 [expr {$y + 4.4}]
    rect via1 [expr {$last_x + 1.03}] [expr {$y + 0.6}] [expr {$last_x + 1.57}] [expr {$y + 4.4}]
}

# VOUT band over the lower half of every active row, opened at each replica drain
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [unit_y $row]
    rect metal2 [expr {[gap_x 0] - 0.5}] [expr {$y - 4.5}] [expr {[unit_x [expr {$columns - 2}]] + 0.8}] [expr {$y - 0.5}]
}
foreach place $replica {
    lassign $place row column
    set x [unit_x $column]
    set y [unit_y $row]
    box values [um [expr {$x - 0.53}]] [um [expr {$y - 4.6}]] [um [expr {$x + 1.04}]] [um [expr {$y - 0.4}]]
    erase metal2
}

# source, drain and gate straps of each unit
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        rect metal1 [expr {$x - 0.58}] [expr {$y - 5.0}] [expr {$x - 0.28}] [expr {$y + 5.0}]
        rect metal1 [expr {$x + 0.28}] [expr {$y - 5.0}] [expr {$x + 0.58}] [expr {$y + 5.0}]
        rect via1 [expr {$x - 0.56}] [expr {$y + 0.6}] [expr {$x - 0.3}] [expr {$y + 4.4}]
        switch [role $row $column] {
            dummy {
                # gate, source and drain all on VIN
                rect via1 [expr {$x + 0.3}] [expr {$y + 0.6}] [expr {$x + 0.56}] [expr {$y + 4.4}]
                rect metal1 [expr {$x - 0.58}] [expr {$y + 4.9}] [expr {$x + 0.58}] [expr {$y + 5.435}]
                rect metal1 [expr {$x - 0.58}] [expr {$y - 5.435}] [expr {$x + 0.58}] [expr {$y - 4.9}]
            }
            pass {
                rect via1 [expr {$x + 0.3}] [expr {$y - 4.4}] [expr {$x + 0.56}] [expr {$y - 0.6}]
            }
            replica {
                rect metal2 [expr {$x - 0.25}] [expr {$y - 4.5}] [expr {$x + 0.76}] [expr {$y - 0.5}]
                rect via1 [expr {$x + 0.3}] [expr {$y - 4.4}] [expr {$x + 0.56}] [expr {$y - 0.6}]
                rect metal3 [expr {$x - 0.2}] [expr {$y - 3.6}] [expr {$x + 0.2}] [expr {$y - 1.4}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 3.5}] [expr {$x + 0.14}] [expr {$y - 2.7}]
                rect via3 [expr {$x - 0.16}] [expr {$y - 2.3}] [expr {$x + 0.16}] [expr {$y - 1.5}]
            }
        }
    }
}

# gate grid: a strap above and below each active row, met2 over every strap
# out to the spine on the right, and met3 risers across the rows
set spine_x [expr {$last_x + 2.4}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set first 1
    set last [expr {$columns - 2}]
    if {$row == 1 || $row == $rows - 2} {
        set first 2
        set last [expr {$columns - 3}]
    }
    set x1 [expr {[unit_x $first] - 0.6}]
    set x2 [expr {[unit_x $last] + 0.6}]
    set y [unit_y $row]
    foreach {y1 y2} [list [expr {$y + 5.2}] [expr {$y + 5.6}] [expr {$y - 5.6}] [expr {$y - 5.2}]] {
        rect metal1 $x1 $y1 $x2 $y2
        rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.07}] [expr {$x2 - 0.1}] [expr {$y2 - 0.07}]
        rect metal2 $x1 $y1 [expr {$spine_x + 1.0}] $y2
        foreach column $risers {
            set x [unit_x $column]
            rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        }
    }
}
foreach column $risers {
    set x [unit_x $column]
    rect metal3 [expr {$x - 0.2}] [expr {$first_active_y - 5.6}] [expr {$x + 0.2}] [expr {$last_active_y + 5.6}]
}
rect metal2 $spine_x [expr {$first_active_y - 5.6}] [expr {$spine_x + 1.0}] [expr {$last_active_y + 5.6}]

# met3 stripes in the gaps, VIN in odd gaps and VOUT in even ones, onto met4 buses
set vin_low [expr {$last_y + 7.5}]
set vin_high [expr {$vin_low + $bus_width}]
set vout_high -7.5
set vout_low [expr {$vout_high - $bus_width}]
set bus_left -1.6
set bus_right [expr {$last_x + 1.6}]
rect metal4 $bus_left $vin_low $bus_right $vin_high
rect metal4 $bus_left $vout_low $bus_right $vout_high
for {set gap 0} {$gap < $columns - 1} {incr gap} {
    set x [gap_x $gap]
    if {$gap % 2} {
        rect metal3 [expr {$x - 0.45}] 0.4 [expr {$x + 0.45}] [expr {$vin_high - 0.3}]
        rect via3 [expr {$x - 0.4}] [expr {$vin_low + 0.3}] [expr {$x + 0.4}] [expr {$vin_high - 0.4}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [unit_y $row]
            rect via2 [expr {$x - 0.4}] [expr {$y + 0.6}] [expr {$x + 0.4}] [expr {$y + 4.4}]
        }
    } else {
        rect metal3 [expr {$x - 0.45}] [expr {$vout_low + 0.3}] [expr {$x + 0.45}] [expr {$last_active_y - 0.4}]
        rect via3 [expr {$x - 0.4}] [expr {$vout_low + 0.4}] [expr {$x + 0.4}] [expr {$vout_high - 0.3}]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set y [unit_y $row]
            rect via2 [expr {$x - 0.4}] [expr {$y - 4.4}] [expr {$x + 0.4}] [expr {$y - 0.6}]
        }
    }
}

# SENSE leaves on met4 to the left, away from the VOUT bus
set sense_x -4.0
set sense_rows {}
foreach place $replica {
    lassign $place row column
    if {[lsearch $sense_rows $row] < 0} { lappend sense_rows $row }
    set y [unit_y $row]
    rect metal4 $sense_x [expr {$y - 2.4}] [expr {[unit_x $column] + 0.3}] [expr {$y - 1.4}]
}
set sense_low [expr {[unit_y [tcl::mathfunc::min {*}$sense_rows]] - 2.4}]
set sense_high [expr {[unit_y [tcl::mathfunc::max {*}$sense_rows]] - 1.4}]
rect metal4 $sense_x $sense_low [expr {$sense_x + 1.0}] $sense_high

# ports, in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
        VIN metal4 $bus_left $vin_low $bus_right $vin_high \
        GATE metal2 $spine_x $first_active_y [expr {$spine_x + 1.0}] $last_active_y \
        VOUT metal4 $bus_left $vout_low $bus_right $vout_high \
        SENSE metal4 $sense_x $sense_low [expr {$sense_x + 1.0}] $sense_high] {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make [incr index]
}

file mkdir build/layout
gds write build/layout/umbrid_pass.gds
quit -noprompt
