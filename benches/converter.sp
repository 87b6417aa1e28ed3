slical converter: calibration after reset, then six DC inputs
* The runner writes header.spice (models, corner, vdd, vref) and cells.spice (the blocks and the
* top level) beside this deck; `ngspice -b converter.sp` then reruns it by hand in that folder.
.include header.spice
.include cells.spice

.param tclk=20.833333n
.param trel=72.916667n
.param tconv=250n
.param inputs=6
.param vd1=-0.83
.param vd2=-0.52
.param vd3=-0.17
.param vd4=0.22
.param vd5=0.55
.param vd6=0.88
* calibration ends at 78 clock periods; each input is applied six cycles before its sampling phase
.param tin0=1.5e-06
.param tstop=3.15e-06
.param tfirst=1.625e-06
.param tlast=3.125e-06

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

* 48 MHz clock with 100 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50

* differential input around 0.5 V through 50 Ohm a side
vinp inp_s 0 pwl(0 0.5
+ {tin0} 0.5 {tin0+1n} {0.5+vd1/2}
+ {tin0+tconv} {0.5+vd1/2} {tin0+tconv+1n} {0.5+vd2/2}
+ {tin0+2*tconv} {0.5+vd2/2} {tin0+2*tconv+1n} {0.5+vd3/2}
+ {tin0+3*tconv} {0.5+vd3/2} {tin0+3*tconv+1n} {0.5+vd4/2}
+ {tin0+4*tconv} {0.5+vd4/2} {tin0+4*tconv+1n} {0.5+vd5/2}
+ {tin0+5*tconv} {0.5+vd5/2} {tin0+5*tconv+1n} {0.5+vd6/2})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.5
+ {tin0} 0.5 {tin0+1n} {0.5-vd1/2}
+ {tin0+tconv} {0.5-vd1/2} {tin0+tconv+1n} {0.5-vd2/2}
+ {tin0+2*tconv} {0.5-vd2/2} {tin0+2*tconv+1n} {0.5-vd3/2}
+ {tin0+3*tconv} {0.5-vd3/2} {tin0+3*tconv+1n} {0.5-vd4/2}
+ {tin0+4*tconv} {0.5-vd4/2} {tin0+4*tconv+1n} {0.5-vd5/2}
+ {tin0+5*tconv} {0.5-vd5/2} {tin0+5*tconv+1n} {0.5-vd6/2})
rinn inn_s inn 50

* reset released in mid-cycle
vrstn rstn_s 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})

* converter
xadc vdda 0 vrefp vrefn vcmt inp inn clk rst smp
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ c4 c3 c2 c1 c0 dec slical

* sequencer: the RTL in Icarus, bridged with 100 ps edges
* d_cosim lists each vector most significant bit first
ain [dec rstn_s clk] [d_dec d_rstn d_clk] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
aseq [d_dec d_rstn d_clk]
+ [d_term49 d_term48 d_term47 d_term46 d_term45 d_term44 d_term43 d_term42 d_term41 d_term40 d_term39 d_term38 d_term37 d_term36 d_term35 d_term34 d_term33 d_term32 d_term31 d_term30 d_term29 d_term28 d_term27 d_term26 d_term25 d_term24 d_term23 d_term22 d_term21 d_term20 d_term19 d_term18 d_term17 d_term16 d_term15 d_term14 d_term13 d_term12 d_term11 d_term10 d_term9 d_term8 d_term7 d_term6 d_term5 d_term4 d_term3 d_term2 d_term1 d_term0
+ d_cal_done d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_c4 d_c3 d_c2 d_c1 d_c0
+ d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_smp d_rst] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer_cosim.vvp"]
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_smp d_rst]
+ [c4 c3 c2 c1 c0 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 smp rst] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)

.save v(xadc.topp) v(xadc.topn) v(dec) v(clk) vdda#branch vrp#branch
.tran 0.1n {tstop}
.meas tran idda_avg avg i(vdda) from={tfirst} to={tlast}
.meas tran iref_avg avg i(vrp) from={tfirst} to={tlast}
.end
