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
* each input is held from the middle of the previous conversion's bit phase
.param tin0=1.6229167e-06
.param tstop=3.2e-06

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
COSIM_SECTION

.save v(topp) v(topn) v(dec) v(clk) vdda#branch vrp#branch
.tran 0.1n {tstop}
.meas tran idda_avg avg i(vdda) from={tin0} to={tin0+6*tconv}
.meas tran iref_avg avg i(vrp) from={tin0} to={tin0+6*tconv}
.end
