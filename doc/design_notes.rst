Design notes
============

Each note is a failure met while designing, with its cause and its fix.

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
The sampling bench holds the top plate through the 1.5 kΩ that the architecture allows the reset
switch at ss_cold. With that resistance the bottom plates are 0.84 LSB from VIN at the sampling
instant at ss_cold and ss_hot, against 0.25 LSB. The same bench with 1.1 kΩ gives 0.23 LSB, so the
reset switch needs about 1.1 kΩ or less. This is open.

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
The wrapper now has four ports of at most 32 bits, and the run at nominal tt completes in 12.4 CPU
minutes on a loaded machine.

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
