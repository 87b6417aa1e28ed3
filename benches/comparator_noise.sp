comparator input-referred noise estimate

* ngspice has no periodic noise analysis, so this is an estimate from .noise. The latch is held
* in reset (clk high), and the preamplifier output noise is integrated over its own band and
* referred to the input by its low-frequency gain. That band (about 200 MHz) is narrower than the
* latch's integration window, so the latch sees the whole of it. Noise below 100 kHz is left out
* because it moves slower than a calibration and acts as offset. The latch's own noise only
* exists while it regenerates, so we add an allowance of 1 mV rms at the latch inputs, divided by
* the same gain. A kT/C estimate on its integrating nodes gives about half of that.

.options sparse

* device under test first, where the converter has its comparator, so that both draw the
* same mismatch at a seed
xdut vdda 0 vrefp inp inn clk dec comparator

* supplies and clock, latch in reset
vdda vsup 0 {vdd}
rdda vsup vdda 1
vref vrefsrc 0 {vref}
rref vrefsrc vrefp 10
vclk clksrc 0 {vdd}
rclk clksrc clk 100

* inputs at 0.4 V on the top plates, driven differentially by vd
vcm cm 0 0.4
vd inpsrc cm dc 0 ac 1
rinp inpsrc inp 10
rinn cm inn 10
xctp inp 0 cap_cmim w=40.4u l=40.4u
xctn inn 0 cap_cmim w=40.4u l=40.4u

xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f

* rppd check against an ideal resistor of the same nominal value
irppd 0 rtest dc 0 ac 1
xrtest rtest 0 0 rppd w=1u l=23u b=0
iideal 0 rideal dc 0 ac 1
rideal rideal 0 6050

.control
let allowance = 1e-3

* preamplifier
noise v(xdut.pre_p, xdut.pre_n) vd dec 20 100k 100G
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let preamp = onoise_total/noise1.gain
let latch = allowance/noise1.gain
let total_mv = sqrt(preamp^2 + latch^2)*1e3
let preamp_mv = preamp*1e3
let latch_mv = latch*1e3
let preamp_gain = noise1.gain

* product of output and input densities is 4kT for a thermal resistor
noise v(rtest) irppd lin 2 10Meg 20Meg
setplot noise3
let rppd_kt = onoise_spectrum[0]*inoise_spectrum[0]
noise v(rideal) iideal lin 2 10Meg 20Meg
setplot noise5
let ideal_kt = onoise_spectrum[0]*inoise_spectrum[0]
let ratio = noise3.rppd_kt/ideal_kt

echo "preamp_gain = $&noise2.preamp_gain"
echo "preamp_mv = $&noise2.preamp_mv"
echo "latch_mv = $&noise2.latch_mv"
echo "noise_mv = $&noise2.total_mv"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
