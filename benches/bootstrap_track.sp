bootstrap tracking of a full-scale step

* supply, top-plate common mode and sampling clock
vsupply supply 0 {vdd}
rsupply supply vdda 1
vcmt_src cmt_src 0 0.4
rcmt cmt_src vcmt 10
vsmp smp_src 0 pulse(0 {vdd} 10n 100p 100p 41.567n 250n)
rsmp smp_src smp 100

* inputs change during hold, one side up and one down
* A band-limited input cannot step on the smp edge, so the step is placed well before it.
vinup_src inup_src 0 pwl(0 0 2n 0 3n {vref})
rinup inup_src inup 50
vindown_src indown_src 0 pwl(0 {vref} 2n {vref} 3n 0)
rindown indown_src indown 50

xup vdda 0 inup smp vgup bootstrap
xdown vdda 0 indown smp vgdown bootstrap

* up side sampling switches and bottom plates
xswupb9 inup vgup upb9 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xswupb8 inup vgup upb8 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xswupb7 inup vgup upb7 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xswupb6 inup vgup upb6 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb5 inup vgup upb5 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb4 inup vgup upb4 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb3 inup vgup upb3 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb2 inup vgup upb2 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb1 inup vgup upb1 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupb0 inup vgup upb0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswupbt inup vgup upbt 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* Each bit is one strip of cap_cmim with the area and edge capacitance of its units.
xcapupb9 topup upb9 cap_cmim w=1.2u l=640.5u
xcapupb8 topup upb8 cap_cmim w=1.2u l=320.2u
xcapupb7 topup upb7 cap_cmim w=1.2u l=160.1u
xcapupb6 topup upb6 cap_cmim w=1.2u l=80.02u
xcapupb5 topup upb5 cap_cmim w=1.2u l=39.98u
xcapupb4 topup upb4 cap_cmim w=1.2u l=19.97u
xcapupb3 topup upb3 cap_cmim w=1.2u l=9.957u
xcapupb2 topup upb2 cap_cmim w=1.2u l=4.953u
xcapupb1 topup upb1 cap_cmim w=1.2u l=2.451u
xcapupb0 topup upb0 cap_cmim w=1.2u l=1.2u
xcapupbt topup upbt cap_cmim w=1.2u l=1.2u
* calibration unit and shift capacitor, bottom plates driven
xcalup topup 0 cap_cmim w=1.2u l=1.2u
xshiftup topup 0 cap_cmim w=1.2u l=19.97u
xwireup topup 0 cparasitic c=50f
* top-plate reset at its 1.5 kOhm budget
rresetup topup vcmt 1.5k

* down side sampling switches and bottom plates
xswdownb9 indown vgdown downb9 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xswdownb8 indown vgdown downb8 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xswdownb7 indown vgdown downb7 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xswdownb6 indown vgdown downb6 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb5 indown vgdown downb5 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb4 indown vgdown downb4 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb3 indown vgdown downb3 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb2 indown vgdown downb2 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb1 indown vgdown downb1 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownb0 indown vgdown downb0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xswdownbt indown vgdown downbt 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcapdownb9 topdown downb9 cap_cmim w=1.2u l=640.5u
xcapdownb8 topdown downb8 cap_cmim w=1.2u l=320.2u
xcapdownb7 topdown downb7 cap_cmim w=1.2u l=160.1u
xcapdownb6 topdown downb6 cap_cmim w=1.2u l=80.02u
xcapdownb5 topdown downb5 cap_cmim w=1.2u l=39.98u
xcapdownb4 topdown downb4 cap_cmim w=1.2u l=19.97u
xcapdownb3 topdown downb3 cap_cmim w=1.2u l=9.957u
xcapdownb2 topdown downb2 cap_cmim w=1.2u l=4.953u
xcapdownb1 topdown downb1 cap_cmim w=1.2u l=2.451u
xcapdownb0 topdown downb0 cap_cmim w=1.2u l=1.2u
xcapdownbt topdown downbt cap_cmim w=1.2u l=1.2u
* calibration unit and shift capacitor, bottom plates driven
xcaldown topdown 0 cap_cmim w=1.2u l=1.2u
xshiftdown topdown 0 cap_cmim w=1.2u l=19.97u
xwiredown topdown 0 cparasitic c=50f
* top-plate reset at its 1.5 kOhm budget
rresetdown topdown vcmt 1.5k

