Design notes
============

Each note is a failure met while designing, with its cause and its fix. Figures are from the
schematic unless a note names the extracted array. Figures of the fixed design come from the benches
named in the README at the corner given; figures of a rejected circuit come from runs of the same
bench on a copy that is not kept.

Unit capacitor
--------------
The kit's Magic generator clamps cap_cmim to 2.0 µm. With wmin and lmin lowered to 1.2 µm and
cap_surround set to 0.03 µm, the MIM contact stays 1.14 µm wide and keeps its TopVia1. One unit and a
4×4 tile are DRC clean in the kit's KLayout deck and match their netlists in the kit's KLayout LVS
(``make unit-check``). The generator's default 0.6 µm spacing put the tile's TopMetal1 columns
1.41 µm apart, under the 1.64 µm of rule TM1.b, so the tile uses 0.9 µm. The unit is therefore
1.2 µm (about 2.35 fF).

Comparator bias current
-----------------------
The preamplifier tail came out near 190 µA instead of 150 µA, because the wide NMOS bias diode sat
in weak inversion at about 0.37 V and left more voltage across the resistor. A 1:1 NMOS mirror, a
12:1 PMOS tail mirror and a longer rppd resistor fixed it.

Comparator latch speed
----------------------
With the preamplifier output common mode at 0.61 V the PMOS latch had little gate drive and took
1.14 ns at tt. A lower tail current moved the level to about 0.46 V and the delay to about 0.7 ns.

Comparator noise band
---------------------
The preamplifier outputs had their own pole near 650 MHz, which gave about 0.21 mV of noise from the
preamplifier alone. A 50 fF cap_cmim across the outputs narrows the band to about 200 MHz (0.13 mV)
and also damps kickback.

Calibration DAC switches at ss_cold
-----------------------------------
A 1 µm NMOS at L = 0.13 µm measured 53 kΩ passing 0.5 V at ss_cold, because short devices in this
kit have a much higher threshold. The tree switches use L = 0.4 µm NMOS (9 kΩ) and L = 0.3 µm PMOS.

Bootstrap bottom plate below ground
-----------------------------------
At the start of tracking the boost capacitor's bottom plate floated while the capacitor charged vg,
reached -0.4 V and put up to 1.71 V across the start-up devices. A delayed release of a hold device
keeps the plate low until vg is up. The delay node first overshot to 1.55 V at ff_hot through the
gate coupling of long-channel inverters; a minimum inverter loaded by a 25 fF cap_cmim replaced them.

Bootstrap clamp overstress
--------------------------
The clamp node sat at vdda - VT, leaving 1.45 V across the clamp while vg was at vin + vdda. A PMOS
now holds that node at vdda during tracking. Peaks of about 1.4 V for tens of picoseconds remain at
every corner while switching, which is listed as open.

Sampling budget against the reset budget
----------------------------------------
The first sampling bench held the top plate through the 1.5 kΩ that the plan then allowed the reset
switch at ss_cold, and missed its row at ss_cold and ss_hot (0.84 LSB). That bench also compared
only the bottom plates with VIN, which is not the sampled error. The sampling bench now drives both
real cdac sides and bootstraps with a full-scale step between samples and compares the charge held
on the top plates with a sample taken after ten periods of quiet tracking. With the reset loop
below it meets its row at every corner.

Top-plate reset loop
--------------------
At ss_hot the 3 µm reset switch with its gate at vdda settled the precharge kick with τ ≈ 4.6 ns,
left the plates 2.2 mV apart at the sampling instant and gave E_9 = 46. At ss_cold the first
calibration slot read its terms as 199, 30, 22, 13 and 7. A plain switch wide enough for the loop
(about 10 to 15 µm) leaked 0.12 LSB in one bit cycle at ff_hot at a full-scale input, and a
stacked pair of the same resistance leaked as much while its middle node dropped to -0.13 V as the
gate fell. The switch is now 3 µm on a gate boosted to vcmt + vdda (0.42 kΩ at ss_hot, 0.39 kΩ at
ss_cold). The residue is below 0.006 LSB and the leakage below 0.04 LSB at every corner.

