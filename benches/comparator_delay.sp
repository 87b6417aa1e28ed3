comparator decision delay at 1 mV overdrive

.param period=20.833n
.param half={period/2}
.param vcm=0.4
.param big=20m
.param small=1m

* supplies
vdda vsup 0 {vdd}
rdda vsup vdda 1
vref vrefsrc 0 {vref}
rref vrefsrc vrefp 10

* clock, high first so the latch starts in reset
vclk clksrc 0 pulse({vdd} 0 {half} 100p 100p {half-100p} {period})
rclk clksrc clk 100

* inputs step 200 ps after each rising edge: -big, +small, +big, -small
vinp inpsrc 0 pwl(0 {vcm-big/2} {period+0.2n} {vcm-big/2} {period+0.3n} {vcm+small/2}
+ {2*period+0.2n} {vcm+small/2} {2*period+0.3n} {vcm+big/2}
+ {3*period+0.2n} {vcm+big/2} {3*period+0.3n} {vcm-small/2})
vinn innsrc 0 pwl(0 {vcm+big/2} {period+0.2n} {vcm+big/2} {period+0.3n} {vcm-small/2}
+ {2*period+0.2n} {vcm-small/2} {2*period+0.3n} {vcm-big/2}
+ {3*period+0.2n} {vcm-big/2} {3*period+0.3n} {vcm+small/2})

* source impedance into the top plates, so kickback stays visible
rinp inpsrc inp 500
rinn innsrc inn 500
xctp inp 0 cap_cmim w=40.4u l=40.4u
xctn inn 0 cap_cmim w=40.4u l=40.4u

xdut vdda 0 vrefp inp inn clk dec comparator

* next stage: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

.tran 5p {3*period+half+6n}
.save v(vsup) v(clk) v(dec)

.control
run
let vmid = v(vsup)[0]/2

* clock edges at 50 %
meas tran trise1 when v(clk)=$&vmid rise=1 > /dev/null
meas tran tfall2 when v(clk)=$&vmid fall=2 > /dev/null
meas tran trise3 when v(clk)=$&vmid rise=3 > /dev/null
meas tran tfall4 when v(clk)=$&vmid fall=4 > /dev/null

* decisions, each from reset after a large opposite one
meas tran tdecrise when v(dec)=$&vmid rise=1 td=$&tfall2 > /dev/null
meas tran tdecfall when v(dec)=$&vmid fall=1 td=$&tfall4 > /dev/null

* first move of dec after each rising edge, which must not come before the falling edge
meas tran tmove1 when v(dec)=$&vmid cross=1 td=$&trise1 > /dev/null
meas tran tmove3 when v(dec)=$&vmid cross=1 td=$&trise3 > /dev/null

let rise_ns = (tdecrise - tfall2)*1e9
let fall_ns = (tdecfall - tfall4)*1e9
let worst = max(rise_ns, fall_ns)
* hold window, capped at the high phase
let hold1 = min(tmove1 - trise1, tfall2 - trise1)
let hold3 = min(tmove3 - trise3, tfall4 - trise3)
let hold = min(hold1, hold3)*1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "delay_ns = $&worst"
echo "hold_ns = $&hold"
.endc
.end
