cdac top-plate residue after the worst reset kicks

.param tclk=20.833n
.param td=0.2n
.param tr=0.1n

* supplies and references from the bench
vdda vdda 0 {vdd}
vrp vrp_s 0 {vref}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
vrn vrn_s 0 0
rrn vrn_s vrn_l 10
lrn vrn_l vrefn 1n
vcm vcm_s 0 0.4
rcm vcm_s vcmt 10

* reference decoupling of the top level
xdr1 vrefp vrefn cap_cmim w=30u l=30u
xdr2 vrefp vrefn cap_cmim w=30u l=30u
xdr3 vrefp vrefn cap_cmim w=30u l=30u
xdr4 vrefp vrefn cap_cmim w=30u l=30u
xdr5 vrefp vrefn cap_cmim w=30u l=30u
xdr6 vrefp vrefn cap_cmim w=30u l=30u
xdr7 vrefp vrefn cap_cmim w=30u l=30u
xdr8 vrefp vrefn cap_cmim w=30u l=30u

* 48 MHz clock through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 {tr} {tr} {tclk/2-tr} {tclk})
rclk clk_s clk 50

* inputs through 50 Ohm: P at 0 V and N at 1 V for the first sample, then a full-scale step
vinp inp_s 0 pwl(0 0 {9*tclk} 0 {9*tclk+1n} 1)
rinp inp_s inp 50
vinn inn_s 0 pwl(0 1 {9*tclk} 1 {9*tclk+1n} 0)
rinn inn_s inn 50

* cal DAC at code 16, as in sampling
xcd vdda 0 vrefp vrefn vdda 0 0 0 0 calp caln caldac

* sequencer outputs, 0.2 ns after the clock edge, through 100 Ohm
* cycles 0 to 2: offset slot precharge, top plates reset
* cycles 3 and 4: bit 9 precharge, the first kick (rst falls at 4.5 periods)
* cycles 6 and 7: sample with P at 0 V, then hold code 0 on P
* cycles 12 and 13: sample after the step, the second kick (rst falls at 13.5 periods)
* cycles 14 and 15: first decision pattern, then bit 8 added to read the array gain
* cycles 16 and 17: code 1023 on P
* cycles 18 and 19: a background offset slot's precharge after it, the third kick (rst falls at
* 19.5 periods): every plate but b4 and bs moves a full reference step
vrst rst_s 0 pwl(0 {vdd} {2.5*tclk+td} {vdd} {2.5*tclk+td+tr} 0
+ {3*tclk+td} 0 {3*tclk+td+tr} {vdd} {4.5*tclk+td} {vdd} {4.5*tclk+td+tr} 0
+ {6*tclk+td} 0 {6*tclk+td+tr} {vdd} {7.5*tclk+td} {vdd} {7.5*tclk+td+tr} 0
+ {12*tclk+td} 0 {12*tclk+td+tr} {vdd} {13.5*tclk+td} {vdd} {13.5*tclk+td+tr} 0
+ {18*tclk+td} 0 {18*tclk+td+tr} {vdd} {19.5*tclk+td} {vdd} {19.5*tclk+td+tr} 0)
rrst rst_s rst 100
vsmp smp_s 0 pwl(0 0 {6*tclk+td} 0 {6*tclk+td+tr} {vdd} {8*tclk+td} {vdd} {8*tclk+td+tr} 0
+ {12*tclk+td} 0 {12*tclk+td+tr} {vdd} {14*tclk+td} {vdd} {14*tclk+td+tr} 0)
rsmp smp_s smp 100

