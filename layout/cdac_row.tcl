# Switch row of one cdac side: plate slices, enable logic and top-plate reset
# Run from the output folder: magic -dnull -noconsole -rcfile <kit magicrc> cdac_row.tcl

# Start from an empty cell, not from a copy left by an earlier run
file delete -force cdac_row.mag
load cdac_row -silent
snap internal

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Via stacks
# Every landing pad is 0.4 um square, which covers the via enclosures and the 0.144 um2
# minimum area of the thin metals.
proc via {n x y} {
    set lo [expr {$n == 1 ? "metal1" : "metal$n"}]
    r $lo [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Poly contact with a landing for via1
proc pcon {x y} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Diffusion strip with n+1 contact columns and n gates, 0.51 um pitch
# Column i is centred at x + 0.15 + 0.51 i. Gates run 0.18 um past the diffusion.
proc strip {type x y w n} {
    set contact [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
    r $type $x $y [expr {$x + 0.30 + 0.51 * $n}] [expr {$y + $w}]
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x + 0.15 + 0.51 * $i}]
        set ext [expr {max(0.0, (0.47 - $w) / 2)}]
        r metal1 [expr {$cx - 0.105}] [expr {$y + 0.02 - $ext}] [expr {$cx + 0.105}] [expr {$y + $w - 0.02 + $ext}]
        r $contact [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$y + $w - 0.07}]
    }
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$x + 0.34 + 0.51 * $i}]
        r poly $gx [expr {$y - 0.18}] [expr {$gx + 0.13}] [expr {$y + $w + 0.18}]
    }
}

proc col {x i} { expr {$x + 0.15 + 0.51 * $i} }
proc gate {x i} { expr {$x + 0.34 + 0.51 * $i} }

# Rails on metal4, bottom and top edge of each
array set rail {
    vssa {0.2 0.9}  vdda {3.3 4.1}  enb {4.35 4.75}  vrefp {5.0 6.0}  vssa2 {6.3 6.7}
    vdda2 {9.8 10.2}  en {10.45 10.85}  vrefn {11.1 12.0}  vg {12.25 12.65}  vin {12.9 14.05}
    vssa3 {14.3 14.9}
}
proc mid {name} { lassign $::rail($name) lo hi; expr {($lo + $hi) / 2} }

# Contact at (x, y) taken up to metal3 and along metal3 to a rail
proc torail {x y name} {
    set ry [mid $name]
    stack $x $y 1 3
    r metal3 [expr {$x - 0.1}] [expr {min($y, $ry)}] [expr {$x + 0.1}] [expr {max($y, $ry)}]
    stack $x $ry 3 4
}

# Band heights
set y_dp 6.0
set y_dn 9.9
set y_sw 12.0
set y_top 15.1

