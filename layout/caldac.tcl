# Calibration DAC: the resistor string between its two selector trees, control buffers on the left
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> caldac.tcl

# Floor plan, in um
set pitch 2.2
set head 2.18
set first 5.3
set rowpitch 7.1
set gap 2.0
set levels 5
set x_left_tap -1.8
set x_right_tap 72.6
set line_pitch 1.0
set x_vssa [expr {-2.8 - (2 * $levels - 1) * $line_pitch - 1.1}]
set x_vdda [expr {$x_vssa - 1.0}]

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Ports are labelled at the end, in the schematic's order
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    dict set ::ports $name [list $layer $x1 $y1 $x2 $y2]
}

# Metal1 to Metal4 at one point, 0.4 um pads on the way
proc stack {x y} {
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer {via1 via2 via3} { cut $layer $x $y }
}

# Devices from the kit's generators, each made once in a cell of its own
proc device {name generator parameters} {
    load caldac_$name -silent
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    return [lindex [cellname list children caldac_$name] 0]
}

set switch_n [device switch_n sg13_lv_nmos {w 1 l 0.4 topc 1 botc 0 guard 0 doports 0}]
set switch_p [device switch_p sg13_lv_pmos {w 1 l 0.3 topc 0 botc 1 guard 0 doports 0}]
set buffer_n [device buffer_n sg13_lv_nmos {w 1 l 0.13 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0}]
set buffer_p [device buffer_p sg13_lv_pmos {w 2 l 0.13 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0}]
set segment [device segment rppd {w 1 l 3.8 bar 0 guard 0 doports 0}]

# Magic writes rppd without EXTBlock (111/0), and the kit's decks then see no resistor. We write a
# cell that holds only that rectangle to a GDS of its own and read it back read-only, so that Magic
# copies it to the output unchanged.
proc gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc write_marker {path cell layer datatype x1 y1 x2 y2} {
    set date [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set name $cell
    if {[string length $name] % 2} { append name "\0" }
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $date]
    append data [gds_record 0206 "marker"]
    append data [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    append data [gds_record 0502 $date]
    append data [gds_record 0606 $name]
    append data [gds_record 0800 ""]
    append data [gds_record 0D02 [binary format S $layer]]
    append data [gds_record 0E02 [binary format S $datatype]]
    append data [gds_record 1003 [binary format I10 $points]]
    append data [gds_record 1100 ""]
    append data [gds_record 0700 ""]
    append data [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

proc x_segment {i} { expr {($i + 0.5) * $::pitch} }

write_marker caldac_extblock.gds caldac_extblock 111 0 \
    [expr {[x_segment -1] - 0.68}] -2.51 [expr {[x_segment 32] + 0.68}] 2.51
gds readonly true
gds read caldac_extblock.gds
gds readonly false

load caldac -silent

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [um $x]um [um $y]um
    } else {
        getcell $cell child 0 0 parent [um $x]um [um $y]um
    }
}

# Channel of control lines on Metal4, the true controls first and then their complements
set line_x {}
for {set bit 0} {$bit < $levels} {incr bit} {
    dict set line_x c${bit}t [expr {-2.8 - $bit * $line_pitch}]
    dict set line_x c${bit}b [expr {-2.8 - ($levels + $bit) * $line_pitch}]
}
proc reach {net y} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        set span($net) [list $y $y]
    }
}

# Track on Metal2 or Metal3 from the control line of its net to x_end
proc track {net layer y x_end} {
    set x [dict get $::line_x $net]
    rect $layer [expr {min($x, $x_end) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $x_end) + 0.15}] [expr {$y + 0.1}]
    if {$layer eq "m2"} {
        cut via2 $x $y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    cut via3 $x $y
    reach $net $y
}

# Tap strip, Metal1 carried on to its rail
proc tap {kind y x1 x2 rail} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {min($x1, $rail - 0.2)}] [expr {$y - 0.2}] [expr {max($x2, $rail + 0.2)}] [expr {$y + 0.2}]
    stack $rail $y
}

