# One bootstrap: the switch devices in two rows between routing channels, the boost capacitor
# beside them and the delay capacitor over the delay chain
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> bootstrap.tcl

file delete -force bootstrap.mag
load bootstrap -silent
snap internal

# Every edge on the 5 nm grid, or Magic rounds a via to a size that writes no cut
proc grid {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc cut {layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Devices
# name, row, w, l, slot, left terminal, gate, right terminal
# Row n holds the NMOS, row p the PMOS in the vdda well and row t the two PMOS in the well on
# top. Drain and source may take either side, since LVS swaps them freely.
set devices {
    xinvbn     n 0.5 0.13  0 vssa smp    smpb
    xinvtn     n 0.5 0.13  1 vssa smpb   phi
    xdel1n     n 0.3 0.13  2 vssa phi    delay1
    xdel2n     n 0.3 0.13  3 vssa delay1 delay2
    xdel3n     n 0.5 0.13  4 vssa delay2 late
    xoff       n 0.3 0.13  5 vssa smpb   clamp
    xclamp     n 2   0.4   6 clamp vdda  vg
    xchgbot1   n 0.5 0.13  7 vssa smpb   bottom
    xchgbot2   n 2   0.13  8 vssa late   bottom
    xgatestart n 0.3 0.13  9 bottom phi  gate
    xgatehold  n 0.3 0.13 10 bottom vg   gate
    xinput     n 1   0.13 11 bottom vg   vin
    xinvbp     p 1   0.13  0 vdda smp    smpb
    xinvtp     p 1   0.13  1 vdda smpb   phi
    xdel1p     p 0.6 0.13  2 vdda phi    delay1
    xdel2p     p 0.3 0.13  3 vdda delay1 delay2
    xdel3p     p 1   0.13  4 vdda delay2 late
    xlift      p 0.3 0.13  5 vdda smpb   clamp
    xgateoff   p 0.3 0.13  6 vdda phi    gate
    xpass      t 1   0.13  9 vg   gate   top
    xchgtop    t 1   0.13 10 top  vg     vdda
}

# NMOS slots and PMOS slots are offset by half a pitch, so that gate lines from both rows never
# meet in the channel between them. Three empty PMOS slots keep the two wells 1.8 um apart.
set pitch 1.4
set x0 2.6
proc slot_x {row slot} {
    set x [expr {$::x0 + $::pitch * $slot}]
    if {$row ne "n"} { set x [expr {$x + $::pitch / 2}] }
    return $x
}

# Generate each device size once and read its terminals and extent in its own coordinates
foreach {name row w l slot left gate right} $devices {
    set kind [expr {$row eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set contact [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set key $kind,$w,$l
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 {*}$contact \
            viasrc 0 viadrn 0 viagate 0 guard 0 doports 1]
    }
    set cell($name) $made($key)
}
foreach {name row w l slot left gate right} $devices {
    load $cell($name)
    select top cell
    set extent($name) [box values]
    foreach label {D S G} {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        set at($name,$label) [list $x1 $y1]
    }
}
load bootstrap

# Terminals by channel
# Channel s takes the NMOS sources and drains, g the gates of both rows and d the PMOS sources
# and drains. Supply terminals run straight to their rails instead.
set terminals {}
foreach {name row w l slot left gate right} $devices {
    set x [slot_x $row $slot]
    lassign $at($name,D) dx
    lassign $at($name,S) sx
    set sd [expr {$row eq "n" ? "s" : "d"}]
    lappend terminals [list $name D $sd $left [expr {$x + $dx}]]
    lappend terminals [list $name S $sd $right [expr {$x + $sx}]]
    lappend terminals [list $name G g $gate $x]
}
set x_tap [expr {[slot_x t 10] + 1.0}]
lappend terminals [list tap T d top $x_tap]

# Nets that join several channels rise on Metal3 between them
set risers {smpb phi delay1 delay2 late clamp gate vg vdda}
set riser_pitch 0.6
set taken {}
foreach net $risers {
    set xs {}
    foreach terminal $terminals {
        lassign $terminal name label channel other x
        if {$other eq $net && ($net ni {vssa vdda} || $channel eq "g")} { lappend xs $x }
    }
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best ""
    for {set k 0} {$k < 80} {incr k} {
        set x [expr {$x0 - 0.3 + $riser_pitch * $k}]
        set free 1
        foreach other $taken { if {abs($other - $x) < $riser_pitch - 0.01} { set free 0 } }
        if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} { set best $x }
    }
    set riser_x($net) $best
    lappend taken $best
}

# Channel tracks
# Each net of a channel gets one Metal2 track over the span of its terminals and riser. Tracks
# share a level where their spans leave 0.6 um between them.
set supplies {vssa vdda}
set x_right [expr {[slot_x t 10] + 2.0}]
set x_left [expr {$x0 - 1.2}]
foreach channel {s g d} {
    array unset span
    foreach terminal $terminals {
        lassign $terminal name label ch net x
        if {$ch ne $channel} continue
        if {$net in $supplies && $ch ne "g"} continue
        lappend span($net) $x
    }
    foreach net [array names span] {
        if {[info exists riser_x($net)]} { lappend span($net) $riser_x($net) }
    }
    # the boost capacitor's plates and the delay capacitor's top plate leave from tracks
    if {$channel eq "s"} { lappend span(bottom) $x_right }
    if {$channel eq "d"} {
        lappend span(top) $x_right
        lappend span(delay2) $x_left
    }
    set order {}
    foreach net [array names span] {
        set lo [tcl::mathfunc::min {*}$span($net)]
        set hi [tcl::mathfunc::max {*}$span($net)]
        if {$hi - $lo < 0.3} { set hi [expr {$lo + 0.3}] }
        lappend order [list $net $lo $hi]
    }
    set levels {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net lo hi
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level] + 0.6 > $lo} { incr level }
        if {$level == [llength $levels]} { lappend levels $hi } else { lset levels $level $hi }
        set track($channel,$net) [list $level $lo $hi]
    }
    set count($channel) [llength $levels]
}

