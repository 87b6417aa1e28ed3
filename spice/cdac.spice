* cdac: one side of the binary cap_cmim array with its switches and drivers

* unit capacitor, top plate first
.subckt cdac_c1 top bot
xc top bot cap_cmim w=1.2u l=1.2u
.ends cdac_c1

* binary tree, one unit at each leaf
.subckt cdac_c2 top bot
xa top bot cdac_c1
xb top bot cdac_c1
.ends cdac_c2
.subckt cdac_c4 top bot
xa top bot cdac_c2
xb top bot cdac_c2
.ends cdac_c4
.subckt cdac_c8 top bot
xa top bot cdac_c4
xb top bot cdac_c4
.ends cdac_c8
.subckt cdac_c16 top bot
xa top bot cdac_c8
xb top bot cdac_c8
.ends cdac_c16
.subckt cdac_c32 top bot
xa top bot cdac_c16
xb top bot cdac_c16
.ends cdac_c32
.subckt cdac_c64 top bot
xa top bot cdac_c32
xb top bot cdac_c32
.ends cdac_c64
.subckt cdac_c128 top bot
xa top bot cdac_c64
xb top bot cdac_c64
.ends cdac_c128
.subckt cdac_c256 top bot
xa top bot cdac_c128
xb top bot cdac_c128
.ends cdac_c256
.subckt cdac_c512 top bot
xa top bot cdac_c256
xb top bot cdac_c256
.ends cdac_c512

* control inverter, minimum size unless told
.subckt cdac_inv vdda vssa in out wp=0.6u wn=0.3u
xp out in vdda vdda sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn out in vssa vssa sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends cdac_inv

* plate driver: inverter between vrefp and vrefn, each half behind an enable device
* en high and enb low turn it on; both enables are off while sampling
.subckt cdac_drv vrefp vrefn vdda vssa bn en enb plate wp=0.6u wn=0.3u
xp1 plate bn mp vdda sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xp2 mp enb vrefp vdda sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn1 plate bn mn vssa sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xn2 mn en vrefn vssa sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends cdac_drv

* one switched plate: input inverter, driver, sampling switch
.subckt cdac_bit vdda vssa vrefp vrefn vin vg en enb b plate wp=0.6u wn=0.3u ws=0.3u
xi vdda vssa b bn cdac_inv
xd vrefp vrefn vdda vssa bn en enb plate cdac_drv wp={wp} wn={wn}
xs plate vg vin vssa sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
.ends cdac_bit

* a plate that is never sampled, so its driver is always enabled (bs, qa, qb)
.subckt cdac_held vdda vssa vrefp vrefn b plate wp=0.6u wn=0.3u
xi vdda vssa b bn cdac_inv
xd vrefp vrefn vdda vssa bn vdda vssa plate cdac_drv wp={wp} wn={wn}
.ends cdac_held

* two-input NAND for the driver enables
.subckt cdac_nand vdda vssa a b out wp=0.6u wn=0.6u
xpa out a vdda vdda sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb out b vdda vdda sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xna out a mid vssa sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb mid b vssa vssa sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends cdac_nand

* reset gate booster: rg follows vcmt + vdda while on is high and sits at vssa otherwise
* The capacitor recharges to vdda between resets and is stacked on vcmt when rst rises, so the
* reset switch gets the full supply as Vgs at mid-rail and no device sees much more than vdda.
.subckt cdac_boost vdda vssa vcmt on onb rg
xcap bt bb cap_cmim w=16u l=12u ; about 290 fF, ten times the drawn rg and bt load
xrecharge vdda rg bt bt sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbottomoff bb onb vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbottomon vcmt rg bb vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbottomearly vcmt on bb vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds bb while rg rises
xpass rg pg bt bt sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpgoff pg on vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpgon pg on bb vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pg must fall before xrecharge drains bt
xpghold pg rg bb vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* discharge, cascoded because rg sits above the supply
xcascode rg vdda rc vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdischarge rc onb vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends cdac_boost

.subckt cdac vdda vssa vrefp vrefn vcmt vin vg rst smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bs qa qb cal top

* array
xa9 top p9 cdac_c512
xa8 top p8 cdac_c256
xa7 top p7 cdac_c128
xa6 top p6 cdac_c64
xa5 top p5 cdac_c32
xa4 top p4 cdac_c16
xa3 top p3 cdac_c8
xa2 top p2 cdac_c4
xa1 top p1 cdac_c2
xa0 top p0 cdac_c1
xat top pt cdac_c1
xac top cal cdac_c1
xas top ps cdac_c16
xaqa top pqa cdac_c1
xaqb top pqb cdac_c1