# Selector rows
# A row holds one tree level: NMOS on the string side, PMOS beyond them. u runs from the string
# outwards. Each switch has its input on the string side of its mux's output, so the two outputs
# of a mux face each other across the strap. The even switch of a mux has its NMOS gate on sb and
# its PMOS gate on s, the odd one the reverse, so the odd NMOS and the even PMOS are drawn
# flipped with their gate contacts in the gap between them. Every gate on s then meets one
# Metal2 track in that gap and every gate on sb one of two Metal3 tracks outside, so s and sb,
# which always switch in opposite directions, never run side by side.
proc ypos {tree level u} {
    set sign [expr {$tree eq "p" ? -1 : 1}]
    expr {$sign * ($::first + $level * $::rowpitch + $u)}
}

proc row {tree level inputs} {
    global gap rowpitch switch_n switch_p
    set flip [expr {$tree eq "n"}]
    if {$tree eq "p"} {
        set s c${level}t
        set sb c${level}b
    } else {
        set s c${level}b
        set sb c${level}t
    }
    set x_end 0

    set outputs {}
    set i 0
    foreach x_in $inputs {
        set side [expr {$i % 2 ? -1 : 1}]
        set xc [expr {$x_in + 0.39 * $side}]
        set x_end [expr {max($x_end, $xc + 0.16)}]
        if {$i % 2} {
            place $switch_n $xc [ypos $tree $level 0.19] [expr {!$flip}]
            place $switch_p $xc [ypos $tree $level $gap] $flip

            # NMOS gate on the s track, PMOS gate out to sb
            rect m2 [expr {$xc - 0.13}] [ypos $tree $level 0.7] [expr {$xc + 0.13}] [ypos $tree $level 1.05]
            cut via1 $xc [ypos $tree $level [expr {$gap + 0.625}]]
            rect m2 [expr {$xc - 0.13}] [ypos $tree $level [expr {$gap + 0.5}]] [expr {$xc + 0.13}] [ypos $tree $level [expr {$gap + 1.3}]]
            cut via2 $xc [ypos $tree $level [expr {$gap + 1.15}]]
        } else {
            place $switch_n $xc [ypos $tree $level 0] $flip
            place $switch_p $xc [ypos $tree $level [expr {$gap - 0.19}]] [expr {!$flip}]

            # NMOS gate out to sb, PMOS gate on the s track
            rect m2 [expr {$xc - 0.13}] [ypos $tree $level -0.55] [expr {$xc + 0.13}] [ypos $tree $level -1.3]
            cut via2 $xc [ypos $tree $level -1.15]
            cut via1 $xc [ypos $tree $level [expr {$gap - 0.815}]]
            rect m2 [expr {$xc - 0.16}] [ypos $tree $level 0.95] [expr {$xc + 0.16}] [ypos $tree $level [expr {$gap - 0.7}]]
        }

        # input and output on Metal3, each joining NMOS and PMOS
        foreach direction [list [expr {-$side}] $side] {
            rect m3 [expr {$xc + 0.24 * $direction}] [ypos $tree $level -0.055] [expr {$xc + 0.49 * $direction}] [ypos $tree $level [expr {$gap + 0.055}]]
            cut via2 [expr {$xc + 0.39 * $direction}] [ypos $tree $level 0.095]
            cut via2 [expr {$xc + 0.34 * $direction}] [ypos $tree $level [expr {$gap - 0.095}]]
        }
        cut via3 $x_in [ypos $tree $level 0.095]
        lappend outputs [expr {$xc + 0.39 * $side}]
        incr i
    }

    # straps between the outputs of each mux, and the next level's inputs down from them
    # Above the first level the straps run on Metal5, away from the tracks, whose edges would
    # otherwise kick the outputs through their long straps. The first level's are too short
    # for the vias at their ends and stay on Metal3.
    set nodes {}
    foreach {a b} $outputs {x_a x_b} $inputs {
        set y [ypos $tree $level 1.0]
        set x [expr {($x_a + $x_b) / 2.0}]
        if {$level == 0} {
            rect m3 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
            cut via3 $x $y
        } else {
            foreach end [list $a $b] {
                rect m4 [expr {$end - 0.15}] [expr {$y - 0.25}] [expr {$end + 0.15}] [expr {$y + 0.25}]
                cut via3 $end $y
                cut via4 $end $y
            }
            rect m5 [expr {$a - 0.15}] [expr {$y - 0.1}] [expr {$b + 0.15}] [expr {$y + 0.1}]
            cut via4 $x $y
        }
        lappend nodes $x
    }

    track $sb m3 [ypos $tree $level -1.15] $x_end
    track $s m2 [ypos $tree $level 1.0] $x_end
    track $sb m3 [ypos $tree $level [expr {$gap + 1.15}]] $x_end

    # taps and the PMOS well
    tap p [ypos $tree $level -2.1] $::x_left_tap $::x_right_tap $::x_vssa
    tap n [ypos $tree $level 4.1] $::x_left_tap $::x_right_tap $::x_vdda
    rect nwell [expr {$::x_left_tap - 0.3}] [ypos $tree $level 1.0] [expr {$::x_right_tap + 0.3}] [ypos $tree $level 4.5]
    return $nodes
}

