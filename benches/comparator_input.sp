comparator input capacitance at 1 MHz with the clock high

* Each input is driven alone with the other held at AC ground, so each figure holds the input
* pair's gate, its Miller part and the wiring of that input. The difference is the kickback
* asymmetry that the drawn block adds, positive when inp carries more.

.param vcm=0.4

xdut vdda 0 vrefp inp inn clk dec comparator

* supplies
vdda vdda 0 {vdd}
vref vrefp 0 {vref}

* clock held high, so the latch rests in reset
vclk clk 0 {vdd}

* inputs at the top-plate common mode
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm} ac 0

* next stage: a minimum inverter and its wire
xloadn decb dec 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xloadp decb dec vdda vdda sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xwire dec 0 cparasitic c=5f
xwireb decb 0 cparasitic c=2f

.control
ac lin 1 1meg 1meg
let cap_inp = -imag(i(vinp))/(2*pi*1e6)*1e15
set inp_ff = "$&cap_inp"
alter vinp acmag=0
alter vinn acmag=1
ac lin 1 1meg 1meg
let cap_inn = -imag(i(vinn))/(2*pi*1e6)*1e15
let difference = $inp_ff - cap_inn
echo "input_cap_inp_ff = $inp_ff"
echo "input_cap_inn_ff = $&cap_inn"
echo "input_cap_difference_ff = $&difference"
.endc
.end
