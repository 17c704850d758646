# run from the project root by make layout

# array grid, ring of dummies included
set rows 10
set columns 53
set pitch_x 2.0
set pitch_y 12.4

# replica units about the centre (row 4.5, column 26), each with a pass unit between it and its pair
set replica {{4 25} {4 27} {5 25} {5 27}}

# limit units on the centre column, one row outside the replica rows on each side
set limit {{3 26} {6 26}}

# n-tap strips by the row below them
set taps {0 2 4 6 8}

# Every path is sized for 80 mA at 125 C, the most that a short draws under the
# current limit. The kit's technology LEF gives 6.8 mA/um on met3 and met4, 2.8 mA/um
# on met1 and met2, and per cut 0.29 mA for via1 and 0.48 mA for via2 and via3
# (DCCURRENTDENSITY AVERAGE, Iavg_max at Tj = 90 C). A quarter of each is used at
# 125 C, where Black's law (n = 2, Ea near 0.9 eV) gives about 3.5. A met4 bus then
# needs 47.1 um, because the strap that meets it may take all 80 mA off at one end,
# and a met3 stripe that carries seven rows of its two columns (2.77 mA) needs 1.63 um.
# The via arrays are counted against the same ratings. The closest are the drain
# stacks, whose three via2 and three via3 cuts are rated for 0.36 mA and carry 0.22 mA.
set bus_width 48.0
set stripe_width 1.7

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
    if {[lsearch -exact $::limit [list $row $column]] >= 0} {
        return limit
    }
    return pass
}

# A drain stack notches the stripes beside it. It leans 0.1 um towards the stripe that
# carries fewer rows at its height, so that the heavier stripe keeps 1.48 um: below
# the middle that is the VIN stripe, fed from the top, and above it the VOUT stripe.
# VIN stripes lie right of odd columns and left of even ones.
proc lean {row column} {
    set vin_lighter [expr {$row - 1 <= $::rows - 1 - $row}]
    set vin_right [expr {$column % 2}]
    return [expr {$vin_lighter == $vin_right ? 0.1 : -0.1}]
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

# well and n-tap guard ring, the WELL net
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

# VIN band over the upper half of every row. The ring and the strips are the WELL net, so
# the bands are joined by a met2 strap left of the ring instead, which also ties the dummy row 0
# that no stripe reaches.
set join_x -3.2
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    rect metal2 $join_x [expr {$y + 0.5}] [expr {$last_x + 1.6}] [expr {$y + 4.5}]
}
rect metal2 $join_x 0.5 [expr {$join_x + 1.0}] [expr {$last_y + 4.5}]

# VOUT band over the lower half of every active row
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [unit_y $row]
    rect metal2 [expr {[gap_x 0] - 0.5}] [expr {$y - 4.5}] [expr {[unit_x [expr {$columns - 2}]] + 0.8}] [expr {$y - 0.5}]
}

# met3 stripes in the gaps, VIN in odd gaps and VOUT in even ones. Below row 1 the
# VOUT stripes merge into a met3 plate under the VOUT bus, and above row 8 the VIN
# stripes into one under the VIN bus, so no stripe runs past a row of the other net.
set first_row_y [unit_y 1]
set last_row_y [unit_y [expr {$rows - 2}]]
set vout_plate_high [expr {$first_row_y - 0.5}]
set vin_plate_low [expr {$last_row_y + 0.3}]
set bus_left -1.6
set bus_right [expr {$last_x + 1.6}]
set vout_low [expr {$vout_plate_high - $bus_width}]
set vin_high [expr {$vin_plate_low + $bus_width}]
set half [expr {$stripe_width / 2}]
for {set gap 0} {$gap < $columns - 1} {incr gap} {
    set x [gap_x $gap]
    if {$gap % 2} {
        rect metal3 [expr {$x - $half}] [expr {$first_row_y + 0.3}] [expr {$x + $half}] [expr {$vin_plate_low + 1.0}]
        for {set row 1} {$row < $rows} {incr row} {
            set y [unit_y $row]
            rect via2 [expr {$x - 0.4}] [expr {$y + 0.6}] [expr {$x + 0.4}] [expr {$y + 4.4}]
        }
    } else {
        rect metal3 [expr {$x - $half}] [expr {$vout_plate_high - 1.0}] [expr {$x + $half}] [expr {$last_row_y - 0.5}]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set y [unit_y $row]
            rect via2 [expr {$x - 0.4}] [expr {$y - 4.4}] [expr {$x + 0.4}] [expr {$y - 0.6}]
        }
    }
}

