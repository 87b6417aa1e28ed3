* cdac_row: the cdac subcircuit of spice/cdac.spice without the array units and wire loads
* Plates and the top plate are ports. Internal nodes are named after their instance.

.SUBCKT cdac_row vdda vssa vrefp vrefn vcmt vin vg rst smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bs qa qb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt ps pqa pqb top

* slice b9
M1 b9_bn b9 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M2 b9_bn b9 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M3 p9 b9_bn b9_mp vdda sg13_lv_pmos W=12u L=0.13u
M4 b9_mp enb vrefp vdda sg13_lv_pmos W=12u L=0.13u
M5 p9 b9_bn b9_mn vssa sg13_lv_nmos W=4u L=0.13u
M6 b9_mn en vrefn vssa sg13_lv_nmos W=4u L=0.13u
M7 p9 vg vin vssa sg13_lv_nmos W=2u L=0.13u

* slice b8
M8 b8_bn b8 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M9 b8_bn b8 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M10 p8 b8_bn b8_mp vdda sg13_lv_pmos W=6u L=0.13u
M11 b8_mp enb vrefp vdda sg13_lv_pmos W=6u L=0.13u
M12 p8 b8_bn b8_mn vssa sg13_lv_nmos W=2u L=0.13u
M13 b8_mn en vrefn vssa sg13_lv_nmos W=2u L=0.13u
M14 p8 vg vin vssa sg13_lv_nmos W=1u L=0.13u

* slice b7
M15 b7_bn b7 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M16 b7_bn b7 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M17 p7 b7_bn b7_mp vdda sg13_lv_pmos W=3u L=0.13u
M18 b7_mp enb vrefp vdda sg13_lv_pmos W=3u L=0.13u
M19 p7 b7_bn b7_mn vssa sg13_lv_nmos W=1u L=0.13u
M20 b7_mn en vrefn vssa sg13_lv_nmos W=1u L=0.13u
M21 p7 vg vin vssa sg13_lv_nmos W=0.5u L=0.13u

* slice b6
M22 b6_bn b6 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M23 b6_bn b6 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M24 p6 b6_bn b6_mp vdda sg13_lv_pmos W=1.5u L=0.13u
M25 b6_mp enb vrefp vdda sg13_lv_pmos W=1.5u L=0.13u
M26 p6 b6_bn b6_mn vssa sg13_lv_nmos W=0.5u L=0.13u
M27 b6_mn en vrefn vssa sg13_lv_nmos W=0.5u L=0.13u
M28 p6 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b5
M29 b5_bn b5 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M30 b5_bn b5 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M31 p5 b5_bn b5_mp vdda sg13_lv_pmos W=0.8u L=0.13u
M32 b5_mp enb vrefp vdda sg13_lv_pmos W=0.8u L=0.13u
M33 p5 b5_bn b5_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M34 b5_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M35 p5 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b4
M36 b4_bn b4 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M37 b4_bn b4 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M38 p4 b4_bn b4_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M39 b4_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M40 p4 b4_bn b4_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M41 b4_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M42 p4 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b3
M43 b3_bn b3 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M44 b3_bn b3 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M45 p3 b3_bn b3_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M46 b3_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M47 p3 b3_bn b3_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M48 b3_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M49 p3 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b2
M50 b2_bn b2 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M51 b2_bn b2 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M52 p2 b2_bn b2_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M53 b2_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M54 p2 b2_bn b2_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M55 b2_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M56 p2 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b1
M57 b1_bn b1 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M58 b1_bn b1 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M59 p1 b1_bn b1_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M60 b1_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M61 p1 b1_bn b1_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M62 b1_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M63 p1 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice b0
M64 b0_bn b0 vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M65 b0_bn b0 vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M66 p0 b0_bn b0_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M67 b0_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M68 p0 b0_bn b0_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M69 b0_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M70 p0 vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* slice bt
M71 bt_bn bt vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M72 bt_bn bt vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M73 pt bt_bn bt_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M74 bt_mp enb vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M75 pt bt_bn bt_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M76 bt_mn en vrefn vssa sg13_lv_nmos W=0.3u L=0.13u
M77 pt vg vin vssa sg13_lv_nmos W=0.3u L=0.13u

