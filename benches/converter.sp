slical converter: power-up, calibration, then six DC inputs with two background slots
* The runner writes header.spice (models, corner, vdd, vref, calibrate_only) and cells.spice (the
* blocks and the top level) beside this deck; `ngspice -b converter.sp` reruns it by hand there.
.include header.spice
.include cells.spice

.param tclk=20.833333n
.param tramp=20n
.param trel=72.916667n
.param inputs=6
.param vd1=0.88
.param vd2=-0.83
.param vd3=-0.52
.param vd4=-0.17
.param vd5=0.22
.param vd6=0.55
* calibration ends 78 clock periods after trel; each input is applied six cycles before its
* sampling phase
* bg_req is high until treq, so a background slot follows each of the first two conversions: the
* offset after code 962 and bit 9 after code 87. The supply currents are taken over the last four
* conversions, which follow one another.
.param tin1=1.5e-06
.param tin2=2.0e-06
.param tin3=2.5e-06
.param tin4=2.75e-06
.param tin5=3.0e-06
.param tin6=3.25e-06
.param treq=2.5e-06
.param tcal=1.75e-06
.param tall=3.65e-06
.param tfirst=2.625e-06
.param tlast=3.625e-06
.param tstop={calibrate_only ? tcal : tall}
.param tstep=1n
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam vmid={vdd/2}
.csparam tclk={tclk}
.csparam calibrate_only={calibrate_only}

* XSPICE devices drop trtol to 1; 7 keeps the analog step control of a plain deck
.options xtrtol=7

* supplies and references from the bench, ramped from zero
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vrp vrp_s 0 pwl(0 0 {tramp} {vref})
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
vrn vrn_s 0 0
rrn vrn_s vrn_l 10
lrn vrn_l vrefn 1n
vcm vcm_s 0 pwl(0 0 {tramp} 0.4)
rcm vcm_s vcmt 10

* 48 MHz clock with 100 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50

* differential input around 0.5 V through 50 Ohm a side
vinp inp_s 0 pwl(0 0 {tramp} 0.5
+ {tin1} 0.5 {tin1+1n} {0.5+vd1/2}
+ {tin2} {0.5+vd1/2} {tin2+1n} {0.5+vd2/2}
+ {tin3} {0.5+vd2/2} {tin3+1n} {0.5+vd3/2}
+ {tin4} {0.5+vd3/2} {tin4+1n} {0.5+vd4/2}
+ {tin5} {0.5+vd4/2} {tin5+1n} {0.5+vd5/2}
+ {tin6} {0.5+vd5/2} {tin6+1n} {0.5+vd6/2})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 {tramp} 0.5
+ {tin1} 0.5 {tin1+1n} {0.5-vd1/2}
+ {tin2} {0.5-vd1/2} {tin2+1n} {0.5-vd2/2}
+ {tin3} {0.5-vd2/2} {tin3+1n} {0.5-vd3/2}
+ {tin4} {0.5-vd3/2} {tin4+1n} {0.5-vd4/2}
+ {tin5} {0.5-vd4/2} {tin5+1n} {0.5-vd5/2}
+ {tin6} {0.5-vd5/2} {tin6+1n} {0.5-vd6/2})
rinn inn_s inn 50

* background requests from the bench's logic, low from treq on
vbgreq bgreq_s 0 pwl(0 {treq > 0 ? vdd : 0} {max(treq, 1n)} {treq > 0 ? vdd : 0} {max(treq, 1n)+100p} 0)

* reset released in mid-cycle, after the supplies have settled
vrstn rstn_s 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})

* converter
xadc vdda 0 vrefp vrefn vcmt inp inn clk rst smp
+ dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ c4 c3 c2 c1 c0 dec slical

* sequencer: the RTL in Icarus, bridged with 100 ps edges
* d_cosim lists each port most significant bit first; ports stay within 32 bits
ain [bgreq_s dec rstn_s clk] [bgreq_d dec_d rstn_d clk_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
aseq [bgreq_d dec_d rstn_d clk_d]
+ [rst_d smp_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d c4_d c3_d c2_d
+ c1_d c0_d result9_d result8_d result7_d result6_d result5_d result4_d result3_d result2_d result1_d
+ result0_d cal_done_d valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d
+ code2_d code1_d code0_d term49 term48 term47 term46 term45 term44 term43 term42 term41
+ term40 term39 term38 term37 term36 term35 term34 term33 term32 term31 term30 term29 term28
+ term27 term26 term25 term24 term23 term22 term21 term20 term19 term18 term17 term16 term15
+ term14 term13 term12 term11 term10 term9 term8 term7 term6 term5 term4 term3 term2 term1
+ term0]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=100p
aout [rst_d smp_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d c4_d c3_d c2_d
+ c1_d c0_d]
+ [rst smp dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5
+ dn4 dn3 dn2 dn1 dn0 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
save v(xadc.topp) v(xadc.topn) v(clk) vdda#branch vrp#branch
tran $&tstep $&tstop uic
if calibrate_only = 0
  meas tran idda_avg avg i(vdda) from=$&tfirst to=$&tlast
  meas tran iref_avg avg i(vrp) from=$&tfirst to=$&tlast
end

* top-plate difference as each falling edge fires the latch
let vdiff = v(xadc.topp) - v(xadc.topn)
let edges = floor((tstop - tclk/2 - 1n) / tclk) + 1
let n = 1
while n <= edges
  meas tran vdec find vdiff when v(clk)=$&vmid fall=$&n
  echo "decision $&n $&vdec"
  let n = n + 1
end
rusage everything
.endc
.end
