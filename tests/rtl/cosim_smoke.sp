slical sequencer through d_cosim around a behavioural converter
* A wrapper test only: the array, the sample and hold and the comparator below are behavioural.
* Run it from a folder that holds sequencer_cosim.vvp (make cosim-smoke).

.param vdd=1.2
.param vref=1.0
.param tclk=20.833333n
.param trel=72.916667n
.param vd=0.3

* Bench sources
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrstn rstn_s rstn 50
vinp inp 0 {0.5+vd/2}
vinn inn 0 {0.5-vd/2}

* Sequencer
* Each d_cosim port is listed most significant bit first, in the order the wrapper declares them.
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

vbgreq bgreq 0 0
ain [bgreq dec rstn clk] [bgreq_d dec_d rstn_d clk_d] to_digital
aseq [bgreq_d dec_d rstn_d clk_d]
+ [rst_d smp_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d
+ dp1_d dp0_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d
+ dn1_d dn0_d c4_d c3_d c2_d c1_d c0_d result9_d result8_d result7_d result6_d result5_d
+ result4_d result3_d result2_d result1_d result0_d cal_done_d valid_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d term49 term48 term47 term46 term45
+ term44 term43 term42 term41 term40 term39 term38 term37 term36 term35 term34 term33
+ term32 term31 term30 term29 term28 term27 term26 term25 term24 term23 term22 term21
+ term20 term19 term18 term17 term16 term15 term14 term13 term12 term11 term10 term9
+ term8 term7 term6 term5 term4 term3 term2 term1 term0]
+ sequencer
aout [rst_d smp_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d c4_d c3_d
+ c2_d c1_d c0_d cal_done_d valid_d]
+ [rst smp dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 c4 c3
+ c2 c1 c0 cal_done valid] to_analog

* Behavioural array, bit 9 one unit heavy on both sides
* sp and sn are each side's bottom-plate charge over its total, and hp and hn hold them from the
* instant rst falls, so each top plate moves by the change since sampling.
.param units=1044
bsp sp 0 v = (((1*v(dp10) + 513*v(dp9) + 256*v(dp8) + 128*v(dp7) + 64*v(dp6) + 32*v(dp5) + 16*v(dp4) + 8*v(dp3) + 4*v(dp2) + 2*v(dp1) + 1*v(dp0)) * (1 - v(smp)/{vdd})
+ + 1025*v(inp)*v(smp)/{vdd}*{vdd/vref} + 16*v(dp11) + v(dp12) + v(dp13)
+ + (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/32) * {vref/vdd}) / {units}
bsn sn 0 v = (((1*v(dn10) + 513*v(dn9) + 256*v(dn8) + 128*v(dn7) + 64*v(dn6) + 32*v(dn5) + 16*v(dn4) + 8*v(dn3) + 4*v(dn2) + 2*v(dn1) + 1*v(dn0)) * (1 - v(smp)/{vdd})
+ + 1025*v(inn)*v(smp)/{vdd}*{vdd/vref} + 16*v(dn11) + v(dn12) + v(dn13)
+ + ({vdd} - (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/32)) * {vref/vdd}) / {units}
shp sp hp rst 0 hold
shn sn hn rst 0 hold
chp hp 0 1p
chn hn 0 1p
.model hold sw vt={vdd/2} vh=0 ron=10 roff=1e15
btp topp 0 v = 0.4 + v(sp) - v(hp)
btn topn 0 v = 0.4 + v(sn) - v(hn)

* Comparator: decides on the falling edge and holds until the next one
bcmp cmp 0 v = v(topp) - v(topn)
acmp [cmp] [cmp_d] compare
.model compare adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
aclkb clk_d clkb_d invert
.model invert d_inverter rise_delay=100p fall_delay=100p
alatch cmp_d clkb_d null null dec_q null latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=0
adec [dec_q] [dec] to_analog

* d_cosim runs its Icarus image once per ngspice process, so the deck holds exactly one analysis
.tran 0.1n 3u
.meas tran first_sample when v(rst)={vdd/2} fall=1
.meas tran cal_done_rise when v(cal_done)={vdd/2} rise=1
.meas tran smoke_first_sample_ns param='first_sample*1e9'
.meas tran smoke_cal_done_ns param='cal_done_rise*1e9'
.end