# One plate slice: input inverter, plate driver, sampling switch
# k is the number of finger pairs in the driver. A held slice has no switch and its
# enables tie to the supplies.
proc slice {x0 bit plate k wpf wnf nsw wsf held} {
    global y_dp y_dn y_sw y_top
    set xd [expr {$x0 + 0.76}]
    set n [expr {2 * $k}]
    set xr [expr {$xd + 0.30 + 0.51 * $n}]
    set xbn [expr {$xr + ($y_dp + $wpf > 8.5 ? 0.5 : 0.34)}]
    set xpl [col $xd 2]

    # driver strips, P below N with the bn gates running through
    strip pdiff $xd $y_dp $wpf $n
    strip ndiff $xd $y_dn $wnf $n
    set enb_bar [expr {$y_dp - 0.505}]
    set en_bar 11.27
    for {set i 0} {$i < $n} {incr i} {
        set gx [gate $xd $i]
        if {$i % 4 == 0 || $i % 4 == 3} {
            r poly $gx $enb_bar [expr {$gx + 0.13}] $y_dp
            r poly $gx [expr {$y_dn + $wnf}] [expr {$gx + 0.13}] [expr {$en_bar + 0.13}]
            set elast $gx
        } else {
            r poly $gx $y_dp [expr {$gx + 0.13}] $y_dn
        }
    }

    # enables
    r poly [expr {$x0 + 0.3}] $enb_bar [expr {$elast + 0.13}] [expr {$enb_bar + 0.13}]
    r poly [expr {$x0 + 0.3}] $en_bar [expr {$elast + 0.13}] [expr {$en_bar + 0.13}]
    pcon [expr {$x0 + 0.3}] [expr {$enb_bar + 0.065}]
    pcon [expr {$x0 + 0.3}] [expr {$en_bar + 0.065}]
    if {$held} {
        torail [expr {$x0 + 0.3}] [expr {$enb_bar + 0.065}] vssa2
        torail [expr {$x0 + 0.3}] [expr {$en_bar + 0.065}] vdda2
    } else {
        torail [expr {$x0 + 0.3}] [expr {$enb_bar + 0.065}] enb
        torail [expr {$x0 + 0.3}] [expr {$en_bar + 0.065}] en
    }

    # references on columns 0, 4, 8
    set vlast [col $xd [expr {4 * ($n / 4)}]]
    r metal1 [expr {[col $xd 0] - 0.105}] 5.25 [expr {$vlast + 0.105}] 5.55
    r metal1 [expr {[col $xd 0] - 0.105}] 11.2 [expr {$vlast + 0.105}] 11.5
    for {set i 0} {$i <= $n} {incr i 4} {
        set cx [col $xd $i]
        r metal1 [expr {$cx - 0.105}] 5.25 [expr {$cx + 0.105}] [expr {$y_dp + 0.1}]
        r metal1 [expr {$cx - 0.105}] [expr {$y_dn + $wnf - 0.1}] [expr {$cx + 0.105}] 11.5
    }
    stack [col $xd 0] 5.4 1 4
    stack [col $xd 0] 11.35 1 4

    # middle nodes strapped on metal2 when there are several
    if {$k > 1} {
        foreach {y w} [list $y_dp $wpf $y_dn $wnf] {
            set ym [expr {$y + $w / 2}]
            r metal2 [expr {[col $xd 1] - 0.1}] [expr {$ym - 0.15}] [expr {[col $xd [expr {$n - 1}]] + 0.1}] [expr {$ym + 0.15}]
            for {set i 1} {$i < $n} {incr i 2} {
                set cx [col $xd $i]
                r via1 [expr {$cx - 0.1}] [expr {$ym - 0.1}] [expr {$cx + 0.1}] [expr {$ym + 0.1}]
            }
        }
    }

    # plate columns 2, 6 joined in the gap and taken up on metal3
    set plast [col $xd [expr {4 * (($n - 2) / 4) + 2}]]
    for {set i 2} {$i <= $n} {incr i 4} {
        set cx [col $xd $i]
        r metal1 [expr {$cx - 0.105}] [expr {$y_dp + 0.1}] [expr {$cx + 0.105}] [expr {$y_dn + 0.1}]
        via 1 $cx 9.6
    }
    r metal2 [expr {$xpl - 0.2}] 9.45 [expr {$plast + 0.2}] 9.75
    via 2 $xpl 9.6
    r metal3 [expr {$xpl - 0.15}] 9.6 [expr {$xpl + 0.15}] $y_top
    pin $plate metal3 [expr {$xpl - 0.15}] [expr {$y_top - 0.3}] [expr {$xpl + 0.15}] $y_top

    # bn bar above the P strip, contact past its right end
    set ybn [expr {$y_dp + $wpf + 0.435}]
    r poly [gate $xd 1] [expr {$ybn - 0.065}] $xbn [expr {$ybn + 0.065}]
    pcon $xbn $ybn
    stack $xbn $ybn 1 3

    # input inverter, output column under the bn contact
    set xi [expr {$xbn - 0.66}]
    set xb [expr {$xbn - 1.11}]
    strip ndiff $xi 1.4 0.3 1
    strip pdiff $xi 2.55 0.6 1
    r poly [gate $xi 0] 1.7 [expr {[gate $xi 0] + 0.13}] 2.55
    r poly $xb 2.06 [gate $xi 0] 2.19
    pcon $xb 2.125
    r metal1 [expr {[col $xi 0] - 0.105}] 0.5 [expr {[col $xi 0] + 0.105}] 1.6
    r metal1 [expr {[col $xi 0] - 0.105}] 2.9 [expr {[col $xi 0] + 0.105}] 3.7
    r metal1 [expr {$xbn - 0.105}] 1.5 [expr {$xbn + 0.105}] 3.0
    stack $xbn 2.125 1 3
    r metal3 [expr {$xbn - 0.1}] 2.125 [expr {$xbn + 0.1}] $ybn
    stack $xb 2.125 1 3
    r metal3 [expr {$xb - 0.1}] 0 [expr {$xb + 0.1}] 2.125
    pin $bit metal3 [expr {$xb - 0.1}] 0 [expr {$xb + 0.1}] 0.3

    # supplies from the tap strips
    stack [expr {$x0 + 0.3}] 0.55 1 4
    stack [expr {$x0 + 0.3}] 3.7 1 4
    stack [expr {$x0 + 0.3}] 14.5 1 4

    # sampling switch, plate column on the plate line
    if {$nsw > 0} {
        set xs [expr {$xpl - 0.66}]
        strip ndiff $xs $y_sw $wsf $nsw
        for {set i 0} {$i < $nsw} {incr i} {
            set gx [gate $xs $i]
            r poly $gx [expr {$y_sw + $wsf}] [expr {$gx + 0.13}] 13.5
        }
        set xg [expr {$xs - 0.45}]
        r poly $xg 13.37 [expr {[gate $xs [expr {$nsw - 1}]] + 0.13}] 13.5
        pcon $xg 13.435
        torail $xg 13.435 vg
        r metal1 [expr {$xpl - 0.105}] 11.8 [expr {$xpl + 0.105}] [expr {$y_sw + 0.1}]
        stack $xpl 12.1 1 3

        # further plate columns of a wide switch join the first on metal2
        for {set i 3} {$i < $nsw} {incr i 2} {
            set cx [col $xs $i]
            r metal1 [expr {$cx - 0.105}] 11.8 [expr {$cx + 0.105}] [expr {$y_sw + 0.1}]
            via 1 $cx 12.1
            r metal2 [expr {$xpl - 0.2}] 11.9 [expr {$cx + 0.2}] 12.3
        }
        set xv [expr {$xpl + 0.75}]
        r metal1 [expr {[col $xs 0] - 0.105}] 13.7 [expr {max($xv + 0.15, [col $xs $nsw] + 0.105)}] 14.0
        for {set i 0} {$i <= $nsw} {incr i 2} {
            set cx [col $xs $i]
            r metal1 [expr {$cx - 0.105}] [expr {$y_sw + $wsf - 0.1}] [expr {$cx + 0.105}] 14.0
        }
        stack $xv 13.85 1 4
    }
    return [expr {max($xbn + 0.31, $xr + 0.39)}]
}

