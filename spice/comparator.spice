* slical comparator
.subckt comparator vdda vssa vrefp inp inn clk dec

* bias
* XRBIAS is drawn as eight straight stripes in series, because the bent rppd of the kit's Magic
* generator fails DRC. At 12.85 um a stripe they give the resistance of the single w=0.5u l=52u b=1
* device (about 54 kohm, 12 uA at tt from the 1.0 V reference) within 0.01 %, extra heads included.
XRBIAS1 vrefp rbias1 vssa rppd w=0.5u l=12.85u b=0
XRBIAS2 rbias1 rbias2 vssa rppd w=0.5u l=12.85u b=0
XRBIAS3 rbias2 rbias3 vssa rppd w=0.5u l=12.85u b=0
XRBIAS4 rbias3 rbias4 vssa rppd w=0.5u l=12.85u b=0
XRBIAS5 rbias4 rbias5 vssa rppd w=0.5u l=12.85u b=0
XRBIAS6 rbias5 rbias6 vssa rppd w=0.5u l=12.85u b=0
XRBIAS7 rbias6 rbias7 vssa rppd w=0.5u l=12.85u b=0
XRBIAS8 rbias7 nbias vssa rppd w=0.5u l=12.85u b=0
XMNB nbias nbias vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide diode, low Vgs leaves most of vrefp across the resistor
XMNM pbias nbias vssa vssa sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1:1 copy of the diode
XMPB pbias pbias vdda vdda sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; unit of the tail mirror

* preamplifier
XMPT tail pbias vdda vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; 12 units, 150 uA at tt, wide for a small Vdsat
XMPIP pre_n inp tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; weak inversion for gm, noise and tail headroom
XMPIN pre_p inn tail tail sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; matched to XMPIP
* Each load is split into two stripes in series, so that the pair can be drawn common-centroid. At
* 11.365 um a stripe they give the 6 kohm of one l=23u stripe (gain near 5.5, output common mode
* near 0.45 V).
XRLP1 pre_n rlp_mid vssa rppd w=1u l=11.365u b=0
XRLP2 rlp_mid vssa vssa rppd w=1u l=11.365u b=0
XRLN1 pre_p rln_mid vssa rppd w=1u l=11.365u b=0 ; matched to XRLP
XRLN2 rln_mid vssa vssa rppd w=1u l=11.365u b=0
XCBW pre_p pre_n cap_cmim w=5.8u l=5.8u ; 50 fF across the outputs limits the noise band to about 200 MHz

* clock input
XMCK1N clk_bar clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small input load for the logic
XMCK1P clk_bar clk vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; balanced edges
XMCK2N clk_latch clk_bar vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives five gates of the latch
XMCK2P clk_latch clk_bar vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced edges

* StrongARM latch, evaluates while clk is low
XMLT latch_tail clk_latch vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; switch, keeps the input pair source near vdda
XMLIP xp pre_n latch_tail vdda sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; longer than minimum for matching, its offset is divided by the preamplifier gain
XMLIN xn pre_p latch_tail vdda sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matched to XMLIP
XMLCPP latch_p latch_n xp vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cross pair, half the input width
XMLCPN latch_n latch_p xn vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cross pair
XMLCNP latch_p latch_n vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cross pair, NMOS mobility
XMLCNN latch_n latch_p vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cross pair
XMLRP latch_p clk_latch vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset low within the high phase
XMLRN latch_n clk_latch vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset low
XMLRXP xp clk_latch vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset low, clears the memory of the last decision
XMLRXN xn clk_latch vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset low

* NOR SR latch, holds while both latch outputs rest low
XMSQN1 q latch_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, light load on the latch
XMSQN2 q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XMSQP1 q_stack latch_n vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair, twice the NMOS
XMSQP2 q qb q_stack vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair
XMSBN1 qb latch_p vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, light load on the latch
XMSBN2 qb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XMSBP1 qb_stack latch_p vdda vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair, twice the NMOS
XMSBP2 qb q qb_stack vdda sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair

* output buffer
XMBN dec qb vssa vssa sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 10 fF of logic input and wire
XMBP dec qb vdda vdda sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; balanced edges

.ends comparator
