.subckt bootstrap vdda vssa vin smp vg

* smp input
xinvbn smpb smp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; small input load
xinvbp smpb smp vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; balanced edges
xinvtn phi smpb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; few fF of gates
xinvtp phi smpb vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; balanced edges

* delayed copy of smpb
* late holds the bottom plate at vssa until vg has risen. If the bottom plate floats while the
* boost capacitor charges vg, it is pulled below ground and the start-up devices see more than
* the supply. The delay comes from a capacitor, not from long-channel inverters, whose gate
* coupling lifted delay2 to 1.55 V at ff_hot.
xdel1n delay1 phi vssa vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; minimum
xdel1p delay1 phi vdda vdda sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; minimum, balanced
xdel2n delay2 delay1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak, into xdelaycap
xdel2p delay2 delay1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak, into xdelaycap
xdelaycap delay2 vssa cap_cmim w=4u l=4u ; about 25 fF, sets the delay
xdel3n late delay2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; drives xchgbot2
xdel3p late delay2 vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; stiff against kicks from the bottom plate

* boost capacitor and its recharge
xboost top bottom cap_cmim w=17u l=17u ; about 440 fF, ten times the vg load of the drawn cdac
xchgbot1 bottom smpb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; starts the discharge early
xchgbot2 bottom late vssa vssa sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; holds the bottom plate while vg rises
xchgtop vdda vg top top sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; recharges in a few ns of hold

* boost path
xpass vg gate top top sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; vg up in about 0.3 ns
xinput vin vg bottom vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; only the boost node charge
xgatehold gate vg bottom vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; holds a gate node
xgatestart gate phi bottom vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; holds a gate node
xgateoff gate phi vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; holds a gate node

* discharge
* xclamp keeps vg - clamp below the supply while vg sits at vin + vdda. The clamp node is
* lifted to vdda during tracking, because vdda - VT leaves 1.45 V across xclamp at ss_cold.
* xoff is weak so that the clamp node falls no faster than vg at the end of tracking.
xclamp vg vdda clamp vssa sg13_lv_nmos w=2u l=0.4u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; wide, long L for a low VT
xoff clamp smpb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak on purpose
xlift clamp smpb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; only holds a node
.ends bootstrap
