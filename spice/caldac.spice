.subckt caldac vdda vssa vrefp vrefn c4 c3 c2 c1 c0 calp caln

* resistor string, t0 is vrefn and t32 is vrefp
xr0 t1 vrefn vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr1 t2 t1 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr2 t3 t2 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr3 t4 t3 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr4 t5 t4 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr5 t6 t5 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr6 t7 t6 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr7 t8 t7 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr8 t9 t8 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr9 t10 t9 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr10 t11 t10 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr11 t12 t11 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr12 t13 t12 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr13 t14 t13 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr14 t15 t14 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr15 t16 t15 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr16 t17 t16 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr17 t18 t17 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr18 t19 t18 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr19 t20 t19 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr20 t21 t20 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr21 t22 t21 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr22 t23 t22 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr23 t24 t23 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr24 t25 t24 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr25 t26 t25 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr26 t27 t26 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr27 t28 t27 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr28 t29 t28 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr29 t30 t29 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr30 t31 t30 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
xr31 vrefp t31 vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string

* control inputs, c*b and c*t drive the trees
xib0n c0b c0 vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xib0p c0b c0 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xit0n c0t c0b vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xit0p c0t c0b vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xib1n c1b c1 vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xib1p c1b c1 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xit1n c1t c1b vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xit1p c1t c1b vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xib2n c2b c2 vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xib2p c2b c2 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xit2n c2t c2b vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xit2p c2t c2b vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xib3n c3b c3 vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xib3p c3b c3 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xit3n c3t c3b vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xit3p c3t c3b vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xib4n c4b c4 vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xib4p c4b c4 vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates
xit4n c4t c4b vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xit4p c4t c4b vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; up to 64 switch gates

* The P tree picks tap[code] from t0..t31. The N tree is the same tree on t1..t32 with
* c*t and c*b swapped, which picks tap[32 - code].
* The NMOS switches use L = 0.4 um because 0.13 um devices have a much higher threshold
* in this kit. At ss_cold a 1 um switch passing 0.5 V measured 9 kOhm at 0.4 um and
* 53 kOhm at 0.13 um, and the PMOS is no help at mid-rail.