# Heights
proc extent_of {row edge} {
    set values {}
    foreach {name r w l slot left gate right} $::devices {
        if {($row eq "n") == ($r eq "n")} { lappend values [lindex $::extent($name) $edge] }
    }
    return $values
}
set track_pitch 0.6
set y_vssa 0.4
set base(s) 1.3
set top_s [expr {$base(s) + $track_pitch * ($count(s) - 1) + 0.15}]
set y_n [expr {$top_s + 0.4 - [tcl::mathfunc::min {*}[extent_of n 1]]}]
set base(g) [expr {$y_n + [tcl::mathfunc::max {*}[extent_of n 3]] + 0.4}]
set top_g [expr {$base(g) + $track_pitch * ($count(g) - 1) + 0.15}]
set y_p [expr {$top_g + 0.4 - [tcl::mathfunc::min {*}[extent_of p 1]]}]
set base(d) [expr {$y_p + [tcl::mathfunc::max {*}[extent_of p 3]] + 0.4}]
set top_d [expr {$base(d) + $track_pitch * ($count(d) - 1) + 0.15}]
set y_vdda [expr {$top_d + 0.75}]
proc track_y {channel net} {
    expr {$::base($channel) + $::track_pitch * [lindex $::track($channel,$net) 0]}
}

# Place the devices
foreach {name row w l slot left gate right} $devices {
    set y [expr {$row eq "n" ? $y_n : $y_p}]
    box values 0 0 0 0
    getcell $cell($name) child 0 0 parent [format %.3fum [slot_x $row $slot]] [format %.3fum $y]
}

# Terminal lines on Metal1, down from NMOS sources and drains, up from PMOS ones, and from
# every gate into the middle channel
foreach terminal $terminals {
    lassign $terminal name label channel net x
    if {$name eq "tap"} {
        set y0 [expr {$y_p - 0.5}]
    } else {
        set row [lindex $devices [expr {[lsearch -exact $devices $name] + 1}]]
        lassign $at($name,$label) dx dy
        set y0 [expr {($row eq "n" ? $y_n : $y_p) + $dy}]
    }
    if {$net eq "vssa" && $channel ne "g"} {
        set y1 $y_vssa
    } elseif {$net eq "vdda" && $channel ne "g"} {
        set y1 $y_vdda
    } else {
        set y1 [track_y $channel $net]
        cut via1 $x $y1
    }
    set lo [expr {min($y0, $y1) - ($y1 < $y0 ? 0.15 : 0)}]
    set hi [expr {max($y0, $y1) + ($y1 > $y0 ? 0.15 : 0)}]
    r metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
}

# Tracks
foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $track($key) level lo hi
    set y [track_y $channel $net]
    r metal2 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
}