# Metal4 from each mux output to the switch it feeds one row further out
proc risers {tree level nodes end} {
    foreach x $nodes {
        rect m4 [expr {$x - 0.15}] [ypos $tree $level 0.85] [expr {$x + 0.15}] $end
    }
}

# String
# 32 segments with a dummy at each end. Each dummy has both ends on the reference beside it, so it
# carries no current and LVS drops it as a shorted device. Taps alternate between the top and
# the bottom ends and go up and down on Metal4 in the gaps between segments.
for {set i -1} {$i <= 32} {incr i} {
    place $segment [x_segment $i] 0
}
box values 0 0 0 0
getcell caldac_extblock child 0 0 parent 0um 0um

set y_p [expr {[ypos p 0 0.095] - 0.15}]
set y_n [expr {[ypos n 0 0.095] + 0.15}]
for {set j 0} {$j <= 32} {incr j} {
    set y [expr {$j % 2 ? $head : -$head}]
    set left [expr {$j == 0 ? -1 : $j - 1}]
    set right [expr {$j == 32 ? 32 : $j}]
    rect m2 [expr {[x_segment $left] - 0.43}] [expr {$y - 0.185}] [expr {[x_segment $right] + 0.43}] [expr {$y + 0.185}]
    set x [expr {$j * $pitch}]
    if {$j > 0 && $j < 32} {
        label t$j c m2
    }
    foreach layer {via2 via3} { cut $layer $x $y }
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.15}] [expr {$j == 32 ? $y - 0.2 : $y_p}] [expr {$x + 0.15}] [expr {$j == 0 ? $y + 0.2 : $y_n}]
}
foreach {i name} {-1 vrefn 32 vrefp} {
    set x [x_segment $i]
    rect m3 [expr {$x - 0.15}] [expr {-$head - 0.2}] [expr {$x + 0.15}] [expr {$head + 0.2}]
    cut via2 $x $head
    cut via2 $x -$head
    port_label $name m3 [expr {$x - 0.15}] -0.2 [expr {$x + 0.15}] 0.2
}

# Trees
# P takes t0..t31 and N t1..t32 with its controls swapped, so N gives tap 32 - code.
foreach tree {p n} shift {0 1} {
    set inputs {}
    for {set j 0} {$j < 32} {incr j} {
        lappend inputs [expr {($j + $shift) * $pitch}]
    }
    for {set level 0} {$level < $levels} {incr level} {
        set nodes [row $tree $level $inputs]
        if {$level < $levels - 1} {
            risers $tree $level $nodes [ypos $tree [expr {$level + 1}] [expr {0.095 + 0.15}]]
        } else {
            set edge [ypos $tree $level 4.5]
            risers $tree $level $nodes $edge
            set output($tree) [list [lindex $nodes 0] $edge]
        }
        set inputs $nodes
    }
}

