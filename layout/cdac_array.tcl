# Capacitor array of one cdac side: 33 columns of 32 units inside one ring of dummy units
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> cdac_array.tcl

# Sites are 3.6 um apart so that TopMetal1 columns 1.9 um wide keep TM1.b (1.64 um) and take a
# TopVia2 (0.9 um cut, 0.5 um enclosure) without widening next to a MIM (MIM.e).
set pitch 3.6
set last_column 34
set last_row 36
set middle 18
set centre 17
set unit {w 1.2 l 1.2 wmin 1.2 lmin 1.2 cap_surround 0.03 top_width 1.9 doports 0}

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    lappend ::array_pins [list $name $layer $x1 $y1 $x2 $y2]
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    port make
}

# Floor plan
# site(column,row) is a plate net, "ring" for a dummy unit or "spare" for a plate without a MIM.
# Rows 1, 18 and 35 are spare. The top plate's TopMetal1 runs on over every spare site, so every
# unit sees the same top plate wiring around it as its neighbours do, and row 18 carries the
# TopMetal2 bus.
for {set i 0} {$i <= $last_column} {incr i} {
    for {set j 0} {$j <= $last_row} {incr j} {
        set site($i,$j) [expr {$i == 0 || $i == $last_column || $j == 0 || $j == $last_row ? "ring" : "spare"}]
    }
}
set rows {}
for {set j 2} {$j < $last_row - 1} {incr j} {
    if {$j != $middle} { lappend rows $j }
}

# Whole columns, mirrored about the centre column
foreach {distance net} {2 p9 3 p8 4 p9 5 p7 6 p9 7 p8 8 p9 9 p6 10 p9 11 p8 12 p9 13 p7 14 p9 15 p8 16 p9} {
    foreach j $rows {
        set site([expr {$centre - $distance}],$j) $net
        set site([expr {$centre + $distance}],$j) $net
    }
}

# The three middle columns hold the other 83 units and 13 more spare sites.
# Beside the centre: quads mirrored in both axes, from the middle row outwards
set left [expr {$centre - 1}]
set right [expr {$centre + 1}]
set row [expr {$middle - 1}]
foreach net {spare p4 singles p2 p5 p4 p5 p5 p4 p5 p5 p4 p5 p5 p5 spare} {
    foreach i [list $left $right] {
        set site($i,$row) $net
        set site($i,[expr {2 * $middle - $row}]) $net
    }
    incr row -1
}
foreach {i j net} [list $left 15 pt $left 21 cal $right 15 pqa $right 21 pqb] {
    set site($i,$j) $net
}

# Centre column: pairs mirrored about the middle row, and p0
set row [expr {$middle - 1}]
foreach net {spare ps p1 p0 ps p3 ps ps p3 ps ps p3 ps ps p3 spare} {
    set site($centre,$row) $net
    set site($centre,[expr {2 * $middle - $row}]) $net
    incr row -1
}
set site($centre,[expr {$middle + 4}]) spare

# Track offsets under a plate (Metal2, 0.41 um pitch), per column and net
set slots {-1.025 -0.615 -0.205 0.205 0.615 1.025}
for {set i 1} {$i < $last_column} {incr i} {
    if {$i < $left || $i > $right} {
        set track($i,$site($i,[lindex $rows 0])) [lindex $slots [expr {$i < $centre ? 2 : 3}]]
    }
}
foreach {net slot} {ps 1 p3 2 p1 3 p0 4} {
    set track($centre,$net) [lindex $slots $slot]
}
foreach {net slot} {p5 0 p4 1 p2 2} {
    set track($left,$net) [lindex $slots $slot]
    set track($right,$net) [lindex $slots [expr {5 - $slot}]]
}
foreach {i net slot} [list $left pt 3 $left cal 4 $right pqa 2 $right pqb 1] {
    set track($i,$net) [lindex $slots $slot]
}

# Unit cell from the kit's generator, centred on its own origin
load cdac_unit -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit {*}$unit
set unitcell [lindex [cellname list children cdac_unit] 0]

load cdac_array -silent
for {set i 0} {$i <= $last_column} {incr i} {
    for {set j 0} {$j <= $last_row} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$site($i,$j) eq "spare"} {
            rect m5 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        } else {
            box values 0 0 0 0
            getcell $unitcell child 0 0 parent [um $x]um [um $y]um
        }
    }
}

# Shield lines under every row gap
# Metal3 on vssa closes the gaps between plates above the Metal2 tracks, so that no track sees
# the top plate's TopMetal1.
for {set j 0} {$j < $last_row} {incr j} {
    set y [expr {($j + 0.5) * $pitch}]
    rect m3 -1.2 [expr {$y - 0.85}] [expr {$last_column * $pitch + 1.2}] [expr {$y + 0.85}]
}

# Plate contacts
# Every plate goes down through Metal4 to a Metal3 bar across its site, drawn alike in every live
# site so that every unit extracts alike, and from there to its own Metal2 track. A ring or spare
# plate goes to the next shield line instead (up from the bottom row, down elsewhere).
proc contact {x y {shield 0} {track 0} {middle 0}} {
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.55}]
    if {$shield == 0} {
        rect m3 [expr {$middle - 1.125}] [expr {$y - 0.55}] [expr {$middle + 1.125}] [expr {$y + 0.2}]
        rect via2 [expr {$track - 0.1}] [expr {$y - 0.45}] [expr {$track + 0.1}] [expr {$y - 0.25}]
    } elseif {$shield < 0} {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.95}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    } else {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.95}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via4 [expr {$x - 0.1}] [expr {$y + 0.25}] [expr {$x + 0.1}] [expr {$y + 0.45}]
}