# Risers, with a via on every track of their net; vdda goes on up to its rail
foreach net $risers {
    set x $riser_x($net)
    set ys {}
    foreach channel {s g d} {
        if {[info exists track($channel,$net)]} { lappend ys [track_y $channel $net] }
    }
    if {$net eq "vdda"} {
        lappend ys $y_vdda
        r metal2 [expr {$x - 0.2}] [expr {$y_vdda - 0.2}] [expr {$x + 0.2}] [expr {$y_vdda + 0.2}]
        cut via1 $x $y_vdda
    }
    foreach y $ys { cut via2 $x $y }
    r metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Rails and taps
set x_ground [expr {$x_left - 0.9}]
set x_rail [expr {$x_ground - 0.3}]
r metal1 $x_rail [expr {$y_vssa - 0.3}] $x_right [expr {$y_vssa + 0.3}]
r psd $x_rail [expr {$y_vssa - 0.2}] $x_right [expr {$y_vssa + 0.2}]
r psc [expr {$x_rail + 0.1}] [expr {$y_vssa - 0.13}] [expr {$x_right - 0.1}] [expr {$y_vssa + 0.13}]
r metal1 $x_left [expr {$y_vdda - 0.3}] $x_right [expr {$y_vdda + 0.3}]

# vdda well over the p row and the upper channel, its tap under the rail
set p_left [expr {[slot_x p 0] - 0.9}]
set p_right [expr {[slot_x p 6] + 0.9}]
set well_bottom [expr {$y_p + [tcl::mathfunc::min {*}[extent_of p 1]]}]
r nwell $p_left $well_bottom $p_right [expr {$y_vdda + 0.6}]
r nsd [expr {$p_left + 0.4}] [expr {$y_vdda - 0.2}] [expr {$p_right - 0.4}] [expr {$y_vdda + 0.2}]
r nsc [expr {$p_left + 0.5}] [expr {$y_vdda - 0.13}] [expr {$p_right - 0.5}] [expr {$y_vdda + 0.13}]

# Well of xpass and xchgtop on top, with its own tap
set t_left [expr {[slot_x t 9] - 0.9}]
r nwell $t_left $well_bottom [expr {$x_tap + 0.6}] [expr {$top_d + 0.2}]
r nsd [expr {$x_tap - 0.15}] [expr {$y_p - 0.5}] [expr {$x_tap + 0.15}] [expr {$y_p + 0.5}]
r nsc [expr {$x_tap - 0.08}] [expr {$y_p - 0.43}] [expr {$x_tap + 0.08}] [expr {$y_p + 0.43}]

# Boost capacitor, top plate (TopMetal1) on top, bottom plate (Metal5) on bottom
set x_cap [expr {$x_right + 1.05}]
box [format %.3fum $x_cap] 0um [format %.3fum $x_cap] 0um
magic::gencell sg13g2::cap_cmim xboost w 17 l 17

proc plate_stack {x y x_plate} {
    cut via2 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
    r metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via4 $x $y
    r metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] $x_plate [expr {$y + 0.2}]
}
proc top_stack {x y x1 y1 x2 y2} {
    cut via2 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
    r metal4 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via4 $x $y
    r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r metal6 $x1 $y1 $x2 $y2
}

# Magic allows no via4 on a bottom plate, so each bottom plate leaves on a Metal5 tab.
plate_stack $x_right [track_y s bottom] [expr {$x_cap + 0.3}]
set y [track_y d top]
top_stack $x_right $y [expr {$x_right - 0.82}] [expr {$y - 0.82}] [expr {$x_cap + 1.5}] [expr {$y + 0.82}]

# Delay capacitor over the delay chain, top plate on delay2, bottom plate on vssa
# Its bottom plate reaches the ground rail on a Metal5 strip down the left edge.
set y [track_y d delay2]
set x_delay [expr {$x_ground - 0.5}]
set y_delay [expr {max($y + 0.9, 18.2 - 5.2)}]
box [grid $x_delay] [grid $y_delay] [grid $x_delay] [grid $y_delay]
magic::gencell sg13g2::cap_cmim xdelaycap w 4 l 4
top_stack $x_left $y [expr {$x_left - 0.82}] [expr {$y - 0.82}] \
    [expr {max($x_left + 0.82, $x_delay + 2.44)}] [expr {$y_delay + 2.44}]
r metal5 [expr {$x_ground - 0.2}] [expr {$y_vssa - 0.2}] [expr {$x_ground + 0.2}] [expr {$y_delay + 0.3}]
cut via4 $x_ground $y_vssa
r metal4 [expr {$x_ground - 0.2}] [expr {$y_vssa - 0.2}] [expr {$x_ground + 0.2}] [expr {$y_vssa + 0.2}]
cut via3 $x_ground $y_vssa
r metal3 [expr {$x_ground - 0.2}] [expr {$y_vssa - 0.2}] [expr {$x_ground + 0.2}] [expr {$y_vssa + 0.2}]
cut via2 $x_ground $y_vssa
r metal2 [expr {$x_ground - 0.2}] [expr {$y_vssa - 0.2}] [expr {$x_ground + 0.2}] [expr {$y_vssa + 0.2}]
cut via1 $x_ground $y_vssa

# Ports, in the schematic's order
proc port_on {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_on vdda metal1 $x_left [expr {$y_vdda - 0.3}] [expr {$x_left + 0.6}] [expr {$y_vdda + 0.3}]
port_on vssa metal1 $x_rail [expr {$y_vssa - 0.3}] [expr {$x_rail + 0.6}] [expr {$y_vssa + 0.3}]
foreach {name channel} {vin s smp g vg g} {
    lassign $track($channel,$name) level lo hi
    set y [track_y $channel $name]
    port_on $name metal2 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$lo + 0.15}] [expr {$y + 0.15}]
}

select top cell
puts "bootstrap size [box values]"
gds write bootstrap.gds
quit -noprompt