* the plates still hold the last conversion's driver level
.ic v(downb9)={vref} v(downb8)={vref} v(downb7)={vref} v(downb6)={vref} v(downb5)={vref} v(downb4)={vref} v(downb3)={vref} v(downb2)={vref} v(downb1)={vref} v(downb0)={vref} v(downbt)={vref}

.tran 20p 60n

.control
set num_threads=1
run

* plates at the sampling instant
meas tran upb9 find v(upb9) at=41n
meas tran upb8 find v(upb8) at=41n
meas tran upb7 find v(upb7) at=41n
meas tran upb6 find v(upb6) at=41n
meas tran upb5 find v(upb5) at=41n
meas tran upb4 find v(upb4) at=41n
meas tran upb3 find v(upb3) at=41n
meas tran upb2 find v(upb2) at=41n
meas tran upb1 find v(upb1) at=41n
meas tran upb0 find v(upb0) at=41n
meas tran upbt find v(upbt) at=41n
meas tran up_source find v(inup_src) at=41n
meas tran up_pin find v(inup) at=41n
meas tran up_gate find v(vgup) at=41n
meas tran downb9 find v(downb9) at=41n
meas tran downb8 find v(downb8) at=41n
meas tran downb7 find v(downb7) at=41n
meas tran downb6 find v(downb6) at=41n
meas tran downb5 find v(downb5) at=41n
meas tran downb4 find v(downb4) at=41n
meas tran downb3 find v(downb3) at=41n
meas tran downb2 find v(downb2) at=41n
meas tran downb1 find v(downb1) at=41n
meas tran downb0 find v(downb0) at=41n
meas tran downbt find v(downbt) at=41n
meas tran down_source find v(indown_src) at=41n
meas tran down_pin find v(indown) at=41n
meas tran down_gate find v(vgdown) at=41n
let errors = vector(22)
let errors[0] = abs(upb9 - up_source)
let errors[1] = abs(upb8 - up_source)
let errors[2] = abs(upb7 - up_source)
let errors[3] = abs(upb6 - up_source)
let errors[4] = abs(upb5 - up_source)
let errors[5] = abs(upb4 - up_source)
let errors[6] = abs(upb3 - up_source)
let errors[7] = abs(upb2 - up_source)
let errors[8] = abs(upb1 - up_source)
let errors[9] = abs(upb0 - up_source)
let errors[10] = abs(upbt - up_source)
let errors[11] = abs(downb9 - down_source)
let errors[12] = abs(downb8 - down_source)
let errors[13] = abs(downb7 - down_source)
let errors[14] = abs(downb6 - down_source)
let errors[15] = abs(downb5 - down_source)
let errors[16] = abs(downb4 - down_source)
let errors[17] = abs(downb3 - down_source)
let errors[18] = abs(downb2 - down_source)
let errors[19] = abs(downb1 - down_source)
let errors[20] = abs(downb0 - down_source)
let errors[21] = abs(downbt - down_source)
let track = vecmax(errors) / 0.9765625e-3
echo "track_error_lsb = $&track"

* boost
let boost = up_gate - up_pin
if down_gate - down_pin < boost
  let boost = down_gate - down_pin
end
echo "vg_on_v = $&boost"

