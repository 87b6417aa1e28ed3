sampled charge error after a full-scale input step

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

* inputs through 50 Ohm
* The step is full scale: P sits at 1 V (N at 0) for the reference sample, moves to 0 V for
* the previous sample, and steps back to 1 V in the hold before the sample under test.
vinp inp_s 0 pwl(0 1 {18.5*tclk} 1 {18.5*tclk+1n} 0 {24*tclk} 0 {24*tclk+1n} 1)
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 {18.5*tclk} 0 {18.5*tclk+1n} 1 {24*tclk} 1 {24*tclk+1n} 0)
rinn inn_s inn 50

* cal DAC at code 16, as in sampling
xcd vdda 0 vrefp vrefn vdda 0 0 0 0 calp caln caldac

* sequencer outputs, 0.2 ns after the clock edge, through 100 Ohm
* cycle 0: top plates reset with code 0 held on P, then the boost capacitor recharges
* cycles 1 to 10: reference sample, tracking for ten periods
* cycles 11 to 14: first decision pattern, the P top plate at its lowest
* cycle 15: bit 8 added, which gives the array gain
* cycles 20 and 21: previous sample (P at 0 V), then code 0 on P
* cycles 26 and 27: sample under test, then the first decision pattern again
vrst rst_s 0 pwl(0 {vdd} {0.5*tclk+td} {vdd} {0.5*tclk+td+tr} 0 {tclk+td} 0 {tclk+td+tr} {vdd}
+ {10.5*tclk+td} {vdd} {10.5*tclk+td+tr} 0
+ {20*tclk+td} 0 {20*tclk+td+tr} {vdd} {21.5*tclk+td} {vdd} {21.5*tclk+td+tr} 0
+ {26*tclk+td} 0 {26*tclk+td+tr} {vdd} {27.5*tclk+td} {vdd} {27.5*tclk+td+tr} 0)
rrst rst_s rst 100
vsmp smp_s 0 pwl(0 0 {tclk+td} 0 {tclk+td+tr} {vdd} {11*tclk+td} {vdd} {11*tclk+td+tr} 0
+ {20*tclk+td} 0 {20*tclk+td+tr} {vdd} {22*tclk+td} {vdd} {22*tclk+td+tr} 0
+ {26*tclk+td} 0 {26*tclk+td+tr} {vdd} {28*tclk+td} {vdd} {28*tclk+td+tr} 0)
rsmp smp_s smp 100

* P side codes, N takes the complement; bs stays low on P as in conversion
vp9 p9_s 0 pwl(0 0 {11*tclk+td} 0 {11*tclk+td+tr} {vdd} {22*tclk+td} {vdd} {22*tclk+td+tr} 0
+ {28*tclk+td} 0 {28*tclk+td+tr} {vdd})
vn9 n9_s 0 pwl(0 {vdd} {11*tclk+td} {vdd} {11*tclk+td+tr} 0 {22*tclk+td} 0 {22*tclk+td+tr} {vdd}
+ {28*tclk+td} {vdd} {28*tclk+td+tr} 0)
vp8 p8_s 0 pwl(0 0 {15*tclk+td} 0 {15*tclk+td+tr} {vdd} {22*tclk+td} {vdd} {22*tclk+td+tr} 0)
vn8 n8_s 0 pwl(0 {vdd} {15*tclk+td} {vdd} {15*tclk+td+tr} 0 {22*tclk+td} 0 {22*tclk+td+tr} {vdd})
rp9 p9_s p9 100
rn9 n9_s n9 100
rp8 p8_s p8 100
rn8 n8_s n8 100
rplow 0 plow 100
rnlow vdda nlow 100