# met4 buses over the plates, each joined by one via3 strip outside the guard ring
rect metal3 $bus_left $vout_low $bus_right $vout_plate_high
rect metal4 $bus_left $vout_low $bus_right $vout_plate_high
rect via3 [expr {$bus_left + 0.3}] -9.9 [expr {$bus_right - 0.3}] -7.1
rect metal3 $bus_left $vin_plate_low $bus_right $vin_high
rect metal4 $bus_left $vin_plate_low $bus_right $vin_high
rect via3 [expr {$bus_left + 0.3}] [expr {$last_y + 7.1}] [expr {$bus_right - 0.3}] [expr {$last_y + 9.9}]

# drain stacks of the replica and limit units: the VOUT band and the stripes are
# cleared around each before it is drawn
set stacks {}
foreach place [concat $replica $limit] {
    lassign $place row column
    set x [unit_x $column]
    set y [unit_y $row]
    set centre [expr {$x + [lean $row $column]}]
    lappend stacks [list $row $column $x $y $centre]
    box values [um [expr {$centre - 0.48}]] [um [expr {$y - 4.6}]] [um [expr {$x + 0.9}]] [um [expr {$y - 0.4}]]
    erase metal2
    erase via2
    box values [um [expr {$centre - 0.47}]] [um [expr {$y - 4.3}]] [um [expr {$centre + 0.47}]] [um [expr {$y - 0.7}]]
    erase metal3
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
            default {
                rect via1 [expr {$x + 0.3}] [expr {$y - 4.4}] [expr {$x + 0.56}] [expr {$y - 0.6}]
            }
        }
    }
}
foreach stack $stacks {
    lassign $stack row column x y centre
    rect metal2 [expr {$centre - 0.2}] [expr {$y - 4.5}] [expr {$x + 0.62}] [expr {$y - 0.5}]
    rect metal3 [expr {$centre - 0.17}] [expr {$y - 4.0}] [expr {$centre + 0.17}] [expr {$y - 1.0}]
    rect via2 [expr {$centre - 0.14}] [expr {$y - 3.9}] [expr {$centre + 0.14}] [expr {$y - 2.5}]
    rect via3 [expr {$centre - 0.16}] [expr {$y - 2.3}] [expr {$centre + 0.16}] [expr {$y - 1.1}]
}

# gate grid: a strap above and below each active row, with met2 over every strap
# out to the spine on the right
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
    }
}
rect metal2 $spine_x [expr {$first_active_y - 5.6}] [expr {$spine_x + 1.0}] [expr {$last_active_y + 5.6}]

# SENSE leaves on met4 to the left and ILIM to the right, each on its own spine
set sense_x -4.0
set limit_x [expr {$spine_x + 1.6}]
foreach {net places} [list SENSE $replica ILIM $limit] {
    set low {}
    set high {}
    foreach stack $stacks {
        lassign $stack row column x y centre
        if {[lsearch -exact $places [list $row $column]] < 0} { continue }
        if {$net eq "SENSE"} {
            rect metal4 $sense_x [expr {$y - 2.4}] [expr {$centre + 0.3}] [expr {$y - 1.0}]
        } else {
            rect metal4 [expr {$centre - 0.3}] [expr {$y - 2.4}] [expr {$limit_x + 1.0}] [expr {$y - 1.0}]
        }
        if {$low eq "" || $y - 2.4 < $low} { set low [expr {$y - 2.4}] }
        if {$high eq "" || $y - 1.0 > $high} { set high [expr {$y - 1.0}] }
    }
    set spine_left [expr {$net eq "SENSE" ? $sense_x : $limit_x}]
    rect metal4 $spine_left $low [expr {$spine_left + 1.0}] $high
    set pin($net) [list $spine_left $low [expr {$spine_left + 1.0}] $high]
}

# ports, in the schematic's order
set index 0
foreach {name layer box} [list \
        VIN metal4 [list $bus_left $vin_plate_low $bus_right $vin_high] \
        GATE metal2 [list $spine_x $first_active_y [expr {$spine_x + 1.0}] $last_active_y] \
        VOUT metal4 [list $bus_left $vout_low $bus_right $vout_plate_high] \
        SENSE metal4 $pin(SENSE) \
        ILIM metal4 $pin(ILIM) \
        WELL metal1 [list -1.6 -6.6 [expr {$last_x + 1.6}] -6.0]] {
    lassign $box x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make [incr index]
}

file mkdir build/layout
gds write build/layout/umbrid_pass.gds
quit -noprompt
