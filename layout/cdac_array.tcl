# Capacitor array of one cdac side: 33 columns of 32 units among dummy units on vssa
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
# site(column,row) is a plate net, or "dummy" for a unit with both plates on vssa. The ring is two
# rows deep at the top and bottom, row 18 is a dummy row under the top plate's TopMetal2 bus, and
# the dummy sites of the middle columns adjoin these. Every live unit has a MIM on all four sides.
for {set i 0} {$i <= $last_column} {incr i} {
    for {set j 0} {$j <= $last_row} {incr j} {
        set site($i,$j) dummy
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

# The three middle columns hold the other 83 units, listed outwards from the middle row.
# A unit at the end of a strip extracts with less top plate wiring than the others, and less next
# to the ring than next to the dummy row. Bit 5 has one end of each kind in each column, as have
# the whole columns and the units that its slot swaps it against (p3 to p0, pt, ps). Bit 4 stays
# out of every slot and takes the other ends. The centre column's upper half is one unit short
# (p0), so its last site joins the ring.
set left [expr {$centre - 1}]
set right [expr {$centre + 1}]
set columns [list \
    $left {dummy p4 singles p2 p5 p4 p5 p5 p4 p5 p5 p4 p5 p5 p5 dummy} \
          {dummy p5 singles p2 p5 p4 p5 p5 p4 p5 p5 p4 p5 p5 p4 dummy} \
    $centre {dummy ps p1 p0 ps p3 ps ps p3 ps ps p3 ps ps p3 dummy} \
            {dummy ps p1 ps p3 ps ps p3 ps ps p3 ps ps p3 dummy dummy} \
    $right {dummy p4 singles p2 p5 p4 p5 p5 p4 p5 p5 p4 p5 p5 p5 dummy} \
           {dummy p5 singles p2 p5 p4 p5 p5 p4 p5 p5 p4 p5 p5 p4 dummy}]
foreach {i lower upper} $columns {
    set row [expr {$middle - 1}]
    foreach net $lower {
        set site($i,$row) $net
        incr row -1
    }
    set row [expr {$middle + 1}]
    foreach net $upper {
        set site($i,$row) $net
        incr row
    }
}
foreach {i j net} [list $left 15 pt $left 21 cal $right 15 pqa $right 21 pqb] {
    set site($i,$j) $net
}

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
# Start from empty cells, not from copies that an earlier run left in the folder
file delete -force cdac_unit.mag cdac_array.mag
load cdac_unit -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit {*}$unit
set unitcell [lindex [cellname list children cdac_unit] 0]

load cdac_array -silent
for {set i 0} {$i <= $last_column} {incr i} {
    for {set j 0} {$j <= $last_row} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        box values 0 0 0 0
        getcell $unitcell child 0 0 parent [um $x]um [um $y]um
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
# site so that every unit extracts alike, and from there to its own Metal2 track. A dummy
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
        if {$net eq "dummy"} {
            contact $x $y [expr {$j == 0 ? 1 : -1}]
        } else {
            set via [expr {$x + ($i < $centre ? -0.205 : 0.205)}]
            contact $via $y 0 [expr {$x + $track($i,$net)}] $x
            if {![info exists highest($i,$net)] || $j > $highest($i,$net)} { set highest($i,$net) $j }
        }
    }
}

# TopMetal1
# The top plate runs along each column's live sites. The dummies' TopMetal1 is one piece on vssa,
# 1.7 um clear of the top plate's (TM1.b).
proc live {i j} {
    expr {$j >= 0 && $j <= $::last_row && $::site($i,$j) ne "dummy"}
}
for {set i 0} {$i <= $last_column} {incr i} {
    set x [expr {$i * $pitch}]
    set first 0
    for {set j 1} {$j <= $last_row + 1} {incr j} {
        if {$j <= $last_row && [live $i $j] == [live $i $first]} continue
        rect m6 [expr {$x - 0.95}] [expr {$first * $pitch - 0.95}] [expr {$x + 0.95}] [expr {($j - 1) * $pitch + 0.95}]
        if {[live $i $first]} { lappend strips($i) [list $first [expr {$j - 1}]] }
        set first $j
    }
}
for {set i 0} {$i < $last_column} {incr i} {
    set x [expr {$i * $pitch}]
    for {set j 0} {$j <= $last_row} {incr j} {
        set y [expr {$j * $pitch}]
        if {[live $i $j] || [live [expr {$i + 1}] $j]} continue
        rect m6 [expr {$x + 0.95}] [expr {$y - 0.95}] [expr {$x + $pitch - 0.95}] [expr {$y + 0.95}]
        if {$j < $last_row && ![live $i [expr {$j + 1}]] && ![live [expr {$i + 1}] [expr {$j + 1}]]} {
            rect m6 [expr {$x + 0.95}] [expr {$y + 0.95}] [expr {$x + $pitch - 0.95}] [expr {$y + $pitch - 0.95}]
        }
    }
}
set xend [expr {$last_column * $pitch}]
set yend [expr {$last_row * $pitch}]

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

# Top plate
# Each half column takes a TopVia2 at its end next to the dummy row, and a TopMetal2 bus over rows
# 17 to 19 collects them and leaves past the right side of the ring. The middle columns end one row
# further out, so the bus widens over them.
set ybus1 [expr {($middle - 1) * $pitch - 1.0}]
set ybus2 [expr {($middle + 1) * $pitch + 1.0}]
set xtop [expr {$xend + $pitch}]
rect m7 0.8 $ybus1 [expr {$xtop + 1.0}] $ybus2
foreach i [lsort -integer [array names strips]] {
    set x [expr {$i * $pitch}]
    foreach strip $strips($i) {
        lassign $strip first last
        set j [expr {$last < $middle ? $last : $first}]
        set y [expr {$j * $pitch}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        rect m7 [expr {$x - 1.0}] [expr {min($y - 1.0, $ybus1)}] [expr {$x + 1.0}] [expr {max($y + 1.0, $ybus2)}]
    }
}
rect m7 [expr {$left * $pitch}] [expr {($middle - 2) * $pitch - 1.0}] [expr {$right * $pitch}] [expr {($middle + 2) * $pitch + 1.0}]

# Top plate over the gaps beside the ring
# An edge column sees vssa TopMetal1 on its ring side, which left bit 9 about 0.26 unit light. A
# TopMetal2 strip over each of these gaps gives the edge columns top plate metal on both sides.
foreach x [list 1.8 [expr {$xend - 1.8}]] {
    rect m7 [expr {$x - 1.0}] [expr {2 * $pitch - 1.0}] [expr {$x + 1.0}] [expr {($last_row - 2) * $pitch + 1.0}]
}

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
rect m7 [expr {$xtop - 1.0}] [expr {$bottom + 4.0}] [expr {$xtop + 1.0}] $ybus1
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