for {set i 0} {$i <= $last_column} {incr i} {
    for {set j 0} {$j <= $last_row} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        set net $site($i,$j)
        if {$net eq "ring" || $net eq "spare"} {
            contact $x $y [expr {$j == 0 ? 1 : -1}]
        } else {
            set via [expr {$x + ($i < $centre ? -0.205 : 0.205)}]
            contact $via $y 0 [expr {$x + $track($i,$net)}] $x
            if {![info exists highest($i,$net)] || $j > $highest($i,$net)} { set highest($i,$net) $j }
        }
    }
}

# TopMetal1: the top plate over every inner column, the ring's own around them
for {set i 1} {$i < $last_column} {incr i} {
    set x [expr {$i * $pitch}]
    rect m6 [expr {$x - 0.95}] [expr {$pitch - 0.95}] [expr {$x + 0.95}] [expr {($last_row - 1) * $pitch + 0.95}]
}
set xend [expr {$last_column * $pitch}]
set yend [expr {$last_row * $pitch}]
rect m6 -0.95 -0.95 [expr {$xend + 0.95}] 0.95
rect m6 -0.95 [expr {$yend - 0.95}] [expr {$xend + 0.95}] [expr {$yend + 0.95}]
rect m6 -0.95 -0.95 0.95 [expr {$yend + 0.95}]
rect m6 [expr {$xend - 0.95}] -0.95 [expr {$xend + 0.95}] [expr {$yend + 0.95}]

# Ring plates joined in Metal5, each link with a TopVia1 to the ring's TopMetal1
proc link {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
for {set i 0} {$i < $last_column} {incr i} {
    set x [expr {$i * $pitch}]
    foreach y [list 0 $yend] {
        link [expr {$x + 1.2}] [expr {$y - 0.5}] [expr {$x + $pitch - 1.2}] [expr {$y + 0.5}]
    }
}
for {set j 0} {$j < $last_row} {incr j} {
    set y [expr {$j * $pitch}]
    foreach x [list 0 $xend] {
        link [expr {$x - 0.5}] [expr {$y + 1.2}] [expr {$x + 0.5}] [expr {$y + $pitch - 1.2}]
    }
}

# Top plate: a TopVia2 on every column in the middle row, and a TopMetal2 bus that leaves past the
# right side of the ring
set ygap [expr {$middle * $pitch}]
for {set i 1} {$i < $last_column} {incr i} {
    set x [expr {$i * $pitch}]
    rect via6 [expr {$x - 0.95}] [expr {$ygap - 0.95}] [expr {$x + 0.95}] [expr {$ygap + 0.95}]
}
set xtop [expr {$xend + $pitch}]
rect m7 [expr {$pitch - 1.0}] [expr {$ygap - 1.0}] [expr {$xtop + 1.0}] [expr {$ygap + 1.0}]

# Plate buses below the ring
# Each net with more than one column gets a Metal3 bus; one of its tracks, or its only track,
# runs on to the bottom edge as the pin.
set bottom -7.6
set outlet {p9 15 p8 14 p7 12 p6 8 p5 16 p4 16 p2 16}
set level 0
foreach {net column} $outlet {
    set ybus($net) [expr {-2.2 - 0.6 * $level}]
    incr level
}
foreach key [array names track] {
    lassign [split $key ,] i net
    set x [expr {$i * $pitch + $track($key)}]
    set end $bottom
    if {[info exists ybus($net)]} {
        set y $ybus($net)
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend busx($net) $x
        if {[dict get $outlet $net] != $i} { set end [expr {$y - 0.15}] }
    }
    if {$end == $bottom} {
        pin $net m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.4}]
    }
    rect m2 [expr {$x - 0.1}] $end [expr {$x + 0.1}] [expr {$highest($i,$net) * $pitch}]
}
foreach net [array names ybus] {
    set xs [lsort -real $busx($net)]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$ybus($net) - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$ybus($net) + 0.15}]
}

# Top plate down to Metal3 at the bottom right
rect m7 [expr {$xtop - 1.0}] [expr {$bottom + 4.0}] [expr {$xtop + 1.0}] $ygap
rect via6 [expr {$xtop - 0.95}] [expr {$bottom + 4.05}] [expr {$xtop + 0.95}] [expr {$bottom + 5.95}]
rect m6 [expr {$xtop - 0.95}] [expr {$bottom + 1.3}] [expr {$xtop + 0.95}] [expr {$bottom + 5.95}]
rect m5 [expr {$xtop - 0.5}] [expr {$bottom + 0.6}] [expr {$xtop + 0.5}] [expr {$bottom + 2.5}]
rect via5 [expr {$xtop - 0.31}] [expr {$bottom + 1.8}] [expr {$xtop + 0.31}] [expr {$bottom + 2.42}]
rect m4 [expr {$xtop - 0.3}] [expr {$bottom + 0.3}] [expr {$xtop + 0.3}] [expr {$bottom + 1.4}]
rect via4 [expr {$xtop - 0.1}] [expr {$bottom + 0.8}] [expr {$xtop + 0.1}] [expr {$bottom + 1.0}]
rect m3 [expr {$xtop - 0.3}] $bottom [expr {$xtop + 0.3}] [expr {$bottom + 0.9}]
rect via3 [expr {$xtop - 0.1}] [expr {$bottom + 0.4}] [expr {$xtop + 0.1}] [expr {$bottom + 0.6}]
pin top m3 [expr {$xtop - 0.3}] $bottom [expr {$xtop + 0.3}] [expr {$bottom + 0.4}]

# Ground: the shield lines run down the left ring column to the bottom edge
rect m3 -0.5 $bottom 0.5 0.2
pin vssa m3 -0.5 $bottom 0.5 [expr {$bottom + 0.4}]

select top cell
gds write cdac_array.gds
quit -noprompt