* both sides with their bootstraps, the comparator on the top plates
xbp vdda 0 inp smp vgp bootstrap
xbn vdda 0 inn smp vgn bootstrap
xdp vdda 0 vrefp vrefn vcmt inp vgp rst smp p9 p8 plow plow plow plow plow plow plow plow plow plow vdda 0 calp topp cdac
xdn vdda 0 vrefp vrefn vcmt inn vgn rst smp n9 n8 nlow nlow nlow nlow nlow nlow nlow nlow nlow nlow 0 vdda caln topn cdac
xcmp vdda 0 vrefp topp topn clk dec comparator

* next stage of dec: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

* A 100 ps step limit in place of the 20 ps output step gave the same tracking error within
* 0.0003 LSB and the leakage within 0.003 LSB at every corner, in less than half the time.
.tran 20p {29*tclk} 0 100p

.control
save topp topn vcmt vrefp vrefn vdda i(vinp) i(vinn) xdp.en xdn.en xdp.rg xdn.rg
run
let vmid = v(vdda)[0]/2
let period = 20.833n

* plates read 1 ns before a rising edge, where the latch has long settled
let t12 = 12*period - 1n
let t14 = 14*period - 1n
let t15 = 15*period - 1n
let t16 = 16*period - 1n
let t29 = 29*period - 1n
meas tran p12 find v(topp) at=$&t12
meas tran n12 find v(topn) at=$&t12
meas tran p14 find v(topp) at=$&t14
meas tran n14 find v(topn) at=$&t14
meas tran p15 find v(topp) at=$&t15
meas tran n15 find v(topn) at=$&t15
meas tran p16 find v(topp) at=$&t16
meas tran n16 find v(topn) at=$&t16
meas tran p29 find v(topp) at=$&t29
meas tran n29 find v(topn) at=$&t29
let vref_diff = v(vrefp) - v(vrefn)
meas tran reference find vref_diff at=$&t16

* array gain from bit 8, then the errors in LSB of the differential input
* The drift over the fourth period of the first decision, once the comparator's input has
* settled, is the leakage of the low top plate over one bit cycle.
let gain = 2*(p16 - p15 - n16 + n15)/reference
let lsb = 2*reference/1024
let track = abs(p29 - p12 - n29 + n12)/gain/lsb
let leak = abs(p15 - p14 - n15 + n14)/gain/lsb
echo "gain = $&gain"
echo "track_error_lsb = $&track"
echo "leak_top_v = $&p15"
echo "leak_lsb = $&leak"

* plate excursion over the whole run
let top_max = max(vecmax(v(topp)), vecmax(v(topn)))
let top_min = min(vecmin(v(topp)), vecmin(v(topn)))
echo "top_max_v = $&top_max"
echo "top_min_v = $&top_min"

* largest voltage between any two terminals of the reset switch, bulk included
let stress = 0
let stress = max(stress, vecmax(abs(v(xdp.rg) - v(topp))))
let stress = max(stress, vecmax(abs(v(xdp.rg) - v(vcmt))))
let stress = max(stress, vecmax(abs(v(xdp.rg))))
let stress = max(stress, vecmax(abs(v(topp) - v(vcmt))))
let stress = max(stress, vecmax(abs(v(topp))))
let stress = max(stress, vecmax(abs(v(xdn.rg) - v(topn))))
let stress = max(stress, vecmax(abs(v(xdn.rg) - v(vcmt))))
let stress = max(stress, vecmax(abs(v(xdn.rg))))
let stress = max(stress, vecmax(abs(v(topn) - v(vcmt))))
let stress = max(stress, vecmax(abs(v(topn))))
echo "reset_vmax_v = $&stress"

* charge from each input source once the drivers are enabled, to the end of that period
meas tran tenp when v(xdp.en)=$&vmid rise=3
meas tran tenn when v(xdn.en)=$&vmid rise=3
let tend = 29*period
meas tran qp integ i(vinp) from=$&tenp to=$&tend
meas tran qn integ i(vinn) from=$&tenn to=$&tend
let qp_fc = -qp*1e15
let qn_fc = -qn*1e15
echo "input_charge_vin1_fc = $&qp_fc"
echo "input_charge_vin0_fc = $&qn_fc"
.endc
.end