# Control buffers, one beside each P row
# Each inverter's gate leaves on a poly arm to a contact past its source, clear of its drain.
proc inverter {x y} {
    global buffer_n buffer_p
    place $buffer_n $x $y
    place $buffer_p $x [expr {$y + 2.3}]
    set yg [expr {$y + 0.9}]
    rect poly [expr {$x - 0.065}] [expr {$y + 0.6}] [expr {$x + 0.065}] [expr {$y + 1.2}]
    rect poly [expr {$x - 0.8}] [expr {$yg - 0.065}] [expr {$x + 0.065}] [expr {$yg + 0.065}]
    rect poly [expr {$x - 0.95}] [expr {$yg - 0.15}] [expr {$x - 0.65}] [expr {$yg + 0.15}]
    rect pc [expr {$x - 0.88}] [expr {$yg - 0.08}] [expr {$x - 0.72}] [expr {$yg + 0.08}]
    rect m1 [expr {$x - 0.93}] [expr {$yg - 0.2}] [expr {$x - 0.67}] [expr {$yg + 0.2}]
    cut via1 [expr {$x - 0.8}] $yg
    rect m1 [expr {$x + 0.125}] [expr {$y + 0.4}] [expr {$x + 0.385}] [expr {$y + 1.4}]
    cut via1 [expr {$x + 0.255}] $yg
    rect m1 [expr {$x - 0.385}] [expr {$y - 1.5}] [expr {$x - 0.125}] $y
    rect m1 [expr {$x - 0.385}] [expr {$y + 3.2}] [expr {$x - 0.125}] [expr {$y + 3.95}]
}

set x1 [expr {$x_vdda - 2.9}]
set x2 [expr {$x1 + 1.7}]
for {set bit 0} {$bit < $levels} {incr bit} {
    set y [expr {[ypos p $bit 0] - 1.9}]
    set yg [expr {$y + 0.9}]
    inverter $x1 $y
    inverter $x2 $y

    # input from the left edge, b between the inverters, t from the second
    port_label c$bit m2 [expr {$x1 - 1.5}] [expr {$yg - 0.1}] [expr {$x1 - 1.1}] [expr {$yg + 0.1}]
    rect m2 [expr {$x1 - 1.5}] [expr {$yg - 0.1}] [expr {$x1 - 0.65}] [expr {$yg + 0.1}]
    rect m2 [expr {$x1 + 0.105}] [expr {$yg - 0.1}] [expr {$x2 - 0.65}] [expr {$yg + 0.1}]
    set xm [expr {$x1 + 0.6}]
    set yb [expr {$yg + 0.6}]
    cut via2 $xm $yg
    rect m3 [expr {$xm - 0.1}] [expr {$yg - 0.15}] [expr {$xm + 0.1}] [expr {$yb + 0.1}]
    track c${bit}b m3 $yb $xm
    set xt [expr {$x2 + 0.255}]
    set yt [expr {$yg - 0.6}]
    rect m2 [expr {$xt - 0.1}] [expr {$yg - 0.375}] [expr {$xt + 0.1}] [expr {$yg + 0.375}]
    cut via2 $xt $yg
    rect m3 [expr {$xt - 0.1}] [expr {$yt - 0.1}] [expr {$xt + 0.1}] [expr {$yg + 0.15}]
    track c${bit}t m3 $yt $xt

    tap p [expr {$y - 1.35}] [expr {$x1 - 1.1}] [expr {$x2 + 0.6}] $x_vssa
    tap n [expr {$y + 3.85}] [expr {$x1 - 1.1}] [expr {$x2 + 0.6}] $x_vdda
    rect nwell [expr {$x1 - 1.4}] [expr {$y + 0.85}] [expr {$x2 + 0.9}] [expr {$y + 4.3}]
}

# Control lines and rails
foreach net [array names span] {
    lassign $span($net) lo hi
    set x [dict get $line_x $net]
    rect m4 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
}
set y_bottom [ypos p [expr {$levels - 1}] 4.5]
set y_top [ypos n [expr {$levels - 1}] 4.5]
foreach {name x} [list vssa $x_vssa vdda $x_vdda] {
    rect m4 [expr {$x - 0.3}] $y_bottom [expr {$x + 0.3}] $y_top
}

port_label vdda m4 [expr {$x_vdda - 0.3}] $y_bottom [expr {$x_vdda + 0.3}] [expr {$y_bottom + 0.6}]
port_label vssa m4 [expr {$x_vssa - 0.3}] $y_bottom [expr {$x_vssa + 0.3}] [expr {$y_bottom + 0.6}]
lassign $output(p) x y
port_label calp m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.4}]
lassign $output(n) x y
port_label caln m4 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] $y

# Ports, in the schematic's order
foreach name {vdda vssa vrefp vrefn c4 c3 c2 c1 c0 calp caln} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

select top cell
puts "caldac size [box values]"
gds write caldac.gds
quit -noprompt