Booster start-up
----------------
The booster's capacitor charges only while rst is low. The sequencer held rst high through its
reset, so after power-up the first precharge ran with the switch's gate near vdda only, the offset
slot read a 167 LSB difference of the top plates, and every term clipped at tt, ss_cold and ss_hot
(256, 128, 64, 32, 16). rst is now low while the sequencer is in reset and rises with the first
slot, so the booster is charged by then.

Booster bottom plate
--------------------
At turn-on the booster capacitor's bottom plate floated and dipped to -0.3 V, which put about 1.6 V
across several devices. A device that holds it at vcmt from the buffered rst limits the dip to
-0.02 V.

Full-scale dip of the top plate
-------------------------------
The plan expected the top plate to fall to -0.09 V in the first decision of a full-scale input.
The comparator's input adds 0.3 to 0.45 pF to each top plate (array gain 0.84 to 0.90), so the dip
is -0.04 V at ss_cold and +0.02 V at ff_hot. At a true -0.09 V the 3 µm switch would leak about
0.18 LSB per bit cycle at ff_hot. If the comparator's input capacitance shrinks, reset_leakage
shows it.

Settling read against a saturated comparator
--------------------------------------------
With the comparator on the top plates, a full-scale MSB step drives its input pair hard to one
side, and the low-side device goes into triode. Its gate capacitance then relaxes over about 5 ns
and moves that top plate by about 10 mV, so a full-scale step read 4 to 6 LSB at 8 ns. That is a
capacitance that returns as the plates converge, not lost charge. The settling row now takes the
MSB step after a cycle at code 0, which steps each top plate into balance, where a slow DAC does
show and the decision is close.

Latch kickback at the sampling instant
--------------------------------------
The latch fires on the same falling edge as rst and kicks both plates by about 1 mV in common mode
before rst falls, which read as 0.15 LSB of residue. The residue bench reads the plates at that
clock edge.

Floating top plates at time zero
--------------------------------
Block benches that started with rst low had floating top plates at time zero, and their operating
point fell back to a transient one at ss_cold and ff_hot. They now start in reset.

Driver enables
--------------
The drivers' enables followed smp through two inverters and raced the bootstrap's fall of vg. In
the sampling bench at ss_hot they drew 13 fC from a 1.0 V input after the enable. They now wait
for smp low and for vg below the trip of an inverter built from the sampling switch's own NMOS
(0.35 to 0.47 V over the corners), and the input gives 0.02 fC (sampling_track, ss_hot).

Comparator offset bench
-----------------------
The first offset bench created no decision vector, because ngspice reads ``>`` in a ``let`` as an
output redirection. It uses the ``gt`` operator.

Sequencer reset flag
--------------------
A negative-edge register alone cannot raise rst at the start of cycle 0. rst is the AND of a
rising-edge flag (cycles 0 and 1) and the inverse of a negative-edge flag (mid-cycle 1 to mid-cycle
2), so it rises with cycle 0, falls in mid-cycle 1, and cannot glitch.

d_cosim vector order
--------------------
With Icarus, d_cosim maps the nodes of an instance's vector most significant bit first. The first
smoke test listed clk last, so the sequencer's clock input saw the comparator output and nothing
moved. The converter deck lists both vectors from the top bit down.

Converter run time
------------------
The first converter run at tt used 63 CPU minutes without reaching the end of calibration. The
Icarus shim of d_cosim passes only 32 bits a port, and the wrapper's 82-bit output port stalled it.
The wrapper now has four ports of at most 32 bits.