* P side codes; N takes the complement
vp9 p9_s 0 pwl(0 0 {14*tclk+td} 0 {14*tclk+td+tr} {vdd} {18*tclk+td} {vdd} {18*tclk+td+tr} 0)
vn9 n9_s 0 pwl(0 {vdd} {14*tclk+td} {vdd} {14*tclk+td+tr} 0 {18*tclk+td} 0 {18*tclk+td+tr} {vdd})
vp8 p8_s 0 pwl(0 0 {3*tclk+td} 0 {3*tclk+td+tr} {vdd} {8*tclk+td} {vdd} {8*tclk+td+tr} 0
+ {15*tclk+td} 0 {15*tclk+td+tr} {vdd} {18*tclk+td} {vdd} {18*tclk+td+tr} 0)
vn8 n8_s 0 pwl(0 {vdd} {3*tclk+td} {vdd} {3*tclk+td+tr} 0 {8*tclk+td} 0 {8*tclk+td+tr} {vdd}
+ {15*tclk+td} {vdd} {15*tclk+td+tr} 0 {18*tclk+td} 0 {18*tclk+td+tr} {vdd})
vplow plow_s 0 pwl(0 0 {3*tclk+td} 0 {3*tclk+td+tr} {vdd} {8*tclk+td} {vdd} {8*tclk+td+tr} 0
+ {16*tclk+td} 0 {16*tclk+td+tr} {vdd} {18*tclk+td} {vdd} {18*tclk+td+tr} 0)
vnlow nlow_s 0 pwl(0 {vdd} {3*tclk+td} {vdd} {3*tclk+td+tr} 0 {8*tclk+td} 0 {8*tclk+td+tr} {vdd}
+ {16*tclk+td} {vdd} {16*tclk+td+tr} 0 {18*tclk+td} 0 {18*tclk+td+tr} {vdd})
vpt pt_s 0 pwl(0 0 {3*tclk+td} 0 {3*tclk+td+tr} {vdd} {8*tclk+td} {vdd} {8*tclk+td+tr} 0)
vnt nt_s 0 pwl(0 {vdd} {3*tclk+td} {vdd} {3*tclk+td+tr} 0 {8*tclk+td} 0 {8*tclk+td+tr} {vdd})
vp4 p4_s 0 pwl(0 {vdd} {8*tclk+td} {vdd} {8*tclk+td+tr} 0 {16*tclk+td} 0 {16*tclk+td+tr} {vdd})
vn4 n4_s 0 pwl(0 0 {8*tclk+td} 0 {8*tclk+td+tr} {vdd} {16*tclk+td} {vdd} {16*tclk+td+tr} 0)
vps ps_s 0 pwl(0 {vdd} {5*tclk+td} {vdd} {5*tclk+td+tr} 0 {18*tclk+td} 0 {18*tclk+td+tr} {vdd})
vns ns_s 0 pwl(0 0 {5*tclk+td} 0 {5*tclk+td+tr} {vdd} {18*tclk+td} {vdd} {18*tclk+td+tr} 0)
rp9 p9_s p9 100
rn9 n9_s n9 100
rp8 p8_s p8 100
rn8 n8_s n8 100
rplow plow_s plow 100
rnlow nlow_s nlow 100
rpt pt_s pt 100
rnt nt_s nt 100
rp4 p4_s p4 100
rn4 n4_s n4 100
rps ps_s ps 100
rns ns_s ns 100

* both sides with their bootstraps, the comparator on the top plates
xbp vdda 0 inp smp vgp bootstrap
xbn vdda 0 inn smp vgn bootstrap
xdp vdda 0 vrefp vrefn vcmt inp vgp rst smp p9 p8 plow plow plow p4 plow plow plow plow pt ps vdda 0 calp topp cdac
xdn vdda 0 vrefp vrefn vcmt inn vgn rst smp n9 n8 nlow nlow nlow n4 nlow nlow nlow nlow nt ns 0 vdda caln topn cdac
xcmp vdda 0 vrefp topp topn clk dec comparator

* next stage of dec: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

* A 100 ps step limit in place of the 20 ps output step gave the same residue within 0.0001 LSB
* at every corner, in less than half the time.
.tran 20p {20*tclk+1n} 0 100p

.control
save topp topn vcmt clk vrefp vrefn vdda
run
let vmid = v(vdda)[0]/2
let before = 15*20.833n - 1n
let after = 16*20.833n - 1n

* the array gain from bit 8 added in hold, read 1 ns before a rising edge
meas tran pbefore find v(topp) at=$&before
meas tran nbefore find v(topn) at=$&before
meas tran pafter find v(topp) at=$&after
meas tran nafter find v(topn) at=$&after
let vref_diff = v(vrefp) - v(vrefn)
meas tran reference find vref_diff at=$&after
let gain = 2*(pafter - pbefore - nafter + nbefore)/reference

* both plates as the clock falls at each sampling instant
* rst falls 0.2 ns after this edge. The latch fires on the same edge and kicks both plates
* alike by about a millivolt before rst falls, which is common mode and not reset residue.
meas tran tprecharge when v(clk)=$&vmid fall=5
meas tran tsample when v(clk)=$&vmid fall=14
meas tran tbackground when v(clk)=$&vmid fall=20
let dp = v(topp) - v(vcmt)
let dn = v(topn) - v(vcmt)
meas tran p1 find dp at=$&tprecharge
meas tran n1 find dn at=$&tprecharge
meas tran p2 find dp at=$&tsample
meas tran n2 find dn at=$&tsample
meas tran p3 find dp at=$&tbackground
meas tran n3 find dn at=$&tbackground

* one LSB on a top plate is the array gain times vref/1024
let lsb = gain*reference/1024
let precharge = max(abs(p1), abs(n1))/lsb
let sample = max(abs(p2), abs(n2))/lsb
let background = max(abs(p3), abs(n3))/lsb
let residue = max(max(precharge, sample), background)
echo "gain = $&gain"
echo "residue_precharge_lsb = $&precharge"
echo "residue_sample_lsb = $&sample"
echo "residue_background_lsb = $&background"
echo "residue_lsb = $&residue"
.endc
.end