* P level 0, c0
xp0_0an p1_0 c0b vrefn vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_0ap p1_0 c0t vrefn vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_0bn p1_0 c0t t1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_0bp p1_0 c0b t1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_1an p1_1 c0b t2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_1ap p1_1 c0t t2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_1bn p1_1 c0t t3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_1bp p1_1 c0b t3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_2an p1_2 c0b t4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_2ap p1_2 c0t t4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_2bn p1_2 c0t t5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_2bp p1_2 c0b t5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_3an p1_3 c0b t6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_3ap p1_3 c0t t6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_3bn p1_3 c0t t7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_3bp p1_3 c0b t7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_4an p1_4 c0b t8 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_4ap p1_4 c0t t8 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_4bn p1_4 c0t t9 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_4bp p1_4 c0b t9 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_5an p1_5 c0b t10 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_5ap p1_5 c0t t10 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_5bn p1_5 c0t t11 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_5bp p1_5 c0b t11 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_6an p1_6 c0b t12 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_6ap p1_6 c0t t12 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_6bn p1_6 c0t t13 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_6bp p1_6 c0b t13 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_7an p1_7 c0b t14 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_7ap p1_7 c0t t14 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_7bn p1_7 c0t t15 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_7bp p1_7 c0b t15 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_8an p1_8 c0b t16 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_8ap p1_8 c0t t16 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_8bn p1_8 c0t t17 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_8bp p1_8 c0b t17 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_9an p1_9 c0b t18 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_9ap p1_9 c0t t18 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_9bn p1_9 c0t t19 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_9bp p1_9 c0b t19 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_10an p1_10 c0b t20 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_10ap p1_10 c0t t20 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_10bn p1_10 c0t t21 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_10bp p1_10 c0b t21 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_11an p1_11 c0b t22 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_11ap p1_11 c0t t22 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_11bn p1_11 c0t t23 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_11bp p1_11 c0b t23 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_12an p1_12 c0b t24 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_12ap p1_12 c0t t24 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_12bn p1_12 c0t t25 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_12bp p1_12 c0b t25 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_13an p1_13 c0b t26 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_13ap p1_13 c0t t26 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_13bn p1_13 c0t t27 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_13bp p1_13 c0b t27 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_14an p1_14 c0b t28 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_14ap p1_14 c0t t28 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_14bn p1_14 c0t t29 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_14bp p1_14 c0b t29 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_15an p1_15 c0b t30 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_15ap p1_15 c0t t30 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp0_15bn p1_15 c0t t31 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp0_15bp p1_15 c0b t31 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* P level 1, c1
xp1_0an p2_0 c1b p1_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_0ap p2_0 c1t p1_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_0bn p2_0 c1t p1_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_0bp p2_0 c1b p1_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_1an p2_1 c1b p1_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_1ap p2_1 c1t p1_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_1bn p2_1 c1t p1_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_1bp p2_1 c1b p1_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_2an p2_2 c1b p1_4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_2ap p2_2 c1t p1_4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_2bn p2_2 c1t p1_5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_2bp p2_2 c1b p1_5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_3an p2_3 c1b p1_6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_3ap p2_3 c1t p1_6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_3bn p2_3 c1t p1_7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_3bp p2_3 c1b p1_7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_4an p2_4 c1b p1_8 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_4ap p2_4 c1t p1_8 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_4bn p2_4 c1t p1_9 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_4bp p2_4 c1b p1_9 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_5an p2_5 c1b p1_10 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_5ap p2_5 c1t p1_10 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_5bn p2_5 c1t p1_11 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_5bp p2_5 c1b p1_11 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_6an p2_6 c1b p1_12 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_6ap p2_6 c1t p1_12 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_6bn p2_6 c1t p1_13 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_6bp p2_6 c1b p1_13 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_7an p2_7 c1b p1_14 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_7ap p2_7 c1t p1_14 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp1_7bn p2_7 c1t p1_15 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp1_7bp p2_7 c1b p1_15 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* P level 2, c2
xp2_0an p3_0 c2b p2_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_0ap p3_0 c2t p2_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_0bn p3_0 c2t p2_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_0bp p3_0 c2b p2_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_1an p3_1 c2b p2_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_1ap p3_1 c2t p2_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_1bn p3_1 c2t p2_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_1bp p3_1 c2b p2_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_2an p3_2 c2b p2_4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_2ap p3_2 c2t p2_4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_2bn p3_2 c2t p2_5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_2bp p3_2 c2b p2_5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_3an p3_3 c2b p2_6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_3ap p3_3 c2t p2_6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp2_3bn p3_3 c2t p2_7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp2_3bp p3_3 c2b p2_7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* P level 3, c3
xp3_0an p4_0 c3b p3_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp3_0ap p4_0 c3t p3_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp3_0bn p4_0 c3t p3_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp3_0bp p4_0 c3b p3_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp3_1an p4_1 c3b p3_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp3_1ap p4_1 c3t p3_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp3_1bn p4_1 c3t p3_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp3_1bp p4_1 c3b p3_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* P level 4, c4
xp4_0an calp c4b p4_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp4_0ap calp c4t p4_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xp4_0bn calp c4t p4_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp4_0bp calp c4b p4_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* N level 0, c0
xn0_0an n1_0 c0t t1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_0ap n1_0 c0b t1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_0bn n1_0 c0b t2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_0bp n1_0 c0t t2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_1an n1_1 c0t t3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_1ap n1_1 c0b t3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_1bn n1_1 c0b t4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_1bp n1_1 c0t t4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_2an n1_2 c0t t5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_2ap n1_2 c0b t5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_2bn n1_2 c0b t6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_2bp n1_2 c0t t6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_3an n1_3 c0t t7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_3ap n1_3 c0b t7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_3bn n1_3 c0b t8 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_3bp n1_3 c0t t8 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_4an n1_4 c0t t9 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_4ap n1_4 c0b t9 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_4bn n1_4 c0b t10 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_4bp n1_4 c0t t10 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_5an n1_5 c0t t11 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_5ap n1_5 c0b t11 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_5bn n1_5 c0b t12 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_5bp n1_5 c0t t12 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_6an n1_6 c0t t13 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_6ap n1_6 c0b t13 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_6bn n1_6 c0b t14 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_6bp n1_6 c0t t14 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_7an n1_7 c0t t15 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_7ap n1_7 c0b t15 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_7bn n1_7 c0b t16 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_7bp n1_7 c0t t16 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_8an n1_8 c0t t17 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_8ap n1_8 c0b t17 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_8bn n1_8 c0b t18 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_8bp n1_8 c0t t18 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_9an n1_9 c0t t19 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_9ap n1_9 c0b t19 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_9bn n1_9 c0b t20 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_9bp n1_9 c0t t20 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_10an n1_10 c0t t21 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_10ap n1_10 c0b t21 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_10bn n1_10 c0b t22 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_10bp n1_10 c0t t22 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_11an n1_11 c0t t23 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_11ap n1_11 c0b t23 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_11bn n1_11 c0b t24 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_11bp n1_11 c0t t24 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_12an n1_12 c0t t25 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_12ap n1_12 c0b t25 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_12bn n1_12 c0b t26 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_12bp n1_12 c0t t26 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_13an n1_13 c0t t27 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_13ap n1_13 c0b t27 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_13bn n1_13 c0b t28 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_13bp n1_13 c0t t28 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_14an n1_14 c0t t29 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_14ap n1_14 c0b t29 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_14bn n1_14 c0b t30 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_14bp n1_14 c0t t30 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_15an n1_15 c0t t31 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_15ap n1_15 c0b t31 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn0_15bn n1_15 c0b vrefp vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn0_15bp n1_15 c0t vrefp vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* N level 1, c1
xn1_0an n2_0 c1t n1_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_0ap n2_0 c1b n1_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_0bn n2_0 c1b n1_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_0bp n2_0 c1t n1_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_1an n2_1 c1t n1_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_1ap n2_1 c1b n1_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_1bn n2_1 c1b n1_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_1bp n2_1 c1t n1_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_2an n2_2 c1t n1_4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_2ap n2_2 c1b n1_4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_2bn n2_2 c1b n1_5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_2bp n2_2 c1t n1_5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_3an n2_3 c1t n1_6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_3ap n2_3 c1b n1_6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_3bn n2_3 c1b n1_7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_3bp n2_3 c1t n1_7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_4an n2_4 c1t n1_8 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_4ap n2_4 c1b n1_8 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_4bn n2_4 c1b n1_9 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_4bp n2_4 c1t n1_9 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_5an n2_5 c1t n1_10 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_5ap n2_5 c1b n1_10 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_5bn n2_5 c1b n1_11 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_5bp n2_5 c1t n1_11 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_6an n2_6 c1t n1_12 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_6ap n2_6 c1b n1_12 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_6bn n2_6 c1b n1_13 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_6bp n2_6 c1t n1_13 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_7an n2_7 c1t n1_14 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_7ap n2_7 c1b n1_14 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn1_7bn n2_7 c1b n1_15 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn1_7bp n2_7 c1t n1_15 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* N level 2, c2
xn2_0an n3_0 c2t n2_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_0ap n3_0 c2b n2_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_0bn n3_0 c2b n2_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_0bp n3_0 c2t n2_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_1an n3_1 c2t n2_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_1ap n3_1 c2b n2_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_1bn n3_1 c2b n2_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_1bp n3_1 c2t n2_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_2an n3_2 c2t n2_4 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_2ap n3_2 c2b n2_4 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_2bn n3_2 c2b n2_5 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_2bp n3_2 c2t n2_5 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_3an n3_3 c2t n2_6 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_3ap n3_3 c2b n2_6 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn2_3bn n3_3 c2b n2_7 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn2_3bp n3_3 c2t n2_7 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* N level 3, c3
xn3_0an n4_0 c3t n3_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn3_0ap n4_0 c3b n3_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn3_0bn n4_0 c3b n3_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn3_0bp n4_0 c3t n3_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn3_1an n4_1 c3t n3_2 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn3_1ap n4_1 c3b n3_2 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn3_1bn n4_1 c3b n3_3 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn3_1bp n4_1 c3t n3_3 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* N level 4, c4
xn4_0an caln c4t n4_0 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn4_0ap caln c4b n4_0 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
xn4_0bn caln c4b n4_1 vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xn4_0bp caln c4t n4_1 vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u