That left 15 to 22 CPU minutes a run at tt. With any XSPICE device ngspice lowers trtol to 1, and
the deck's 0.1 ns print step also capped the time step. The deck now sets ``xtrtol=7`` and a 1 ns
step. ``make step-check`` runs the deck both ways at tt and compares the top-plate difference at
every falling clock edge. On the present cells it took 7.6 against 22.8 CPU minutes (two runs side
by side), with equal codes and terms. At the 121 edges whose decisions are used the difference
moved by at most 0.008 LSB and no decision changed sign. The 30 edges that fire in reset or while
rst holds the plates moved by up to 0.14 LSB, the largest on the first edge, while the supplies
still ramp. Of what remains, the fast run's own accounting (rusage) puts 82% in device evaluation (the PSP MOS
models), 8% in factorisation and 3% in solves, and a quarter of all time points are rejected.

Converter operating point
-------------------------
The converter deck needed a DC operating point, which did not converge at ss_cold, ff_hot or on
mismatch seeds, and ngspice then silently fell back to a transient one. The deck now starts from
power-up as the macro does: ``.tran ... uic`` with VDDA, the references, VCMT and the inputs ramped
from zero in 20 ns, and rst_n released at 73 ns. The bootstraps get their first hold phase in the
first calibration precharge, long before the first conversion samples.

Decision voltages in a control block
------------------------------------
The first power-up run printed no decision voltages, because ``meas`` in a ``.control`` block
does not accept a difference such as ``v(a,b)``. The deck now measures a vector made with ``let``.

Converter deck parameters
-------------------------
The runner read the deck's .param values as plain numbers, so tconv=250n was missing and the first
complete run ended without figures. It now reads SPICE suffixes, with a test.

One analysis a d_cosim run
--------------------------
The Icarus image in d_cosim runs once per ngspice process, so a second analysis (a ``run`` in
``.control`` after the batch ``.tran``) reports that the VVP simulation has already run. The decks
with the sequencer hold exactly one ``.tran``.

Reset at time zero in Icarus
----------------------------
A variable initialiser on rst_n gives no falling edge at time zero, so the asynchronous reset never
fired and the flip-flops stayed unknown. The bench now drives rst_n from its initial block. In
ngspice the shim's first value does reset the sequencer.

Sampling instant at time zero
-----------------------------
Once rst was low in reset, Icarus saw its first value (unknown to low) as a falling edge, and the
sequencer wrapper logged a sampling instant at 0 ns. The wrapper now logs only a fall from high.

Plate coupling in the drawn array
---------------------------------
The first drawing of the capacitor array (``layout/cdac_array.tcl``) put the 13 spare sites in the
middle columns as dummy units on vssa and the TopMetal2 bus over a gap between live rows. In
``signoff extract`` every unit couples about 0.27 fF to the top plate besides its MIM, mostly from
the TopMetal1 over its own plate, and Magic also counts fringe to top plate metal up to 8 µm away
(``sidehalo 8``). A unit next to a spare's vssa TopMetal1, at the end of a column's strip or under
the bus therefore extracted a few aF away from the others, and the middle columns, where all of
these met, left bit 5 at −0.08 unit against the whole columns (its limit is 0.019 unit).

The spare sites now keep their plate on vssa but have no MIM, and the top plate's TopMetal1 runs on
over them. Whole rows of them lie inside the ring and under the bus, so every unit sees the same top
plate wiring around it. Every live site also has the same via stack and Metal3 bar, whatever its
track. Measured against the whole columns, bit 9 is now at −0.22 unit (the edge columns beside the
ring), and every other net is within its share of 0.3 unit.

Drawn plate and booster loads
-----------------------------
The first run of the converter rows on the extracted array (``signoff run signoff/slical.toml``)
failed at ss_cold and ss_hot. At ss_cold the reset residue was 8.3 LSB, the sampled charge error
8.5 LSB, the MSB step settled to 0.43 LSB and the stored terms sat 13/32 LSB from their prediction.
Two things had been underestimated in the schematic's wire loads. Each drawn plate carries about
0.7 times its MIM capacitance again in wiring, mostly to the vssa shield lines and along its tracks
(p9 about 0.83 pF against the 60 fF estimate), so the sampling switches and the MSB driver were
slow. The booster's gate node rg and its capacitor's top plate carry 13.5 fF and 7.6 fF, and its
pass gate pg fell slowly through the 0.3 µm xpgon, whose source rises with bb. For about a
nanosecond xrecharge, gated by the still low rg, drained the capacitor into vdda, so rg reached
only 1.25 V at ss_cold instead of about 1.42 V.

