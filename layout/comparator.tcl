# Comparator: preamplifier, StrongARM latch, NOR SR latch, clock buffers and bias
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> comparator.tcl

file delete -force comparator.mag
load comparator -silent
snap internal

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal2 and Metal4 run vertically, Metal3 and Metal5 horizontally
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set grow [expr {max(0.15, (0.5 - abs($x2 - $x1)) / 2.0)}]
    rect $layer [expr {min($x1, $x2) - $grow}] [expr {$y - $half}] [expr {max($x1, $x2) + $grow}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

# A cut off the 5 nm grid would shrink below the size that Magic fills with a via
proc cut {n x y} {
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One cut between metal n and n+1, each metal with its end cap along its own direction
proc pad {metal x y} {
    lassign [dict get {m1 {0.15 0.15} m2 {0.1 0.15} m3 {0.15 0.1} m4 {0.1 0.15} m5 {0.15 0.1}} $metal] dx dy
    rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via {n x y} {
    pad m$n $x $y
    pad m[expr {$n + 1}] $x $y
    cut $n $x $y
}

# Stacked cuts; the metals in between get 0.4 um squares for their minimum area
proc stack {x y from to} {
    pad m$from $x $y
    pad m$to $x $y
    for {set n $from} {$n < $to} {incr n} {
        cut $n $x $y
        if {$n > $from} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Kit device cells, made once for each parameter set and placed with their centre at (x, y)
proc place {x y device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
        load comparator
    }
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [um $x] [um $y]
}

# MOS geometry: w a finger, l, fingers, centre
proc mos {name type w l nf x y args} {
    global dev
    set dev($name) [list $type $w $l $nf $x $y]
    place $x $y sg13_lv_${type}mos w $w l $l nf $nf viagate 0 {*}$args
}

proc column {name i} {
    lassign $::dev($name) type w l nf x y
    expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}
}

# Outer edge of the Metal1 of a device's guard ring
proc mos_ring {name side} {
    lassign $::dev($name) type w l nf x y
    expr {$x + $side * ($nf * ($l + 0.38) / 2.0 + 0.59)}
}

proc center {name} {
    lindex $::dev($name) 4
}

proc gate {name j} {
    lassign $::dev($name) type w l nf x y
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# ---------------------------------------------------------------------------------------------
# Preamplifier input pair: 26 fingers, a shorted dummy at each end and the pairs in the order
# ABBA ABBA ABBA (A is XMPIP on inp, B is XMPIN on inn). The ring is the pair's own well, on tail.

set y_pair 0.0
mos pair p 5 0.5 26 0 $y_pair guard 1 conn_gates 0
set inp_bus [expr {$y_pair + 3.8}]
set inn_bus [expr {$y_pair - 3.8}]
set inp_shield [expr {$y_pair + 4.3}]
set inn_shield [expr {$y_pair - 4.3}]
set pair_pre_n [expr {$y_pair + 1.35}]
set pair_pre_p [expr {$y_pair - 1.35}]
set left_edge -15.0
set pre_n_riser -14.5
set pre_p_riser 14.5
set vssa_spine -13.6
set vdda_spine 13.4

# Contact heads on every gate, both ends
for {set j 0} {$j < 26} {incr j} {
    set x [gate pair $j]
    foreach side {1 -1} {
        rect m1 [expr {$x - 0.215}] [expr {$y_pair + $side * 2.615}] [expr {$x + 0.215}] [expr {$y_pair + $side * 2.825}]
    }
}

# Dummies tied to the outer columns, which are tail, at both ends alike
foreach side {1 -1} {
    rect m1 [expr {[column pair 0] - 0.15}] [expr {$y_pair + $side * 2.40}] [gate pair 0] [expr {$y_pair + $side * 2.825}]
    rect m1 [gate pair 25] [expr {$y_pair + $side * 2.40}] [expr {[column pair 26] + 0.15}] [expr {$y_pair + $side * 2.825}]
}

# Outer columns to the ring
rect m1 [mos_ring pair -1] [expr {$y_pair - 0.2}] [expr {[column pair 0] + 0.15}] [expr {$y_pair + 0.2}]
rect m1 [expr {[column pair 26] - 0.15}] [expr {$y_pair - 0.2}] [mos_ring pair 1] [expr {$y_pair + 0.2}]

# Pairs: A gates go up to the inp bus and B gates down to the inn bus
set a_pairs {0 3 4 7 8 11}
for {set k 0} {$k < 12} {incr k} {
    set drain [column pair [expr {2 * $k + 2}]]
    set a [expr {$k in $a_pairs}]
    foreach j [list [expr {2 * $k + 1}] [expr {2 * $k + 2}]] {
        set x [gate pair $j]
        set side [expr {$a ? 1 : -1}]
        set bus [expr {$a ? $inp_bus : $inn_bus}]
        cut 1 $x [expr {$y_pair + $side * 2.72}]
        vwire m2 $x [expr {$y_pair + $side * 2.72}] $bus
        via 2 $x $bus
    }
    via 2 $drain [expr {$a ? $pair_pre_n : $pair_pre_p}]
}
foreach i {0 1 3 5 7 9 11 13 15 17 19 21 23 25 26} {
    via 2 [column pair $i] $y_pair
}

# Both inputs leave at the left edge on Metal3, with the same length. Each bus has the pair on one
# side and a vssa shield on the other, which keeps the latch's pre_n and pre_p rows off inp, and
# each crosses both the pre_n and the pre_p riser, so that neither input sees more of one side.
set bus_end 14.8
foreach y [list $inp_bus $inn_bus] {
    hwire m3 $y $left_edge $bus_end
}
foreach y [list $inp_shield $inn_shield] {
    hwire m3 $y $left_edge $bus_end 0.2
    via 3 $vssa_spine $y
}
hwire m3 $y_pair [column pair 0] [column pair 26] 0.9
set cap_drop 10.2
hwire m3 $pair_pre_n $pre_n_riser $cap_drop 0.5
hwire m3 $pair_pre_p [expr {-$cap_drop}] $pre_p_riser 0.5

# ---------------------------------------------------------------------------------------------
# Tail current source: one finger of XMPB (pbias diode, left) and twelve of XMPT in one diffusion

set y_tail -8.3
mos tail p 5 0.5 13 -0.44 $y_tail guard 1 conn_gates 1
set tail_track [expr {$y_tail + 1.2}]
set tail_vdda [expr {$y_tail - 1.2}]

# Diode: the first column to the gate bar
rect m1 [expr {[column tail 0] - 0.15}] [expr {$y_tail + 2.40}] [expr {[column tail 0] + 0.15}] [expr {$y_tail + 2.80}]

# Last column (vdda) to the ring
rect m1 [expr {[column tail 13] - 0.15}] [expr {$y_tail - 0.2}] [mos_ring tail 1] [expr {$y_tail + 0.2}]

for {set i 1} {$i <= 13} {incr i} {
    via 2 [column tail $i] [expr {$i % 2 ? $tail_vdda : $tail_track}]
}
hwire m3 $tail_track [column tail 2] [column tail 12] 0.5
hwire m3 $tail_vdda [column tail 1] $vdda_spine 0.5

# Tail from the pair down to the current source
foreach x {-2.2 2.2} {
    vwire m4 $x $y_pair $tail_track
    via 3 $x $y_pair
    via 3 $x $tail_track
}

# ---------------------------------------------------------------------------------------------
# Bias: XMNB (diode, left column) and XMNM (right column) share their source column

set x_bias -10.2
mos bias n 4 1 2 $x_bias $y_tail guard 1 conn_gates 1
rect m1 [expr {[column bias 0] - 0.15}] [expr {$y_tail + 1.90}] [expr {[column bias 0] + 0.15}] [expr {$y_tail + 2.30}]

# pbias to the tail's diode column
via 2 [column bias 2] $y_tail
via 2 [column tail 0] $y_tail
hwire m3 $y_tail [column bias 2] [column tail 0]

# vssa: source column and ring to the vssa spine
set bias_vssa [expr {$y_tail - 1.0}]
via 2 [column bias 1] $bias_vssa
stack [expr {[mos_ring bias -1] + 0.08}] $bias_vssa 1 3
hwire m3 $bias_vssa $vssa_spine [column bias 1]

# ---------------------------------------------------------------------------------------------
# Resistor stripes: rppd of width w and length l, nx stripes with a ring of substrate ties

proc stripes {name w l nx x y} {
    global res extblock
    set res($name) [list $w $l $nx $x $y]
    place $x $y rppd w $w l $l nx $nx bar 0 guard 1
    set pitch [expr {$w + 0.48}]
    set half [expr {($nx - 1) * $pitch / 2.0 + $w / 2.0 + 0.18}]
    lappend extblock [expr {$x - $half}] [expr {$y - $l / 2.0 - 0.65}] [expr {$x + $half}] [expr {$y + $l / 2.0 + 0.65}]
}

proc stripe {name s} {
    lassign $::res($name) w l nx x y
    expr {$x + ($s - ($nx - 1) / 2.0) * ($w + 0.48)}
}

proc head {name side} {
    lassign $::res($name) w l nx x y
    expr {$y + $side * ($l / 2.0 + 0.24)}
}

proc ring_x {name side} {
    lassign $::res($name) w l nx x y
    expr {$x + $side * (($nx - 1) * ($w + 0.48) / 2.0 + $w / 2.0 + 0.56)}
}

# M1 between the heads of stripes s and t at one end
proc join_heads {name s t side} {
    lassign $::res($name) w
    set y [head $name $side]
    rect m1 [expr {[stripe $name $s] - $w / 2.0 + 0.02}] [expr {$y - 0.145}] [expr {[stripe $name $t] + $w / 2.0 - 0.02}] [expr {$y + 0.145}]
}

# Loads: stripes D A B B A D, A in series on pre_n (XRLP), B on pre_p (XRLN), dummies on vssa
set y_loads -19.8
stripes loads 1 11.365 6 0 $y_loads
set top [head loads 1]
set bottom [head loads -1]
rect m1 [ring_x loads -1] [expr {$top - 0.145}] [expr {[stripe loads 0] + 0.48}] [expr {$top + 0.145}]
rect m1 [ring_x loads -1] [expr {$bottom - 0.145}] [expr {[stripe loads 0] + 0.48}] [expr {$bottom + 0.145}]
rect m1 [expr {[stripe loads 3] - 0.48}] [expr {$top - 0.145}] [ring_x loads 1] [expr {$top + 0.145}]
rect m1 [expr {[stripe loads 5] - 0.48}] [expr {$bottom - 0.145}] [ring_x loads 1] [expr {$bottom + 0.145}]
join_heads loads 2 3 -1
via 2 [stripe loads 1] $bottom
via 2 [stripe loads 4] $bottom
hwire m3 $bottom [stripe loads 1] [stripe loads 4]
via 2 [stripe loads 1] $top
via 2 [stripe loads 2] $top
hwire m3 $top $pre_n_riser [stripe loads 1]
hwire m3 $top [stripe loads 2] $pre_p_riser

# Bias resistor: eight stripes in series from vrefp (first) to nbias (last)
set x_rbias -10.2
stripes rbias 0.5 12.85 8 $x_rbias $y_loads
foreach {s side} {0 -1 1 1 2 -1 3 1 4 -1 5 1 6 -1} {
    join_heads rbias $s [expr {$s + 1}] $side
}

# The kit's Metal2 on a narrow head is under the minimum area
for {set s 0} {$s < 8} {incr s} {
    foreach side {1 -1} {
        set x [stripe rbias $s]
        set y [head rbias $side]
        rect m2 [expr {$x - 0.23}] [expr {$y - 0.185}] [expr {$x + 0.23}] [expr {$y + 0.185}]
    }
}
set rbias_top [head rbias 1]
via 2 [stripe rbias 0] $rbias_top
hwire m3 $rbias_top $left_edge [stripe rbias 0]
set nbias_track -12.3
vwire m2 [stripe rbias 7] $rbias_top $nbias_track
via 2 [stripe rbias 7] $nbias_track
hwire m3 $nbias_track [column bias 0] [stripe rbias 7]
via 2 [column bias 0] $nbias_track
vwire m2 [column bias 0] $nbias_track $y_tail

# Rings on vssa: the two resistor rings joined, then to the vssa spine
rect m1 [ring_x rbias 1] [expr {$y_loads - 0.2}] [ring_x loads -1] [expr {$y_loads + 0.2}]
stack [ring_x rbias -1] $y_loads 1 3
hwire m3 $y_loads [ring_x rbias -1] $vssa_spine

# ---------------------------------------------------------------------------------------------
# Bandwidth capacitor XCBW: Metal5 plate on pre_n, TopMetal1 plate on pre_p

set x_cap 10.1
place $x_cap $y_tail cap_cmim w 5.8 l 5.8
stack $cap_drop $pair_pre_n 3 5
rect m5 [expr {$cap_drop - 0.3}] [expr {$y_tail + 3.0}] [expr {$cap_drop + 0.3}] [expr {$pair_pre_n + 0.15}]
rect m6 12.5 [expr {$y_tail - 0.82}] [expr {$pre_p_riser + 0.63}] [expr {$y_tail + 0.82}]
rect m5 [expr {$pre_p_riser - 0.31}] [expr {$y_tail - 0.31}] [expr {$pre_p_riser + 0.31}] [expr {$y_tail + 0.31}]
rect via5 [expr {$pre_p_riser - 0.31}] [expr {$y_tail - 0.31}] [expr {$pre_p_riser + 0.31}] [expr {$y_tail + 0.31}]
via 4 $pre_p_riser $y_tail

# ---------------------------------------------------------------------------------------------
# Latch rows: PMOS (gate contacts below, into the lower gate channel), NMOS (gate contacts above,
# into the upper gate channel). Sources and drains meet in the channel between the rows.
# latch_p and latch_n are mirror images about x = 0, and the two rows that cross them over lie
# between vssa shields. A femtofarad more on one of them moves the offset by about 1.5 mV, and
# 0.01 fF more from clk_latch by about 0.04 mV, so the clock inverters sit 4 um out to the right.

set y_p 9.2
set y_n 14.15
set ntap 10.9
set ptap 12.95
array set row {
    pre 4.76 shield_a 5.22 link_n 5.68 link_p 6.19 shield_b 6.65 pads_p 7.11
    m1 11.4 m2 11.95 m3 12.5
    pads_n 15.65 qb 16.2 q 16.75 clk 17.3
}
set top_edge 17.8

# Gate contacts: a via off the used contact head, and Metal1 on the unused head of single fingers.
# The via sits 0.35 um out from the head so that its Metal2 clears the source and drain strips.
proc gate_via {name} {
    lassign $::dev($name) type w l nf x y
    set out [expr {$type eq "p" ? -1 : 1}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $out * ($w / 2.0 + 0.14)}] [expr {$x + 0.15}] [expr {$y + $out * ($w / 2.0 + 0.72)}]
    if {$nf == 1} {
        rect m1 [expr {$x - 0.25}] [expr {$y - $out * ($w / 2.0 + 0.14)}] [expr {$x + 0.25}] [expr {$y - $out * ($w / 2.0 + 0.32)}]
    }
    set via_y [expr {$y + $out * ($w / 2.0 + 0.57)}]
    via 1 $x $via_y
    return [list $x $via_y]
}

# Gate to a channel row, with a Metal2 stub
proc gate_to {name track} {
    lassign [gate_via $name] x y
    set ty $::row($track)
    vwire m2 $x $y $ty 0.24
    via 2 $x $ty
}

# Source or drain column to a channel row, or to the tap strip of its row
proc column_to {name i track} {
    lassign $::dev($name) type w l nf x y
    set cx [column $name $i]
    set ty [expr {$track eq "tap" ? ($type eq "p" ? $::ntap : $::ptap) : $::row($track)}]
    vwire m2 $cx $y $ty
    via [expr {$track eq "tap" ? 1 : 2}] $cx $ty
}

# Columns of a PMOS and the NMOS above it on one net, joined straight across the channel
proc column_pair {p i n k track} {
    set xp [column $p $i]
    set xn [column $n $k]
    rect m2 [expr {min($xp, $xn) - 0.1}] $::y_p [expr {max($xp, $xn) + 0.1}] $::y_n
    via 2 [expr {($xp + $xn) / 2.0}] $::row($track)
    expr {($xp + $xn) / 2.0}
}

# Devices: the row of the gate, then where each column goes (a channel row, the tap strip, or a
# dash for a column joined to the device across the channel). reset_p holds XMLRP and XMLRXP,
# reset_n XMLRN and XMLRXN.
foreach {name type w l nf x gate columns} {
    XMBP    p 2   0.13 1 -6.405 pads_p {- tap}
    XMSBP2  p 1   0.13 1 -5.185 pads_p {m2 m1}
    XMSBP1  p 1   0.13 1 -4.165 pads_p {m1 tap}
    XMLCPP  p 2   0.13 1 -2.945 pads_p {- m2}
    XMLIP   p 2   0.2  2 -1.6   pre    {m1 m2 m1}
    XMLT    p 2   0.13 2  0     pads_p {tap m1 tap}
    XMLIN   p 2   0.2  2  1.6   pre    {m1 m2 m1}
    XMLCPN  p 2   0.13 1  2.945 pads_p {m2 -}
    XMSQP1  p 1   0.13 1  4.165 pads_p {tap m1}
    XMSQP2  p 1   0.13 1  5.185 pads_p {m1 m2}
    XMCK2P  p 2   0.13 1 10.405 pads_p {- tap}
    XMCK1P  p 1   0.13 1 11.425 pads_p {tap -}
    XMBN    n 1   0.13 1 -6.34  qb     {- tap}
    XMSBN2  n 0.5 0.13 1 -5.12  q      {tap m2}
    XMSBN1  n 0.5 0.13 1 -4.1   pads_n {m2 tap}
    XMLCNP  n 1   0.13 1 -2.875 pads_n {- tap}
    reset_p n 0.5 0.13 2 -1.6   clk    {m3 tap m2}
    reset_n n 0.5 0.13 2  1.6   clk    {m2 tap m3}
    XMLCNN  n 1   0.13 1  2.875 pads_n {tap -}
    XMSQN1  n 0.5 0.13 1  4.1   pads_n {tap m2}
    XMSQN2  n 0.5 0.13 1  5.12  qb     {m2 tap}
    XMCK2N  n 1   0.13 1 10.34  pads_n {- tap}
    XMCK1N  n 0.5 0.13 1 11.36  pads_n {tap -}
} {
    mos $name $type $w $l $nf $x [expr {$type eq "p" ? $y_p : $y_n}] conn_gates [expr {$nf > 1}]
    gate_to $name $gate
    set i 0
    foreach track $columns {
        if {$track ne "-"} {
            column_to $name $i $track
        }
        incr i
    }
}
set x_dec [column_pair XMBP 0 XMBN 0 m3]
column_pair XMLCPP 0 XMLCNP 0 m3
column_pair XMLCPN 1 XMLCNN 1 m3
set x_clk_latch [column_pair XMCK2P 0 XMCK2N 0 m3]
set x_clk_bar [column_pair XMCK1P 1 XMCK1N 1 m2]

# Risers on Metal4 between the channels, by x
set riser(dec) -6.9
set riser(buffer_qb) -6.37
set riser(left_q) -5.15
set riser(left_qb) -4.6
set riser(left_latch_p) -4.13
set riser(left_latch_n) -2.91
set riser(center_clk_latch) 0
set riser(right_latch_p) 2.91
set riser(right_latch_n) 4.13
set riser(right_q) 4.6
set riser(right_qb) 5.15
set riser(clk_bar) 10.37
set riser(clk_latch) 10.88
set riser(clk) 11.39

# Channel rows: row and extent
foreach {track x1 x2} [list \
    m1 [column XMLIP 0] [column XMLIN 2] \
    m1 [column XMSBP2 1] [column XMSBP1 0] \
    m1 [column XMSQP1 1] [column XMSQP2 0] \
    m2 [column XMLCPP 1] [column reset_p 2] \
    m2 [column reset_n 0] [column XMLCPN 0] \
    m2 [column XMSBP2 0] [column XMSBN1 0] \
    m2 [column XMSQN1 1] [column XMSQP2 1] \
    m2 $riser(clk_bar) $x_clk_bar \
    m3 $riser(left_latch_p) [column reset_p 0] \
    m3 [column reset_n 2] $riser(right_latch_n) \
    m3 $x_clk_latch $riser(clk_latch) \
    m3 $riser(dec) $x_dec \
    pads_p [center XMBP] $riser(buffer_qb) \
    pads_p [center XMSBP2] $riser(left_q) \
    pads_p [center XMSBP1] $riser(left_latch_p) \
    pads_p [center XMLCPP] $riser(left_latch_n) \
    pads_p [center XMLT] $riser(center_clk_latch) \
    pads_p $riser(right_latch_p) [center XMLCPN] \
    pads_p $riser(right_latch_n) [center XMSQP1] \
    pads_p $riser(right_qb) [center XMSQP2] \
    pads_p $riser(clk_bar) [center XMCK2P] \
    pads_p $riser(clk) [center XMCK1P] \
    link_p $riser(left_latch_p) $riser(right_latch_p) \
    link_n $riser(left_latch_n) $riser(right_latch_n) \
    pre $pre_n_riser [center XMLIP] \
    pre [center XMLIN] $pre_p_riser \
    pads_n $riser(left_latch_p) [center XMSBN1] \
    pads_n $riser(left_latch_n) [center XMLCNP] \
    pads_n [center XMLCNN] $riser(right_latch_p) \
    pads_n [center XMSQN1] $riser(right_latch_n) \
    pads_n [center XMCK2N] $riser(clk_bar) \
    pads_n [center XMCK1N] $riser(clk) \
    qb $riser(buffer_qb) $riser(right_qb) \
    q $riser(left_q) $riser(right_q) \
    clk [center reset_p] $riser(clk_latch) \
] {
    hwire m3 $row($track) $x1 $x2
}

# Shields on both sides of the crossing rows, tied to the inp shield below
foreach track {shield_a shield_b} {
    hwire m3 $row($track) -4.7 4.7 0.2
}
foreach x {-4.7 4.7} {
    foreach y [list $inp_shield $row(shield_a) $row(shield_b)] {
        via 3 $x $y
    }
    vwire m4 $x $inp_shield $row(shield_b)
}

foreach {name tracks} {
    buffer_qb {pads_p qb}
    left_q {pads_p q}
    left_qb {m2 qb}
    left_latch_p {link_p pads_p m3 pads_n}
    left_latch_n {link_n pads_p pads_n}
    center_clk_latch {pads_p clk}
    right_latch_p {link_p pads_p pads_n}
    right_latch_n {link_n pads_p m3 pads_n}
    right_q {m2 q}
    right_qb {pads_p qb}
    clk_bar {pads_p m2 pads_n}
    clk_latch {m3 clk}
} {
    set ys {}
    foreach track $tracks {
        via 3 $riser($name) $row($track)
        lappend ys $row($track)
    }
    # The four latch risers start from the same row, so that latch_p and latch_n carry equal Metal4
    if {[string match *latch_? $name]} {
        lappend ys $row(link_n) $row(link_p)
    }
    vwire m4 $riser($name) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# dec and clk leave at the top edge
via 3 $riser(dec) $row(m3)
vwire m4 $riser(dec) $row(m3) $top_edge
via 3 $riser(clk) $row(pads_p)
via 3 $riser(clk) $row(pads_n)
vwire m4 $riser(clk) $row(pads_p) $top_edge

# Well, tap strips and their supplies
set left -7.4
set right 12.4
rect nwell $left [expr {$y_p - 1.45}] $right [expr {$ntap + 0.5}]
rect nsd [expr {$left + 0.4}] [expr {$ntap - 0.2}] [expr {$right - 0.4}] [expr {$ntap + 0.2}]
rect nsc [expr {$left + 0.5}] [expr {$ntap - 0.08}] [expr {$right - 0.5}] [expr {$ntap + 0.08}]
rect m1 [expr {$left + 0.4}] [expr {$ntap - 0.15}] $vdda_spine [expr {$ntap + 0.15}]
rect psd [expr {$left + 0.1}] [expr {$ptap - 0.2}] [expr {$right - 0.1}] [expr {$ptap + 0.2}]
rect psc [expr {$left + 0.2}] [expr {$ptap - 0.08}] [expr {$right - 0.2}] [expr {$ptap + 0.08}]
rect m1 $vssa_spine [expr {$ptap - 0.15}] [expr {$right - 0.1}] [expr {$ptap + 0.15}]

# ---------------------------------------------------------------------------------------------
# Supplies: vdda spine on the right, vssa spine on the left

stack $vdda_spine $ntap 1 4
via 3 $vdda_spine $tail_vdda
vwire m4 $vdda_spine $tail_vdda $top_edge 0.6
stack $vssa_spine $ptap 1 4
foreach y [list $bias_vssa $y_loads] {
    via 3 $vssa_spine $y
}
vwire m4 $vssa_spine $y_loads $top_edge 0.6

# pre_n and pre_p risers at the sides
foreach y [list $row(pre) $pair_pre_n $top] {
    via 3 $pre_n_riser $y
}
vwire m4 $pre_n_riser $top $row(pre) 0.3
foreach y [list $row(pre) $pair_pre_p $top] {
    via 3 $pre_p_riser $y
}
vwire m4 $pre_p_riser $top $row(pre) 0.3

# ---------------------------------------------------------------------------------------------
# Ports in the schematic's order, on Metal4 at the top edge and on Metal3 at the left edge
foreach {name layer place width} [list \
    vdda m4 $vdda_spine 0.6 \
    vssa m4 $vssa_spine 0.6 \
    vrefp m3 $rbias_top 0.3 \
    inp m3 $inp_bus 0.3 \
    inn m3 $inn_bus 0.3 \
    clk m4 $riser(clk) 0.2 \
    dec m4 $riser(dec) 0.2 \
] {
    set half [expr {$width / 2.0}]
    if {$layer eq "m4"} {
        lassign [list [expr {$place - $half}] [expr {$top_edge - 0.4}] [expr {$place + $half}] [expr {$top_edge + 0.15}]] x1 y1 x2 y2
    } else {
        lassign [list $left_edge [expr {$place - $half}] [expr {$left_edge + 0.4}] [expr {$place + $half}]] x1 y1 x2 y2
    }
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Magic writes rppd without the EXTBlock layer that the kit's rules need over every resistor
units microns
property MASKHINTS_EXTBLOCK $extblock
select top cell
gds write comparator.gds
quit -noprompt
