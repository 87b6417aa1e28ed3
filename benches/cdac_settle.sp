cdac MSB step settling with the bootstraps and the comparator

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

* mid-scale input through 50 Ohm
vinp inp_s 0 0.5
rinp inp_s inp 50
vinn inn_s 0 0.5
rinn inn_s inn 50

* cal DAC at code 16, as in sampling
xcd vdda 0 vrefp vrefn vdda 0 0 0 0 calp caln caldac

* sequencer outputs, 0.2 ns after the clock edge, through 100 Ohm
* Reset the top plates in cycle 0, sample in cycles 1 and 2, and hold code 0 on P (all ones
* on N) in cycle 3, which drives the comparator into saturation. Bit 9 then moves each top
* plate by half the reference at the rising edge of cycle 4 and lands it at VCMT, where the
* decision is closest.
vrst rst_s 0 pwl(0 {vdd} {0.5*tclk+td} {vdd} {0.5*tclk+td+tr} 0 {tclk+td} 0 {tclk+td+tr} {vdd}
+ {2.5*tclk+td} {vdd} {2.5*tclk+td+tr} 0)
rrst rst_s rst 100
vsmp smp_s 0 pwl(0 0 {tclk+td} 0 {tclk+td+tr} {vdd} {3*tclk+td} {vdd} {3*tclk+td+tr} 0)
rsmp smp_s smp 100
vp9 p9_s 0 pwl(0 0 {4*tclk+td} 0 {4*tclk+td+tr} {vdd})
rp9 p9_s p9 100
vn9 n9_s 0 pwl(0 {vdd} {4*tclk+td} {vdd} {4*tclk+td+tr} 0)
rn9 n9_s n9 100
rplow 0 plow 100
rnlow vdda nlow 100

* both sides with their bootstraps, the comparator on the top plates
xbp vdda 0 inp smp vgp bootstrap
xbn vdda 0 inn smp vgn bootstrap
xdp vdda 0 vrefp vrefn vcmt inp vgp rst smp p9 plow plow plow plow plow plow plow plow plow plow plow vdda 0 calp topp cdac
xdn vdda 0 vrefp vrefn vcmt inn vgn rst smp n9 nlow nlow nlow nlow nlow nlow nlow nlow nlow nlow nlow 0 vdda caln topn cdac
xcmp vdda 0 vrefp topp topn clk dec comparator

* next stage of dec: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

.tran 20p {7*tclk}

.control
save topp topn
run
let t0 = 4*20.833n - 1n
let t8 = 4*20.833n + 8n
let tfinal = 7*20.833n - 1n
meas tran p0 find v(topp) at=$&t0
meas tran n0 find v(topn) at=$&t0
meas tran p8 find v(topp) at=$&t8
meas tran n8 find v(topn) at=$&t8
meas tran pfinal find v(topp) at=$&tfinal
meas tran nfinal find v(topn) at=$&tfinal

* the step is 512 LSB on each top plate
let lsb = (pfinal - p0 - nfinal + n0)/1024
let settle = max(abs(p8 - pfinal), abs(n8 - nfinal))/lsb
echo "settle_lsb = $&settle"
.endc
.end