* largest gate-source, gate-drain and drain-source voltage on any device
let stress = 0
let stress = max(stress, vecmax(abs(v(xup.smpb))))
let stress = max(stress, vecmax(abs(v(smp))))
let stress = max(stress, vecmax(abs(v(smp) - v(xup.smpb))))
let stress = max(stress, vecmax(abs(v(xup.smpb) - v(vdda))))
let stress = max(stress, vecmax(abs(v(smp) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.phi))))
let stress = max(stress, vecmax(abs(v(xup.smpb) - v(xup.phi))))
let stress = max(stress, vecmax(abs(v(xup.phi) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.delay1))))
let stress = max(stress, vecmax(abs(v(xup.phi) - v(xup.delay1))))
let stress = max(stress, vecmax(abs(v(xup.delay1) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.delay2))))
let stress = max(stress, vecmax(abs(v(xup.delay1) - v(xup.delay2))))
let stress = max(stress, vecmax(abs(v(xup.delay2) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.late))))
let stress = max(stress, vecmax(abs(v(xup.delay2) - v(xup.late))))
let stress = max(stress, vecmax(abs(v(xup.late) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(xup.smpb) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(xup.late) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(vdda) - v(xup.top))))
let stress = max(stress, vecmax(abs(v(vgup) - v(xup.top))))
let stress = max(stress, vecmax(abs(v(vgup) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xup.gate) - v(xup.top))))
let stress = max(stress, vecmax(abs(v(xup.gate) - v(vgup))))
let stress = max(stress, vecmax(abs(v(inup) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(vgup) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(vgup) - v(inup))))
let stress = max(stress, vecmax(abs(v(xup.gate) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(xup.phi) - v(xup.bottom))))
let stress = max(stress, vecmax(abs(v(xup.phi) - v(xup.gate))))
let stress = max(stress, vecmax(abs(v(xup.gate) - v(vdda))))
let stress = max(stress, vecmax(abs(v(vgup) - v(xup.clamp))))
let stress = max(stress, vecmax(abs(v(vdda) - v(xup.clamp))))
let stress = max(stress, vecmax(abs(v(xup.clamp))))
let stress = max(stress, vecmax(abs(v(xup.smpb) - v(xup.clamp))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb9))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb9))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb8))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb8))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb7))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb7))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb6))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb6))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb5))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb5))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb4))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb4))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb3))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb3))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb2))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb2))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb1))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb1))))
let stress = max(stress, vecmax(abs(v(inup) - v(upb0))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upb0))))
let stress = max(stress, vecmax(abs(v(inup) - v(upbt))))
let stress = max(stress, vecmax(abs(v(vgup) - v(upbt))))
let stress = max(stress, vecmax(abs(v(xdown.smpb))))
let stress = max(stress, vecmax(abs(v(smp) - v(xdown.smpb))))
let stress = max(stress, vecmax(abs(v(xdown.smpb) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.phi))))
let stress = max(stress, vecmax(abs(v(xdown.smpb) - v(xdown.phi))))
let stress = max(stress, vecmax(abs(v(xdown.phi) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.delay1))))
let stress = max(stress, vecmax(abs(v(xdown.phi) - v(xdown.delay1))))
let stress = max(stress, vecmax(abs(v(xdown.delay1) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.delay2))))
let stress = max(stress, vecmax(abs(v(xdown.delay1) - v(xdown.delay2))))
let stress = max(stress, vecmax(abs(v(xdown.delay2) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.late))))
let stress = max(stress, vecmax(abs(v(xdown.delay2) - v(xdown.late))))
let stress = max(stress, vecmax(abs(v(xdown.late) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(xdown.smpb) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(xdown.late) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(vdda) - v(xdown.top))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(xdown.top))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(vdda))))
let stress = max(stress, vecmax(abs(v(xdown.gate) - v(xdown.top))))
let stress = max(stress, vecmax(abs(v(xdown.gate) - v(vgdown))))
let stress = max(stress, vecmax(abs(v(indown) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(indown))))
let stress = max(stress, vecmax(abs(v(xdown.gate) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(xdown.phi) - v(xdown.bottom))))
let stress = max(stress, vecmax(abs(v(xdown.phi) - v(xdown.gate))))
let stress = max(stress, vecmax(abs(v(xdown.gate) - v(vdda))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(xdown.clamp))))
let stress = max(stress, vecmax(abs(v(vdda) - v(xdown.clamp))))
let stress = max(stress, vecmax(abs(v(xdown.clamp))))
let stress = max(stress, vecmax(abs(v(xdown.smpb) - v(xdown.clamp))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb9))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb9))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb8))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb8))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb7))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb7))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb6))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb6))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb5))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb5))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb4))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb4))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb3))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb3))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb2))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb2))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb1))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb1))))
let stress = max(stress, vecmax(abs(v(indown) - v(downb0))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downb0))))
let stress = max(stress, vecmax(abs(v(indown) - v(downbt))))
let stress = max(stress, vecmax(abs(v(vgdown) - v(downbt))))
echo "stress_v = $&stress"
.endc

.end