* held slice bs
M78 bs_bn bs vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M79 bs_bn bs vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M80 ps bs_bn bs_mp vdda sg13_lv_pmos W=0.8u L=0.13u
M81 bs_mp vssa vrefp vdda sg13_lv_pmos W=0.8u L=0.13u
M82 ps bs_bn bs_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M83 bs_mn vdda vrefn vssa sg13_lv_nmos W=0.3u L=0.13u

* held slice qa
M84 qa_bn qa vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M85 qa_bn qa vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M86 pqa qa_bn qa_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M87 qa_mp vssa vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M88 pqa qa_bn qa_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M89 qa_mn vdda vrefn vssa sg13_lv_nmos W=0.3u L=0.13u

* held slice qb
M90 qb_bn qb vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M91 qb_bn qb vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M92 pqb qb_bn qb_mp vdda sg13_lv_pmos W=0.6u L=0.13u
M93 qb_mp vssa vrefp vdda sg13_lv_pmos W=0.6u L=0.13u
M94 pqb qb_bn qb_mn vssa sg13_lv_nmos W=0.3u L=0.13u
M95 qb_mn vdda vrefn vssa sg13_lv_nmos W=0.3u L=0.13u

* driver enables
M96 smpn smp vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M97 smpn smp vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M98 vg vdda vgsense vssa sg13_lv_nmos W=0.3u L=0.13u
M99 vglow vgsense vssa vssa sg13_lv_nmos W=2u L=0.13u
M100 vglow vgsense vdda vdda sg13_lv_pmos W=0.3u L=1u
M101 ready smpn vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M102 ready vglow vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M103 ready smpn ready_mid vssa sg13_lv_nmos W=0.6u L=0.13u
M104 ready_mid vglow vssa vssa sg13_lv_nmos W=0.6u L=0.13u
M105 en ready vdda vdda sg13_lv_pmos W=2u L=0.13u
M106 en ready vssa vssa sg13_lv_nmos W=1u L=0.13u
M107 enb en vdda vdda sg13_lv_pmos W=4u L=0.13u
M108 enb en vssa vssa sg13_lv_nmos W=2u L=0.13u

* top-plate reset and its gate booster
M109 rstn rst vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M110 rstn rst vssa vssa sg13_lv_nmos W=0.3u L=0.13u
M111 rston rstn vdda vdda sg13_lv_pmos W=0.6u L=0.13u
M112 rston rstn vssa vssa sg13_lv_nmos W=0.3u L=0.13u
C1 boost_bt boost_bb cap_cmim w=12u l=12u
M113 vdda rg boost_bt boost_bt sg13_lv_pmos W=0.5u L=0.13u
M114 boost_bb rstn vssa vssa sg13_lv_nmos W=1u L=0.13u
M115 vcmt rg boost_bb vssa sg13_lv_nmos W=1u L=0.13u
M116 vcmt rston boost_bb vssa sg13_lv_nmos W=1u L=0.13u
M117 rg boost_pg boost_bt boost_bt sg13_lv_pmos W=1u L=0.13u
M118 boost_pg rston vdda vdda sg13_lv_pmos W=0.3u L=0.13u
M119 boost_pg rston boost_bb vssa sg13_lv_nmos W=0.3u L=0.13u
M120 boost_pg rg boost_bb vssa sg13_lv_nmos W=0.3u L=0.13u
M121 rg vdda boost_rc vssa sg13_lv_nmos W=1u L=0.13u
M122 boost_rc rstn vssa vssa sg13_lv_nmos W=1u L=0.13u
M123 top rg vcmt vssa sg13_lv_nmos W=3u L=0.13u

.ENDS cdac_row