Edits of the extracted netlist at ss_cold showed what each change buys in the reset_residue bench:
a 5 µm reset switch and a larger booster capacitor brought the residue to 0.40 LSB, doubled
sampling switches to 0.055 LSB, and a 1 µm xpgon to 0.016 LSB with rg at 1.34 V. A weaker
xrecharge (0.3/0.5 µm) raised rg a little more but left the booster short of charge in the first
precharge, so it was not kept. The sampling switches are now twice as wide, the drivers of bits 9
and 8 half as wide again, the reset switch 5 µm, the booster capacitor 16 × 12 µm and xpgon and
xpghold 1 µm, in the schematic and the drawing alike.

Known answer on the drawn array
-------------------------------
On the extracted array the known-answer run first read E_9 only 30.3 above the prediction. The two
extra units were bare cap_cmim instances, while every drawn unit also has about 0.27 fF of wiring
to the top plate, so each extra unit weighed 0.9 of a drawn one. The bench now gives each extra
unit the mean wiring of the drawn units.

Crossings with a pending row
----------------------------
The first ``make crossings`` counted every converter run as failed, because ``signoff sim`` exits
non-zero when a row that is still pending (model_agreement) prints no figure. The runner now judges
a run by the figures it printed and fails it only when they are missing.

Sampling drive at the crossings
-------------------------------
``make crossings`` on the extracted array found the reset residue after a full-scale input step
at 0.066 LSB at ss, -40 C, 1.08 V with the passives at bcs, above the row's 0.05 LSB. The residue
there is the bottom plates still settling through the sampling switches, whose gate drive comes
from the bootstrap's capacitor, smaller at bcs and now loaded by the doubled switches and the drawn
vg rail. In an edit of that run's netlist a 7 µm reset switch gave 0.024 LSB and a larger
booster capacitor 0.037 LSB, while a 17 µm bootstrap capacitor (about 440 fF, from 14 µm) gave
0.004 LSB. The bootstrap capacitor is now 17 µm.

Switch row growth
-----------------
Widening the sampling switches and drivers made the switch row wider, and the first redraw failed
LVS twice. The row's fourth switch finger of bit 9 was left floating, because the input bar joined
the vin columns only as far as the old two-finger switch, and cal's drop line, placed 2 µm left of
the row, landed on the stub of ps coming down from the array and shorted the two. The vin bar now
runs to the last column of any switch, the extra plate columns join the first on Metal2, and
layout/cdac.tcl places cal's drop line clear of every array stub. DRC and LVS are clean again
(``signoff run signoff/cdac.toml``).

Model top plate at the offset slot
----------------------------------
The first model recorded each plate's level when rst fell and computed the top plate in a second
block woken by the same edge. Icarus ran the second block first, so the top plate kept the last
conversion's value, and in the offset slot nothing else moves before the first decision. With a
comparator offset of -5 mV the logic bench read E_9..E_5 = 77 23 -21 6 3 instead of 32 0 -32 0 0,
while a positive offset happened to give the right decision. The sampling block now sets the top
plate itself. The first 40-seed model run (Verilator) had the same fault.

Model speed
-----------
A code-density ramp of 41,200 conversions took 51 s in Icarus and 0.65 s in Verilator, with equal
codes once the noise was off (the two simulators draw different random numbers). The long records
run in Verilator (``make model`` builds build/model/model_bench), and the logic bench runs the
same sources in Icarus. In the first model bench Icarus's $isunknown flagged a concatenation of
known outputs as unknown, so the bench tests the reduction XOR of the outputs against x instead.

Comparator offset in every model run
------------------------------------
The model takes the comparator offset from the comparator_offset bench at the run's seed, and its
14 transients at a 5 ps step took 41 s of the 50 s that the block simulations needed. A 20 ps step
limit brought them to 12 s and moved the offset at tt from +0.04 to -0.06 mV, and not at all at
the first seed. The bench keeps the 20 ps limit.