# Slices
# bit, plate, driver finger pairs, P and N finger widths, switch fingers and their width, held
set slices {
    b9 p9 8 3.0 1.0 4 1.0 0
    b8 p8 4 3.0 1.0 2 1.0 0
    b7 p7 2 3.0 1.0 1 1.0 0
    b6 p6 1 3.0 1.0 1 0.6 0
    b5 p5 1 1.6 0.6 1 0.45 0
    b4 p4 1 1.2 0.6 1 0.45 0
    b3 p3 1 0.6 0.3 1 0.3 0
    b2 p2 1 0.6 0.3 1 0.3 0
    b1 p1 1 0.6 0.3 1 0.3 0
    b0 p0 1 0.6 0.3 1 0.3 0
    bt pt 1 0.6 0.3 1 0.3 0
    bs ps 1 0.8 0.6 0 0 1
    qa pqa 1 0.6 0.3 0 0 1
    qb pqb 1 0.6 0.3 0 0 1
}
set x 1.4
foreach {bit plate k wp wn nsw ws held} $slices {
    set x [slice $x $bit $plate $k $wp $wn $nsw $ws $held]
}
set x_slices $x

# Enable logic and top-plate reset
# Devices sit on a 0.45 um grid of slots, P in the well below a metal2 channel and N
# above it with a channel of its own. Every terminal rises on metal3 to its net's track.
# A net in both channels gets a connector in a slot left free in both rows.
set xg [expr {$x_slices + 0.6}]
proc slot {s} { expr {$::xg + 0.45 * $s} }

