cdac MSB step settling and top-plate reset

.param tclk=20.833n
* references through the bench's 10 Ohm and 1 nH
vrp vrp_s 0 {vref}
rrp vrp_s vrp_l 10
lrp vrp_l vrefp 1n
crp vrefp 0 10p
vrn vrn_s 0 0
rrn vrn_s vrefn 10
vcm vcmt 0 0.4
vdda vdda 0 {vdd}
vin vin_s 0 0
rin vin_s vin 50
* bootstrapped gate stand-in: the bootstrap block is benched on its own
vg vg_s 0 pwl(0 0 1n {vdd+0.5} {2*tclk} {vdd+0.5} {2*tclk+0.1n} 0)
rg vg_s vg 100
* controls with 100 ps edges through 100 Ohm
vrst rst_s 0 pwl(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk+0.1n} 0)
rrst rst_s rst 100
vsmp smp_s 0 pwl(0 {vdd} {2*tclk+0.2n} {vdd} {2*tclk+0.3n} 0)
rsmp smp_s smp 100
vb9 b9_s 0 pwl(0 0 {2*tclk+0.2n} 0 {2*tclk+0.3n} {vdd})
rb9 b9_s b9 100
xd vdda 0 vrefp vrefn vcmt vin vg rst smp b9 0 0 0 0 0 0 0 0 0 0 0 vcmt top cdac
.tran 20p {4*tclk}
.meas tran vfinal avg v(top) from={3.8*tclk} to={4*tclk}
.meas tran v8 find v(top) at={2*tclk+8.2n}
.meas tran settle_lsb param='abs(v8-vfinal)*1041'
.meas tran vrst1 find v(top) at={1.5*tclk}
.meas tran reset_residue_lsb param='abs(vrst1-0.4)*1041'
.end