Block values broken by ngspice's notes
--------------------------------------
In the first 40-seed model run 9 seeds failed with lines such as ``calp6 = 1.87Note: Starting
dynamic gmin stepping``. ngspice writes its notes to stderr, which landed inside a printed number in
the shared log. The block simulations now keep the two streams in separate files and parse only
the printed values.

Known answer through the model
------------------------------
With two bare units added to bit 9's plate the model read E_9 only 28 to 29 above its own value,
because every drawn unit also carries about 0.27 fF of wiring to the top plate (the transistor
bench met the same thing). The model's extra units now carry the mean wiring of a sampled unit. The
inputs for codes 510 and 513 were first the ideal code centres, and three of 40 seeds converted them
2 codes apart in that run, which also had the top-plate fault above. They are now the centres that
the model's own calibrated ramp finds, and every seed gives 3.

Logic bench that checked nothing
--------------------------------
The first version of the logic bench selected its checks with a case statement on a string, which
Icarus does not support, so it skipped every check and still printed zero failures. The bench now
also prints the number of checks it made, and the runner requires it to equal the length of the
case's list.

Sequencer in the stock flow
---------------------------
The flow's own Verilog reader stops at the first function with a return statement, so the RTL is
read with slang. With the platform's routing tracks and global-routing script the sequencer routed
clean but took 8 min 12 s (14.3 CPU minutes). The platform's track script swaps the 0.42 and 0.48 µm
pitches of the technology LEF on Metal1 to Metal4, and tracks that follow the LEF brought the run to
3 min 29 s. A global-routing layer adjustment of 0.3 saved a tenth more. Synthesis maps for area,
which gave 18.5k µm² of cells against 23.3k µm² and 0.80 ns of setup slack against 0.65 ns.

CI time of the model benches
----------------------------
The first CI run with the model used 205 CPU minutes, about 105 minutes on a 2-core machine. Each
model run took about 30 s of block simulations, and the cal DAC deck alone took 10 s of that: it
held a comparator ahead of the cal DAC so that the resistors would draw the converter's own
mismatch, and the latch made every one of its 32 operating points fall back to gmin stepping.
Without it the deck takes 0.5 s, and the cal DAC's levels are drawn afresh, which moves them by far
less than a step. The offset bench now starts its bisection at ±10 mV (about 12 σ) and stops after
9 steps (0.04 mV), which saves 3 of its 14 transients.

The sampling_track and reset_residue benches took 6 and 3.5 CPU minutes a corner, because their
20 ps output step also limited the internal step, and the planted bootstrap fault runs sampling_track
again at every corner. A 100 ps step limit gave the same figures within 0.0003 LSB (tracking) and
0.0001 LSB (residue), and the leakage within 0.003 LSB (0.031 against 0.034 at ff_hot), in 2.6 and
1.5 minutes. The same limit moved cdac_settle's figure by up to 0.007 LSB, because it follows the
reference's ringing through 1 nH, so that bench keeps its 20 ps. With these changes CI took 157 CPU
minutes (1671 s on 8 cores) with the same verdicts.

Model noise that reached no decision
------------------------------------
The model drew its comparator noise and its kT/C with ``$dist_normal``. Under Verilator the seed
of that call is not written back when nothing else reads it, so every decision got the same draw,
the offset slot cancelled it, and the calibrated DNL and SNDR of the datasheet came out noiseless
(0.094 LSB worst over the 40 seeds, 61.45 dB). The noise now comes from an xorshift64* generator
with Box-Muller (model/gaussian_source.sv) whose state the model keeps in a plain variable. Icarus
and Verilator give the same draws from the same seed (tests/test_noise.py), and model_noise shows
at every corner that the draws reach the codes with the predicted spread.

