bootstrap gate drive at the end of tracking, on the vg load of one drawn cdac side

.param tclk=20.833n
.param td=0.2n
.param tr=0.1n
.param unit=2.35f

vdda vdda 0 {vdd}

* smp as the sequencer drives it, 0.2 ns after the clock edge, through 100 Ohm
* One period of hold, two of tracking, ten of hold and two more of tracking. The first tracking
* phase starts from the operating point, so only the second one is measured.
vsmp smp_s 0 pwl(0 0 {tclk+td} 0 {tclk+td+tr} {vdd} {3*tclk+td} {vdd} {3*tclk+td+tr} 0
+ {13*tclk+td} 0 {13*tclk+td+tr} {vdd} {15*tclk+td} {vdd} {15*tclk+td+tr} 0)
rsmp smp_s smp 100

* sampling switches of one cdac side as in spice/cdac.spice, each plate held by its own capacitance
.subckt switches vg vin top
xs9 p9 vg vin 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs8 p8 vg vin 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs7 p7 vg vin 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs6 p6 vg vin 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs5 p5 vg vin 0 sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xs4 p4 vg vin 0 sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xs3 p3 vg vin 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs2 p2 vg vin 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs1 p1 vg vin 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs0 p0 vg vin 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xst pt vg vin 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
c9 p9 top {512*unit}
c8 p8 top {256*unit}
c7 p7 top {128*unit}
c6 p6 top {64*unit}
c5 p5 top {32*unit}
c4 p4 top {16*unit}
c3 p3 top {8*unit}
c2 p2 top {4*unit}
c1 p1 top {2*unit}
c0 p0 top {unit}
ct pt top {unit}

* vg wiring of the extracted cdac: 14.05 fF to vin and the sampled plates, which follow vin
* while tracking, and 18.26 fF to the supplies, references and logic
cwin vg vin 14.05f
cwfixed vg 0 18.26f
.ends switches

* top plates held at vcmt, as by the reset switch while tracking
vcm top 0 0.4

* three sides at VIN = 0, 0.5 and 1.0 V, each through 50 Ohm
vin0 in0_s 0 0
rin0 in0_s in0 50
xb0 vdda 0 in0 smp vg0 bootstrap
xl0 vg0 in0 top switches

vin05 in05_s 0 0.5
rin05 in05_s in05 50
xb05 vdda 0 in05 smp vg05 bootstrap
xl05 vg05 in05 top switches

vin1 in1_s 0 1.0
rin1 in1_s in1 50
xb1 vdda 0 in1 smp vg1 bootstrap
xl1 vg1 in1 top switches

.tran 10p {15*tclk} 0 20p

.control
save vg0 in0 vg05 in05 vg1 in1
run

* the sampling instant: rst falls 1.5 periods after smp rises
let period = 20.833n
let tsample = 14.5*period + 0.2n
let drive0 = v(vg0) - v(in0)
let drive05 = v(vg05) - v(in05)
let drive1 = v(vg1) - v(in1)
meas tran at0 find drive0 at=$&tsample
meas tran at05 find drive05 at=$&tsample
meas tran at1 find drive1 at=$&tsample
let lowest = min(min(at0, at05), at1)
echo "vg_boost_0_v = $&at0"
echo "vg_boost_05_v = $&at05"
echo "vg_boost_1_v = $&at1"
echo "vg_boost_min_v = $&lowest"
.endc
.end
