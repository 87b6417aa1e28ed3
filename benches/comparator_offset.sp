comparator input-referred offset by bisection

* offset_mv is the value of inp - inn at which dec changes, positive when inp must be the higher
* for a 1. We read the second decision of each transient, because the first one starts from the
* operating point rather than from a latch that has fired. A 20 ps step limit takes a third of the
* time of the default 5 ps and moved the offset by 0.1 mV at tt (+0.04 to -0.06 mV), not at all at
* the first mismatch seed.

.param period=20.833n
.param half={period/2}
.param vcm=0.4
.param vd=0

* device under test first, where the converter has its comparator, so that both draw the
* same mismatch at a seed
xdut vdda 0 vrefp inp inn clk dec comparator

* supplies
vdda vsup 0 {vdd}
rdda vsup vdda 1
vref vrefsrc 0 {vref}
rref vrefsrc vrefp 10

* clock, high first so the latch starts in reset
vclk clksrc 0 pulse({vdd} 0 {half} 100p 100p {half-100p} {period})
rclk clksrc clk 100

* differential input around the top-plate common mode
vinp inpsrc 0 {vcm+vd/2}
vinn innsrc 0 {vcm-vd/2}
rinp inpsrc inp 500
rinn innsrc inn 500
xctp inp 0 cap_cmim w=40.4u l=40.4u
xctn inn 0 cap_cmim w=40.4u l=40.4u


* next stage: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

.control
save v(vsup) v(dec)
set low = -0.01
set high = 0.01

* ends of the range, each must decide its own way
alterparam vd = $low
reset
tran 5p 41.666n 0 20p
let last = length(v(dec)) - 1
let decision = v(dec)[last] gt v(vsup)[0]/2
set low_decision = "$&decision"
alterparam vd = $high
reset
tran 5p 41.666n 0 20p
let last = length(v(dec)) - 1
let decision = v(dec)[last] gt v(vsup)[0]/2
set high_decision = "$&decision"

* bisection, 9 steps leave 0.04 mV
if $low_decision = 0 and $high_decision = 1
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vd = $middle
    reset
    tran 5p 41.666n 0 20p
    let last = length(v(dec)) - 1
    if v(dec)[last] gt v(vsup)[0]/2
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset_mv = ($low + $high)/2*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside -10 mV to +10 mV, or an end decided the wrong way"
end
.endc
.end