* driver enables
* The drivers wait for smp low and for vg below the trip of an inverter built from the
* sampling switch's own NMOS, so they turn on only once every switch is off, whatever VIN and
* the plate level. The trip sits near VTN (0.35 to 0.47 V over the corners).
xis1 vdda vssa smp smpn cdac_inv
xvgclamp vg vdda vgsense vssa sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; keeps vin + vdda off the sense gate
xvgn vglow vgsense vssa vssa sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sets the trip with xvgp
xvgp vglow vgsense vdda vdda sg13_lv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u ; weak, pulls the trip down to VTN
xready vdda vssa smpn vglow ready cdac_nand
xis2 vdda vssa ready en cdac_inv wp=2u wn=1u
xis3 vdda vssa en enb cdac_inv wp=4u wn=2u

* switched plates
* The drawn plates carry their MIM capacitance again or more in wiring (p9 about 0.8 pF, p4
* eight times its 38 fF), so the drivers of bits 9 to 4 and the sampling switches are about
* twice the sizes that the schematic's estimated loads needed. At ss_hot every plate then
* settles with the MSB step inside 8 ns, where the errors of the first sizes added to 0.34 LSB.
xb9 vdda vssa vrefp vrefn vin vg en enb b9 p9 cdac_bit wp=24u wn=8u ws=4u
xb8 vdda vssa vrefp vrefn vin vg en enb b8 p8 cdac_bit wp=12u wn=4u ws=2u
xb7 vdda vssa vrefp vrefn vin vg en enb b7 p7 cdac_bit wp=6u wn=2u ws=1u
xb6 vdda vssa vrefp vrefn vin vg en enb b6 p6 cdac_bit wp=3u wn=1u ws=0.6u
xb5 vdda vssa vrefp vrefn vin vg en enb b5 p5 cdac_bit wp=1.6u wn=0.6u ws=0.45u
xb4 vdda vssa vrefp vrefn vin vg en enb b4 p4 cdac_bit wp=1.2u wn=0.6u ws=0.45u
xb3 vdda vssa vrefp vrefn vin vg en enb b3 p3 cdac_bit wp=0.6u wn=0.3u ws=0.3u
xb2 vdda vssa vrefp vrefn vin vg en enb b2 p2 cdac_bit wp=0.6u wn=0.3u ws=0.3u
xb1 vdda vssa vrefp vrefn vin vg en enb b1 p1 cdac_bit wp=0.6u wn=0.3u ws=0.3u
xb0 vdda vssa vrefp vrefn vin vg en enb b0 p0 cdac_bit wp=0.6u wn=0.3u ws=0.3u
xbt vdda vssa vrefp vrefn vin vg en enb bt pt cdac_bit wp=0.6u wn=0.3u ws=0.3u

* shift capacitor and the two coarse correction units: never sampled, always driven
* bs moves 16 units once a slot, so it gets a little more drive than the single units. Its NMOS
* pair is 0.6 um so that ps, kicked below ground through its 16 units when the first decision
* after a full-scale sample drops the top plate, keeps its driver's gate to drain under 1.65 V.
xbs vdda vssa vrefp vrefn bs ps cdac_held wp=0.8u wn=0.6u
xqa vdda vssa vrefp vrefn qa pqa cdac_held
xqb vdda vssa vrefp vrefn qb pqb cdac_held

* top-plate reset to vcmt
* A narrow switch on a boosted gate. The reset loop must settle within 3 ns a time constant at
* ss_hot, and the same switch, off while the top plate is below ground in the first decision of
* a full-scale input, must leak less than 0.1 LSB at ff_hot. With its gate at vdda the switch
* needs about 10 um for the loop at ss_cold and leaks twice as much as this one. A stacked
* pair leaks as much as one switch of the same resistance, and the gate's fall leaves its middle
* node below ground to refill from the top plate. The gate reaches about vcmt + 0.9 vdda on
* the drawn booster, and 5 um then settles the loop at ss_cold.
xir1 vdda vssa rst rstn cdac_inv
xir2 vdda vssa rstn rston cdac_inv
xrb vdda vssa vcmt rston rstn rg cdac_boost
xr top rg vcmt vssa sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u

.ends cdac