Terms read before they were written
-----------------------------------
The model bench printed the stored terms as soon as cal_done rose. Verilator may run that line
before the registers of the same edge are written, and printed E_5 as 0 at every seed. The bench
now reads the terms on the next falling edge, as the cosim wrapper does, and a known answer on
bit 5 guards it at every corner.

Known answers that need the cal DAC
-----------------------------------
A unit more across bit 5 on each side moves E_5 by 31, not 32: the unit also lowers bits 9 to 6's
terms by 16, 8, 4 and 2, and the recursion gives half their sum back. Two units on each side would
move it by 62. Both this and the two-unit answer on bit 9 are whole steps of the search's coarse
bits, so with the cal DAC string's ends swapped they still read 31 and 32, and the planted cal DAC
fault got through every short model row. It was caught only by dnl_yield, which reruns 40 seeds
of block simulations. A third answer, one unit across bit 9 on the P side only (E_9 moves by 8, a
quarter of a coarse step), needs the cal DAC's codes and reads 1 with the fault (model_sndr at
tt), so the fault now aims at that row.

Device stress bench
-------------------
The first device_stress runs (extracted cdac, schematic bootstrap, cal DAC and comparator) met the
1.65 V row at every corner, with little room at the top of the supply. At ff_hot the closest pair
was bs's driver NMOS, 1.643 V from gate to drain while the first decision after a full-scale
sample kicks ps to -0.32 V through its 16 units, and at ff, 85 C, 1.32 V with the passives at wcs
it reached 1.648 V. The NMOS pair of bs's driver is now 0.6 µm instead of 0.3 µm in the schematic
and the drawing (cdac still DRC clean and LVS matched), which holds ps closer to ground: the same
corners now give 1.606 V and 1.602 V, and the closest device is the cal DAC P tree's last PMOS
switch (1.632 V at ff, -40 C, 1.32 V, gate to source, with calp kicked below ground through the cal
unit). At tt the largest is 1.493 V.

Icarus and constant selects
---------------------------
Every Icarus build of the sequencer printed five "sorry: constant selects in always_* processes"
lines, for part selects of trial, dp and trial_next inside the next-state block and a part select
of a local inside the correction function. The fields are now continuous assignments of their own
and the function returns a five-bit local, so Icarus builds it without a message.

Converter by hand
-----------------
On a fresh clone ``make converter`` ran for 8 minutes without a word and then stopped, because the
model that the run compares at its end was not among its prerequisites. The target now builds the
model too, the run checks for ngspice, vvp, the sequencer image, the model and the kit before it
starts, and it reports each calibration slot, the terms, each code and each background result as
the sequencer's log records them.

Package calls in Icarus
-----------------------
The background step makes every model block load its parameters again from a second file. The
first version set a package variable from the bench and called a void package function, and the
logic bench's term check took the wanted terms as an unpacked array argument. Icarus refuses all
three (a syntax error and "subroutine ports with unpacked dimensions are not yet supported"). The
package now has a function that checks the new file opens and returns a bit, and the wanted terms
are the bench's own array.

Background terms and the rounding
---------------------------------
The terms are recomputed from the six result words in one step, each written out as a sum of the
residues with weights 16, 8, 4, 2 and 1 in 1/512 of 1/32 LSB and rounded half up once at the end.
For words without fraction this equals the power-up recursion, which rounds each halving half up,
in every one of 2000 random sets of results within ±60 of 512 (tests/test_logic_bench.py); the
logic bench's held rounds on unchanged results leave every term as it was. Over the whole
0 to 1023 range one set in 300,000 differs, where a term saturates at ±511 and the two clip at
different steps. The recompute and the six word updates take the sequencer from 117 to 205
flip-flops and from 18,500 to 43,100 µm² of cells (make logic-flow), with 0.74 ns of setup slack left.

Vias lost off the grid
----------------------
The first drawings of the bootstrap and the comparator failed LVS with nets split in two (smpb,
phi and delay1 in the bootstrap, clk_bar and clk_latch in the comparator). Terminal and cut
centres taken from the middle of the generators' label boxes fell half-way between 5 nm grid
points, Magic rounded the 0.2 µm cuts to 0.195 µm and wrote no Via1 or Via2 there. Every edge is
now snapped to the 5 nm grid before it is painted.