set ptrack {smp 5.7 en 5.7 rst 5.7 rg 5.7  smpn 6.15 vgsense 6.15 rstn 6.15 pg 6.15
            ready 6.6 rston 6.6  vglow 7.05  bti 7.5}
set ntrack {smp 12.0 en 12.0 rst 12.0 bb 12.0  smpn 12.45 enb 12.45 rstn 12.45
            ready 12.9 vgsense 12.9 rston 12.9  vglow 13.35 rg 13.35  pg 13.8
            vcmt 14.25  top 14.7}

# x extent of each channel track
proc reach {channel net x} {
    global span
    set key $channel,$net
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Via pads 0.2 um wide, so that risers fit on every slot, and 0.75 um long for the minimum area
proc vvia {n x y} {
    r metal$n [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    r metal[expr {$n + 1}] [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    r via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc railvia {x y} {
    r metal3 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    r metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc riser {x y1 y2} {
    r metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# Terminal at (x, y) on metal1 up to metal3, then to a rail or to its track
proc term {channel x y net} {
    global ptrack ntrack
    if {$net in {mid rc}} return
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    vvia 2 $x $y
    set tracks [expr {$channel eq "p" ? $ptrack : $ntrack}]
    switch -- $channel,$net {
        p,vdda { riser $x $y [mid vdda]; railvia $x [mid vdda] }
        p,enb { riser $x $y [mid enb]; railvia $x [mid enb] }
        n,vssa { riser $x $y [mid vssa3]; railvia $x [mid vssa3] }
        n,vdda { riser $x $y [mid vdda2]; railvia $x [mid vdda2] }
        n,vg { riser $x $y [mid vg]; railvia $x [mid vg] }
        default {
            set ty [dict get $tracks $net]
            riser $x $y $ty
            r via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            reach $channel $net $x
        }
    }
}

# Strip of one row: column nets and gate nets, gate centred between columns
proc cstrip {row s w nets gates {l 0.13}} {
    set p [expr {0.77 + $l}]
    set x [expr {[slot $s] - 0.15}]
    set n [llength $gates]
    if {$row eq "p"} {
        set y 2.7; set type pdiff; set contact pdc; set ys 5.0; set yg 2.3
    } else {
        set y 9.9; set type ndiff; set contact ndc; set ys 9.55; set yg 11.3
    }
    r $type $x $y [expr {$x + 0.30 + $p * $n}] [expr {$y + $w}]
    set i 0
    foreach net $nets {
        set cx [expr {$x + 0.15 + $p * $i}]
        r $contact [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$y + $w - 0.07}]
        r metal1 [expr {$cx - 0.105}] [expr {min($y + 0.02, $ys - 0.25)}] [expr {$cx + 0.105}] [expr {max($y + $w - 0.02, $ys + 0.25)}]
        term $row $cx $ys $net
        incr i
    }
    set i 0
    foreach net $gates {
        set gx [expr {$x + 0.15 + $p * ($i + 0.5)}]
        r poly [expr {$gx - $l / 2}] [expr {min($y - 0.18, $yg)}] [expr {$gx + $l / 2}] [expr {max($y + $w + 0.18, $yg)}]
        pcon $gx $yg
        term $row $gx $yg $net
        incr i
    }
}

# Well tap column in the P row
proc wtap {s net} {
    set x [slot $s]
    r nsd [expr {$x - 0.15}] 2.7 [expr {$x + 0.15}] 3.7
    r nsc [expr {$x - 0.08}] 2.77 [expr {$x + 0.08}] 3.63
    r metal1 [expr {$x - 0.105}] 2.72 [expr {$x + 0.105}] 5.25
    term p $x 5.0 $net
}

# Connector between the channels, optionally from a pin at the bottom edge
proc connect {s net {bottom 0}} {
    global ptrack ntrack
    set x [slot $s]
    set ys {}
    if {[dict exists $ptrack $net]} { lappend ys [dict get $ptrack $net]; reach p $net $x }
    if {[dict exists $ntrack $net]} { lappend ys [dict get $ntrack $net]; reach n $net $x }
    if {$bottom} { lappend ys 0.15 }
    riser $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    if {$bottom} { pin $net metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3 }
    foreach y $ys {
        if {$y > 1} { r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
    return $x
}

# input inverter for smp
cstrip p 0 0.6 {vdda smpn} {smp}
cstrip n 0 0.3 {vssa smpn} {smp}
connect 3 smp 1
connect 4 smpn

# ready NAND
cstrip p 5 0.6 {vdda ready vdda} {smpn vglow}
cstrip n 5 0.6 {ready mid vssa} {smpn vglow}
connect 10 ready
connect 11 vglow

# en and enb drivers
cstrip p 12 2.0 {vdda en} {ready}
cstrip n 12 1.0 {vssa en} {ready}
set x [connect 15 en]
r via3 [expr {$x - 0.1}] [expr {[mid en] - 0.1}] [expr {$x + 0.1}] [expr {[mid en] + 0.1}]
cstrip p 16 2.0 {vdda enb vdda} {en en}
cstrip n 16 1.0 {vssa enb vssa} {en en}
set x [connect 21 enb]
riser $x [mid enb] 12.45
railvia $x [mid enb]

# vg sense: clamp, weak PMOS load, NMOS pull-down
cstrip p 22 0.3 {vdda vglow} {vgsense} 1.0
cstrip n 22 0.3 {vg vgsense} {vdda}
cstrip n 26 1.0 {vssa vglow vssa} {vgsense vgsense}
connect 31 vgsense

# rst inverters
cstrip p 33 0.6 {vdda rstn} {rst}
cstrip n 33 0.3 {vssa rstn} {rst}
connect 32 rst 1
cstrip p 37 0.6 {vdda rston} {rstn}
cstrip n 37 0.3 {vssa rston} {rstn}
connect 36 rstn
connect 40 rston

# booster
cstrip p 41 0.3 {vdda pg} {rston}
wtap 45 vdda
cstrip n 41 1.0 {bb vssa rc rg} {rstn rstn vdda}
cstrip n 49 1.0 {vcmt bb vcmt} {rg rston}
cstrip n 55 1.0 {pg bb pg} {rston rg}
connect 48 rg
cstrip p 53 0.5 {vdda bti} {rg}
cstrip p 57 1.0 {bti rg} {pg}
wtap 61 bti
connect 60 pg

# reset switch
cstrip n 61 1.0 {top vcmt top vcmt top vcmt} {rg rg rg rg rg}
connect 72 vcmt 1
set x [slot 35]
reach n top $x
r metal3 [expr {$x - 0.1}] 14.3 [expr {$x + 0.1}] $y_top
r via2 [expr {$x - 0.1}] 14.6 [expr {$x + 0.1}] 14.8
pin top metal3 [expr {$x - 0.1}] [expr {$y_top - 0.3}] [expr {$x + 0.1}] $y_top

# booster capacitor over the reset group, top plate (TopMetal1) on bti, bottom plate (Metal5) on bb
# Only reset nets and supplies run under it, and bb sits at vssa while the converter decides.
set xt [slot 37]
set x_cap [expr {$xt + 1.05}]
box [format %.3fum $x_cap] 1.0um [format %.3fum $x_cap] 1.0um
magic::gencell sg13g2::cap_cmim cboost w 16 l 12
reach p bti $xt
r via2 [expr {$xt - 0.1}] 7.4 [expr {$xt + 0.1}] 7.6
vvia 3 $xt 7.5
r metal4 [expr {$xt - 0.31}] 7.19 [expr {$xt + 0.31}] 7.81
r metal5 [expr {$xt - 0.31}] 7.19 [expr {$xt + 0.31}] 7.81
r via4 [expr {$xt - 0.1}] 7.4 [expr {$xt + 0.1}] 7.6
r via5 [expr {$xt - 0.31}] 7.19 [expr {$xt + 0.31}] 7.81
r metal6 [expr {$xt - 0.82}] 6.68 [expr {$x_cap + 1.5}] 8.32

# Magic allows no via4 on the bottom plate, so bb leaves it on a Metal5 tab.
set xb [slot 38]
r metal5 [expr {$xb - 0.2}] 8.3 [expr {$x_cap + 0.3}] 8.7
r via4 [expr {$xb - 0.1}] 8.4 [expr {$xb + 0.1}] 8.6
r metal4 [expr {$xb - 0.2}] 8.3 [expr {$xb + 0.2}] 8.7
r via3 [expr {$xb - 0.1}] 8.4 [expr {$xb + 0.1}] 8.6
vvia 2 $xb 8.5
r metal2 [expr {$xb - 0.1}] 8.4 [expr {[slot 41] + 0.15}] 8.6
riser [slot 41] 8.5 9.55
r via2 [expr {[slot 41] - 0.1}] 8.4 [expr {[slot 41] + 0.1}] 8.6

# channel tracks
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) lo hi
    set y [dict get [expr {$channel eq "p" ? $ptrack : $ntrack}] $net]
    r metal2 [expr {$lo - 0.15}] [expr {$y - 0.1}] [expr {$hi + 0.15}] [expr {$y + 0.1}]
}

set x_end [expr {max([slot 72] + 0.3, $x_cap + 17.2)}]

# Taps and wells
r psd 0.1 0.4 [expr {$x_end - 0.1}] 0.7
r psc 0.2 0.47 [expr {$x_end - 0.2}] 0.63
r metal1 0.1 0.35 [expr {$x_end - 0.1}] 0.75
r psd 0.1 14.35 [expr {$x_end - 0.1}] 14.65
r psc 0.2 14.42 [expr {$x_end - 0.2}] 14.58
r metal1 0.1 14.3 [expr {$x_end - 0.1}] 14.7
r nwell 0.1 2.24 [expr {[slot 45] + 0.55}] 9.31
r nwell [expr {[slot 53] - 0.55}] 2.24 [expr {[slot 61] + 0.55}] 4.3
r nsd 0.4 3.55 [expr {$x_slices - 0.3}] 3.85
r nsc 0.5 3.62 [expr {$x_slices - 0.4}] 3.78
r metal1 0.4 3.5 [expr {$x_slices - 0.3}] 3.9
foreach s {20 50} { stack [slot $s] 0.55 1 4 }
foreach s {3 24} { stack [slot $s] 14.5 1 4 }

# Rails, the reference and input rails over the slices only and none of the
# enable rails under the capacitor
foreach name [array names rail] {
    lassign $rail($name) lo hi
    set end $x_end
    if {$name in {vrefp vrefn vin vssa2}} { set end $x_slices }
    if {$name in {en enb vg}} { set end [expr {[slot 22] + 0.5}] }
    r metal4 0 $lo $end $hi
}

# second and third supply rails tied at the left end
r metal3 0.2 [mid vssa] 0.5 [mid vssa3]
foreach name {vssa vssa2 vssa3} { stack 0.35 [mid $name] 3 4 }
r metal3 0.9 [mid vdda] 1.2 [mid vdda2]
foreach name {vdda vdda2} { stack 1.05 [mid $name] 3 4 }

# rail pins
foreach name {vssa vdda vrefp vrefn vin vg} {
    lassign $rail($name) lo hi
    pin $name metal4 0 $lo 0.6 $hi
}

select top cell
puts "cdac_row size [box values]"
writeall force
gds write cdac_row.gds
quit -noprompt
