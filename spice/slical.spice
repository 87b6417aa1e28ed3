* slical: two sides of the array with their bootstraps, the calibration DAC and the comparator

.subckt slical vdda vssa vrefp vrefn vcmt inp inn clk rst smp
+ dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ c4 c3 c2 c1 c0 dec

* comparator first
* The kit draws mismatch in netlist order, so the comparator benches, which also place it first,
* see the same comparator offset as this netlist at a seed.
xcmp vdda vssa vrefp topp topn clk dec comparator

* calibration DAC
xcd vdda vssa vrefp vrefn c4 c3 c2 c1 c0 calp caln caldac

* sampling gates
xbp vdda vssa inp smp vgp bootstrap
xbn vdda vssa inn smp vgn bootstrap

* arrays; dp and dn are {qb, qa, bs, bt, b9..b0}
xdp vdda vssa vrefp vrefn vcmt inp vgp rst smp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dp10 dp11 dp12 dp13 calp topp cdac
xdn vdda vssa vrefp vrefn vcmt inn vgn rst smp dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dn10 dn11 dn12 dn13 caln topn cdac

* reference decoupling, 10.8 pF: the MSB step takes about 0.6 pC from vrefp, so the
* droop stays near 55 mV and the bench's 10 Ohm and 1 nH restore it within a few ns
xdr1 vrefp vrefn cap_cmim w=30u l=30u
xdr2 vrefp vrefn cap_cmim w=30u l=30u
xdr3 vrefp vrefn cap_cmim w=30u l=30u
xdr4 vrefp vrefn cap_cmim w=30u l=30u
xdr5 vrefp vrefn cap_cmim w=30u l=30u
xdr6 vrefp vrefn cap_cmim w=30u l=30u
xdr7 vrefp vrefn cap_cmim w=30u l=30u
xdr8 vrefp vrefn cap_cmim w=30u l=30u

.ends slical
