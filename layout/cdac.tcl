# One cdac side: the capacitor array over its switch row, joined across a channel
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> cdac.tcl

set here [file dirname [file normalize [info script]]]

# Both scripts quit when they are done, so quit does nothing while they run.
rename quit magic_quit
proc quit {args} {}
source [file join $here cdac_array.tcl]
set array_bottom $bottom
set array_top $xtop
source [file join $here cdac_row.tcl]
rename quit {}
rename magic_quit quit

snap internal
units microns

proc draw {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc cut {layer x y} {
    draw $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Row pins: name -> layer and box in the row's own coordinates
load cdac_row
select top cell
set row_height [lindex [box values] 3]
foreach name {vdda vssa vrefp vrefn vcmt vin vg rst smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bs qa qb
              p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt ps pqa pqb top} {
    findlabel $name
    set rect [box values]
    select clear
    select area label
    set row_pin($name) [list [lindex [setlabel layer] 0] {*}$rect]
}
select clear
foreach entry $array_pins {
    set array_pin([lindex $entry 0]) [lrange $entry 1 end]
}

# Channel
# One Metal3 track per plate net and Metal2 stubs up to the array and down to the row. The order
# keeps every stub clear of a stub of another net beside it (array p0 over row p5). The top plate
# goes straight down beside the channel, well clear of every plate net.
set order {cal p0 pt p1 ps p3 p2 pqa pqb p4 p5 p6 p7 p8 p9}
set level 0
foreach net $order {
    set ytrack($net) [expr {$array_bottom - 1.0 - 0.6 * $level}]
    incr level
}
set lowest [expr {$array_bottom - 1.0 - 0.6 * ($level - 1)}]
set row_top [expr {$lowest - 1.2}]
set row_y [expr {$row_top - $row_height}]
lassign $row_pin(top) layer x1 y1 x2 y2
set row_x [expr {$array_top - ($x1 + $x2) / 2.0}]

# cal drops to the bottom edge left of the row, clear of every stub that comes down from the array
set stubs {}
foreach net $order {
    lassign $array_pin($net) layer x1 y1 x2 y2
    lappend stubs [expr {($x1 + $x2) / 2.0}]
}
proc clear_of {x stubs} {
    foreach stub $stubs {
        if {abs($stub - $x) < 0.6} { return 0 }
    }
    return 1
}
set cal_x [expr {$row_x - 1.0}]
while {![clear_of $cal_x $stubs]} {
    set cal_x [expr {$cal_x - 0.1}]
}

load cdac -silent
box values 0 0 0 0
getcell cdac_array child 0 0 parent 0um 0um
box values 0 0 0 0
getcell cdac_row child 0 0 parent [format %.3fum $row_x] [format %.3fum $row_y]

foreach net $order {
    set y $ytrack($net)
    lassign $array_pin($net) layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set xs [list $x]
    draw m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.2}]
    cut via2 $x $y
    if {$net eq "cal"} {
        set x $cal_x
        lappend xs $x
        cut via2 $x $y
        draw m2 [expr {$x - 0.1}] $row_y [expr {$x + 0.1}] [expr {$y + 0.15}]
        set port(cal) [list m2 [expr {$x - 0.1}] $row_y [expr {$x + 0.1}] [expr {$row_y + 0.4}]]
    } else {
        lassign $row_pin($net) layer x1 y1 x2 y2
        set x [expr {$row_x + ($x1 + $x2) / 2.0}]
        set w [expr {($x2 - $x1) / 2.0}]
        lappend xs $x
        draw m3 [expr {$x - $w}] [expr {$row_top - 0.1}] [expr {$x + $w}] [expr {$row_top + 0.6}]
        cut via2 $x [expr {$row_top + 0.4}]
        draw m2 [expr {$x - 0.1}] [expr {$row_top + 0.25}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        cut via2 $x $y
    }
    set xs [lsort -real $xs]
    draw m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
}

draw m3 [expr {$array_top - 0.15}] [expr {$row_top - 0.1}] [expr {$array_top + 0.15}] [expr {$array_bottom + 0.2}]
set port(top) [list m3 [expr {$array_top - 0.15}] [expr {$row_top + 0.5}] [expr {$array_top + 0.15}] [expr {$row_top + 0.9}]]

# Ground: the array's shield network down the left side to the row's vssa rail
lassign $row_pin(vssa) layer x1 y1 x2 y2
set yrail [expr {$row_y + ($y1 + $y2) / 2.0}]
draw m3 -0.5 [expr {$row_y + $y1}] 0.5 [expr {$array_bottom + 0.2}]
draw m4 -0.5 [expr {$row_y + $y1}] [expr {$row_x + $x2}] [expr {$row_y + $y2}]
cut via3 0 $yrail

# Ports, in the schematic's order
foreach name {vdda vssa vrefp vrefn vcmt vin vg rst smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bs qa qb} {
    lassign $row_pin($name) layer x1 y1 x2 y2
    set port($name) [list $layer [expr {$row_x + $x1}] [expr {$row_y + $y1}] [expr {$row_x + $x2}] [expr {$row_y + $y2}]]
}
foreach name {vdda vssa vrefp vrefn vcmt vin vg rst smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bs qa qb cal top} {
    lassign $port($name) layer x1 y1 x2 y2
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

select top cell
gds write cdac.gds
quit -noprompt