Bent bias resistor
------------------
The kit's Magic generator draws a bent rppd whose second contact head fails Rppd.a, Rppd.b,
Rppd.e, pSD.n and Sal.e. The comparator's bias resistor is now eight straight stripes of 12.85 µm
in series, joined in Metal1, and the schematic follows. The kit's model took the old device with
one bend as two 52 µm segments, 104 µm in all, and the stripes match it within 0.01 %. Magic
writes rppd without EXTBlock, so the comparator script adds it through a mask-hint property with
0.65 µm of margin beyond each head (0.61 µm missed Rppd.d), and the cal DAC script reads a
one-rectangle EXTBlock cell back into the layout.

Comparator offset from the wiring
---------------------------------
On the first drawn comparator the delay bench printed no figure at any corner, because the drawing
alone gave an offset of -1.78 mV and the -1 mV decision never came. latch_n carried 1.28 fF more
wiring than latch_p and sat closer to clk_latch. Scratch runs gave about 1.5 mV per fF of load
difference on the latch outputs and 4 mV per fF of extra clock coupling to one of them. With the q
and qb risers mirrored, the cross-coupled rows between vssa shields and latch risers of equal
length, the offset without mismatch is -0.02 mV. The input capacitances first differed by 4.3 fF,
because the inp bus ran beside the latch's pre_n gates; shields beside both buses and a mirrored
pre_p track brought the difference to 0.28 fF.

Cal DAC settling on the drawn trees
-----------------------------------
The first drawn cal DAC missed caldac_settling at ss_cold (0.0183 LSB) and ss_hot (0.0175 LSB).
Each control's true and complement tracks ran 0.25 µm apart over about 300 µm and coupled 62 fF,
which a minimum buffer drives twice because the two always move apart. Spread tracks gave 0.0101
LSB, and a layout in which s and sb never run side by side gave 0.0088 LSB. Long Metal3 straps of
the upper tree levels also coupled to their own controls (calp to c4b 1.45 fF); with those straps
on Metal5 the worst corner is 0.0069 LSB. Fifteen M2.c1 errors in the buffers came from Metal2
ending flush with its Via1, and 64 M4.b and V4.b errors from strap ends and a riser 0.02 µm apart.

Dummy units in the spare sites
------------------------------
The array's spare rows at the ends and across the middle had no MIM, so the dummy ring touched the
live units only at the left and right. Rows 1 and 35 now belong to the ring and row 18 is a row of
dummy units with its own TopMetal1 on vssa, joined to the ring. The top plate's TopMetal1 columns
stop 1.7 µm short of it and reach the TopMetal2 bus through a TopVia2 at each end next to row 18.
Twelve spare sites of the middle columns lie beside those rows and are covered by the dummy
TopMetal1; the thirteenth moved from row 22 to row 33, beside the ring. A unit at the end of a
column strip loses about 46 aF to the top plate next to the ring and 18 aF next to the dummy row,
which first left bit 5 at -0.039 unit against about 0.019 for its share, so bits 5 and 4 swap two
sites and bit 5 has one end of each kind in each column (-0.016 unit). Without more, bit 9 was at
0.256 unit at tt and 0.282 at ff_hot; a 2 µm TopMetal2 strip over the gap between the ring and each
edge column brings it to 0.0045 unit, for 16.7 fF more on the top plate (172.6 fF in all). The
first build shorted top to vssa, because Magic reopened the cdac_array.mag that an earlier run had
left behind and painted over it; the script now deletes its cells before loading them.

Planted faults on drawn blocks
------------------------------
With the bootstrap and the cal DAC drawn, the converter simulates their extractions, so the planted
boost-capacitor and cal DAC faults, which patched only the schematics, would no longer change a
simulated circuit. Each patch now changes the layout script and the schematic alike (a 1.7 µm
boost capacitor; vrefp and vrefn swapped at the string's ends and at the trees' end inputs), and
its fault entry rebuilds that block's layout, so LVS still matches and the row fails.

