* caldac: resistor-string calibration DAC with one 5-bit selector for each side

* string segment
.subckt caldac_seg top bottom vssa
xr top bottom vssa rppd w=1u l=3.8u b=0 ; about 1 kOhm, 30 uA in the string
.ends caldac_seg

* four segments, taps from the bottom up
.subckt caldac_seg4 vssa bottom t1 t2 t3 top
xa t1 bottom vssa caldac_seg
xb t2 t1 vssa caldac_seg
xc t3 t2 vssa caldac_seg
xd top t3 vssa caldac_seg
.ends caldac_seg4

* control inverter
.subckt caldac_inv vdda vssa in out
xn out in vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; up to 64 switch gates
xp out in vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; twice the NMOS for balanced edges
.ends caldac_inv

* control input, b is its complement and t its copy
.subckt caldac_buf vdda vssa c b t
xb vdda vssa c b caldac_inv
xt vdda vssa b t caldac_inv
.ends caldac_buf

* transmission gate, on while on is high and off is low
* The NMOS uses L = 0.4 um because 0.13 um devices have a much higher threshold in this kit.
* At ss_cold a 1 um switch passing 0.5 V measured 9 kOhm at 0.4 um and 53 kOhm at 0.13 um, and
* the PMOS is no help at mid-rail.
.subckt caldac_tg vdda vssa in out on off
xn out on in vssa sg13_lv_nmos w=1u l=0.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; long L for the lowest VT at 0.5 V
xp out off in vdda sg13_lv_pmos w=1u l=0.3u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; upper taps, 0.3u has lower VT than 0.13u
.ends caldac_tg

* 2:1 selector, out follows a while s is low and b while s is high
.subckt caldac_mux vdda vssa a b s sb out
xa vdda vssa a out sb s caldac_tg
xb vdda vssa b out s sb caldac_tg
.ends caldac_mux

* selector trees, two halves and a 2:1 selector on the top control
.subckt caldac_sel4 vdda vssa i0 i1 i2 i3 s0 s0b s1 s1b out
xlo vdda vssa i0 i1 s0 s0b lo caldac_mux
xhi vdda vssa i2 i3 s0 s0b hi caldac_mux
xsel vdda vssa lo hi s1 s1b out caldac_mux
.ends caldac_sel4

.subckt caldac_sel8 vdda vssa i0 i1 i2 i3 i4 i5 i6 i7 s0 s0b s1 s1b s2 s2b out
xlo vdda vssa i0 i1 i2 i3 s0 s0b s1 s1b lo caldac_sel4
xhi vdda vssa i4 i5 i6 i7 s0 s0b s1 s1b hi caldac_sel4
xsel vdda vssa lo hi s2 s2b out caldac_mux
.ends caldac_sel8

.subckt caldac_sel16 vdda vssa i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 s0b s1 s1b s2 s2b s3 s3b out
xlo vdda vssa i0 i1 i2 i3 i4 i5 i6 i7 s0 s0b s1 s1b s2 s2b lo caldac_sel8
xhi vdda vssa i8 i9 i10 i11 i12 i13 i14 i15 s0 s0b s1 s1b s2 s2b hi caldac_sel8
xsel vdda vssa lo hi s3 s3b out caldac_mux
.ends caldac_sel16

.subckt caldac_sel32 vdda vssa i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b out
xlo vdda vssa i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 s0b s1 s1b s2 s2b s3 s3b lo caldac_sel16
xhi vdda vssa i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 s0b s1 s1b s2 s2b s3 s3b hi caldac_sel16
xsel vdda vssa lo hi s4 s4b out caldac_mux
.ends caldac_sel32

.subckt caldac vdda vssa vrefp vrefn c4 c3 c2 c1 c0 calp caln

* resistor string, t0 is vrefn and t32 is vrefp
* The drawn string has one more segment at each end with both ends on the reference beside it.
* LVS drops them as shorted devices, so they are not listed here.
xs0 vssa vrefn t1 t2 t3 t4 caldac_seg4
xs1 vssa t4 t5 t6 t7 t8 caldac_seg4
xs2 vssa t8 t9 t10 t11 t12 caldac_seg4
xs3 vssa t12 t13 t14 t15 t16 caldac_seg4
xs4 vssa t16 t17 t18 t19 t20 caldac_seg4
xs5 vssa t20 t21 t22 t23 t24 caldac_seg4
xs6 vssa t24 t25 t26 t27 t28 caldac_seg4
xs7 vssa t28 t29 t30 t31 vrefp caldac_seg4

* control inputs
xb0 vdda vssa c0 c0b c0t caldac_buf
xb1 vdda vssa c1 c1b c1t caldac_buf
xb2 vdda vssa c2 c2b c2t caldac_buf
xb3 vdda vssa c3 c3b c3t caldac_buf
xb4 vdda vssa c4 c4b c4t caldac_buf

* The P tree takes tap[code] from t0..t31. The N tree is the same tree on t1..t32 with the
* controls swapped, so it takes tap[32 - code].
xp vdda vssa vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0t c0b c1t c1b c2t c2b c3t c3b c4t c4b calp caldac_sel32
xn vdda vssa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vrefp
+ c0b c0t c1b c1t c2b c2t c3b c3t c4b c4t caln caldac_sel32
.ends caldac