* wiring
xcp1_0 p1_0 vssa cparasitic c=1f
xcp1_1 p1_1 vssa cparasitic c=1f
xcp1_2 p1_2 vssa cparasitic c=1f
xcp1_3 p1_3 vssa cparasitic c=1f
xcp1_4 p1_4 vssa cparasitic c=1f
xcp1_5 p1_5 vssa cparasitic c=1f
xcp1_6 p1_6 vssa cparasitic c=1f
xcp1_7 p1_7 vssa cparasitic c=1f
xcp1_8 p1_8 vssa cparasitic c=1f
xcp1_9 p1_9 vssa cparasitic c=1f
xcp1_10 p1_10 vssa cparasitic c=1f
xcp1_11 p1_11 vssa cparasitic c=1f
xcp1_12 p1_12 vssa cparasitic c=1f
xcp1_13 p1_13 vssa cparasitic c=1f
xcp1_14 p1_14 vssa cparasitic c=1f
xcp1_15 p1_15 vssa cparasitic c=1f
xcp2_0 p2_0 vssa cparasitic c=1f
xcp2_1 p2_1 vssa cparasitic c=1f
xcp2_2 p2_2 vssa cparasitic c=1f
xcp2_3 p2_3 vssa cparasitic c=1f
xcp2_4 p2_4 vssa cparasitic c=1f
xcp2_5 p2_5 vssa cparasitic c=1f
xcp2_6 p2_6 vssa cparasitic c=1f
xcp2_7 p2_7 vssa cparasitic c=1f
xcp3_0 p3_0 vssa cparasitic c=1f
xcp3_1 p3_1 vssa cparasitic c=1f
xcp3_2 p3_2 vssa cparasitic c=1f
xcp3_3 p3_3 vssa cparasitic c=1f
xcp4_0 p4_0 vssa cparasitic c=1f
xcp4_1 p4_1 vssa cparasitic c=1f
xcn1_0 n1_0 vssa cparasitic c=1f
xcn1_1 n1_1 vssa cparasitic c=1f
xcn1_2 n1_2 vssa cparasitic c=1f
xcn1_3 n1_3 vssa cparasitic c=1f
xcn1_4 n1_4 vssa cparasitic c=1f
xcn1_5 n1_5 vssa cparasitic c=1f
xcn1_6 n1_6 vssa cparasitic c=1f
xcn1_7 n1_7 vssa cparasitic c=1f
xcn1_8 n1_8 vssa cparasitic c=1f
xcn1_9 n1_9 vssa cparasitic c=1f
xcn1_10 n1_10 vssa cparasitic c=1f
xcn1_11 n1_11 vssa cparasitic c=1f
xcn1_12 n1_12 vssa cparasitic c=1f
xcn1_13 n1_13 vssa cparasitic c=1f
xcn1_14 n1_14 vssa cparasitic c=1f
xcn1_15 n1_15 vssa cparasitic c=1f
xcn2_0 n2_0 vssa cparasitic c=1f
xcn2_1 n2_1 vssa cparasitic c=1f
xcn2_2 n2_2 vssa cparasitic c=1f
xcn2_3 n2_3 vssa cparasitic c=1f
xcn2_4 n2_4 vssa cparasitic c=1f
xcn2_5 n2_5 vssa cparasitic c=1f
xcn2_6 n2_6 vssa cparasitic c=1f
xcn2_7 n2_7 vssa cparasitic c=1f
xcn3_0 n3_0 vssa cparasitic c=1f
xcn3_1 n3_1 vssa cparasitic c=1f
xcn3_2 n3_2 vssa cparasitic c=1f
xcn3_3 n3_3 vssa cparasitic c=1f
xcn4_0 n4_0 vssa cparasitic c=1f
xcn4_1 n4_1 vssa cparasitic c=1f
.ends caldac