Bootstrap gate-drive budget
---------------------------
The bootstrap's own row holds vg - VIN at the sampling instant, the smallest over VIN = 0, 0.5
and 1.0 V, to 0.76 V at every corner. The figure comes from the sampling row (0.25 LSB after a
full-scale step) at its weakest corner, ss_cold, where the side tracking 1.0 V has the least
overdrive because the switch threshold is highest at -40 C and carries the body effect. Narrowing
the boost capacitor on the schematic (``signoff sim signoff/slical.toml sampling_track --corner
ss_cold`` beside bootstrap_track) gave:

.. list-table::
   :header-rows: 1

   * - boost capacitor width
     - vg - VIN
     - sampled charge error
   * - 17 µm
     - 0.881 V
     - 0.009 LSB
   * - 12 µm
     - 0.813 V
     - 0.035 LSB
   * - 10 µm
     - 0.770 V
     - 0.136 LSB
   * - 9.4 µm
     - 0.754 V
     - 0.239 LSB
   * - 9 µm
     - 0.743 V
     - 0.362 LSB

At 8 µm ss_hot gave 0.26 LSB against 1.18 LSB at ss_cold, which confirms ss_cold as the weakest
corner. The row just holds at 0.754 V, so the floor is 0.76 V. It is a floor for sampling only:
the reset residue after a full-scale step needed the 17 µm capacitor (see the crossings note above).
The bench loads vg with the eleven sampling switches of one cdac side and the vg wiring of the
extracted cdac typed in (14.05 fF to vin and the sampled plates, 18.26 fF to fixed nodes), which
must follow any redrawing of the cdac's switch row.

Background results on the schematics
------------------------------------
``make converter`` on a fresh clone (tt, schematics, no wiring) gave background results 4 and
3/32 LSB above the power-up ones: the offset 513 against 509 and bit 9 513 against 510, over the
background_results row of 2. On the extracted blocks the two are equal at every corner and seed of
the CI run. Two runs of the same schematic deck by hand looked for the cause. With the power-up
moved 1 µs later the power-up results stayed 509 and 510 (offset 512 and bit 9 513 in the
background), so the supplies and bias still settling at power-up are not the cause. With the top
plates' common mode printed beside their difference at every decision, the power-up and
background offset slots present the comparator with the same input: the difference within 0.1 µV
and the common mode within 1 µV, at the sampling edge and at the search's first decision. There the
input is 7 µV, and the two slots resolve it in opposite directions, so the two searches start at
-13.3 and +13.3 mV and approach from opposite sides, ending at residues of -0.148 and +0.059 mV.
In a noiseless transient only the comparator's state before the slot can make that difference, so
its threshold on the schematic depends on its history by about 0.2 mV, less than its noise
(0.22 mV rms, comparator_noise at tt on the extracted comparator in the CI run). The comparator's
memory was not measured by a bench of its own. Nothing was changed: the row is judged on the
extracted blocks, which are what the converter is built from, and there both results are equal;
the model's comparator noise is what the background average is sized against.

CI time on two cores
--------------------
The CI run at commit 6c8efce took 1670 s on 8 cores. Run again on the same commit under
``taskset -c 0,1`` (signoff sizes its pool from the cores it may use), it took 5985 s, inside the
120 minutes of a 2-core machine by 20 minutes. To win some of that back, the device-stress deck,
which keeps a 20 ps step limit over its 375 ns, was run by hand at 50 and 100 ps on the CI run's
own tt and ff_hot decks (every block extracted). The largest figure moved by at most 1.2 mV (1.4861 against 1.4849 V at tt,
1.5839 against 1.5837 V at ff_hot), but single cal DAC devices, whose nodes ring while the trees
switch, moved by up to 56 mV at 50 ps and 58 mV at 100 ps. A step that loses a device's peak by
that much could hide one that approaches the rating, so the bench keeps 20 ps.
