# slical

slical is a 10-bit, 4 MS/s fully differential SAR ADC macro on IHP SG13G2 for the I/Q baseband of a
narrowband receiver. At reset it measures the ratio error of each of the five upper binary
capacitors (bits 9 to 5) of its cap_cmim arrays against the sum of the smaller ones, stores the
errors as signed words, and subtracts them during every conversion through a resistor-string
calibration DAC coupled onto each top plate by one unit capacitor. This is the classic self-calibration
of a capacitor-array SAR (Lee, *Self-Calibration Techniques for Successive Approximation
Analog-to-Digital Converters*, sections 3.6 and 6.1). The unit capacitor is 1.2 µm (about 2.35 fF).
At the kit's matching this array already meets the DNL limit uncalibrated. The calibration takes
out the strays of the drawn array, but a single measurement at power-up also stores about 2/32 LSB
of comparator noise in each term, so at this unit size the power-up calibration alone does not
improve the DNL: over 40 seeds at 1.08 V the model gives 0.197 LSB mean and 0.422 LSB worst after
the power-up calibration, against 0.179 and 0.438 LSB uncalibrated. 32 background rounds, with
bg_req held high for 96 µs after cal_done, bring it to 0.084 LSB mean and 0.141 LSB worst
(model_yield, tt at 1.08 V, seeds 1 to 40, in the CI run at commit 6c8efce; the datasheet, section
*What the calibration buys*).

```
 INP ─┬─[bootstrap P]─ vgp ─┐                      ┌──────────────┐
      └─────────────────────┴─[cdac P]── topp ────►│  comparator  ├─► dec ─┐
 INN ─┬─[bootstrap N]─ vgn ─┐ ▲ calp               │ preamp +     │        │
      └─────────────────────┴─[cdac N]── topn ────►│ StrongARM    │        │
                              ▲ caln               └──────▲───────┘        │
             VREFP,VREFN ─[caldac]◄─ cal[4:0]              CLK             │
   rst, smp, dp[13:0], dn[13:0], cal[4:0] ◄──────── sequencer (SV) ◄── clk, rst_n
```

A conversion takes 12 cycles of a 48 MHz clock, two to sample and ten to decide. The bench supplies
VREFP = 1.0 V, VREFN = 0 V, VCMT = 0.4 V and the clock. The differential full scale is ±1.0 V, so one
LSB is 1.953 mV.

During a conversion the running sum S of the stored terms (in 1/32 LSB) is applied in two parts. Its
nearest multiple of 32 moves two coarse correction units of one unit capacitor each (qa and qb, at
rest qa up and qb down on P), and the remainder drives the calibration DAC. Together they correct
about ±1.5 LSB, which leaves room for the mismatch and for the strays of the drawn array.

## Blocks

| cell | file | contents |
|---|---|---|
| `bootstrap` | spice/bootstrap.spice, layout/bootstrap.tcl | bootstrapped gate generator for one side's sampling switches; drawn in Magic |
| `cdac` | spice/cdac.spice, layout/cdac.tcl | one side: 1043 unit cap_cmim as binary trees (bits 9 to 0, bt, cal unit, 16-unit shift bs, coarse units qa and qb), sampling switches, gated plate drivers whose enables wait for vg to fall, top-plate reset switch on a boosted gate; drawn in Magic |
| `caldac` | spice/caldac.spice, layout/caldac.tcl | 32 rppd segments and two 5-bit transmission-gate trees built from 2:1 selectors (P takes the code, N its complement); drawn in Magic |
| `comparator` | spice/comparator.spice, layout/comparator.tcl | rppd-referenced bias, PMOS-input preamplifier, StrongARM latch resting low, NOR SR latch; drawn in Magic |
| `slical` | spice/slical.spice | top level: two bootstraps, two cdacs, the caldac, the comparator, 10.8 pF reference decoupling |
| `sequencer` | rtl/sequencer.sv | calibration slots, background slots with averaged result words, SAR, correction sum split into coarse units and cal code, registered outputs; through the kit's stock OpenROAD flow by flow/ |
| model | model/*.sv | real-number model of the converter: each array side's charge equation, the cal DAC's level at every code, the comparator with offset and noise, kT/C, around the same sequencer RTL |

Two details depart from the plan. The top-plate reset switch sits on a gate boosted to VCMT + VDDA,
because a plain switch wide enough to settle the reset loop leaked too much at ff_hot. Its booster
charges while rst is low, so the sequencer holds rst low in reset rather than high, and the first
precharge after reset already finds the booster charged. The design notes give the runs behind both.

## Background recalibration

The power-up calibration measures each term once and so stores the comparator's noise with it.
While the converter runs, a high bg_req at the end of a conversion turns the next slot into a
background slot. It is a calibration slot like those at power-up (precharge, then the 10-step
search) and measures the next of the offset and bits 9 to 5, in that order, from the offset after
every reset. Its result X updates that measurement's word, W ← W + (16·X − W)/16 rounded half up,
a first-order average over about 16 results. At the start of the slot after next, the terms are
recomputed from the words (E_9 = R_9/2 and E_k = (R_k − ΣE_i)/2 with R_k = W_O − W_k, carried
exactly and rounded half up once at the end), so no conversion sees its terms change. A background
slot takes the place of one conversion: valid does not pulse and code holds, and the slot after it
always converts. bg_req is ignored before cal_done.

| pin | direction | meaning |
|---|---|---|
| bg_req | in | read on the last cycle of every conversion once cal_done is high; high asks for a background slot next |
| result[9:0] | out | result of the last calibration slot, power-up or background, in 1/32 LSB, registered at its end |

With bg_req held high every other slot converts (2 MS/s), a round of six updates takes 12 slots
(3 µs) and the average settles to 1/e in 16 rounds (48 µs). One request in 64 conversions costs
1/64 of the samples, and a round then takes 96 µs. The six words and the recompute take the
sequencer from 117 to 205 flip-flops.

## Layout

All four analog blocks are drawn by short Magic Tcl scripts from the kit's device generators, and
each has its own configuration of kind analog: zero DRC errors in the kit's KLayout deck, an LVS
match against its schematic, the capacitance extraction and one row on the block alone. The top
level stays a schematic that wires the four extractions. `make build` draws them all into
build/layout.

| block | script | size | own row (bench) |
|---|---|---|---|
| cdac | layout/cdac_array.tcl, cdac_row.tcl, cdac.tcl | 146.4 × 164.1 µm, 24,016 µm² | bit9_stray (strays) |
| comparator | layout/comparator.tcl | 30.3 × 45.3 µm, 1,373 µm² | comparator_delay, comparator_offset |
| caldac | layout/caldac.tcl | 91.2 × 76.4 µm, 6,968 µm² | caldac_settling |
| bootstrap | layout/bootstrap.tcl | 38.6 × 18.2 µm, 702 µm² | gate_drive (bootstrap_track) |

The array is 33 columns of 32 unit sites at a 3.6 µm pitch inside one ring of dummy units on vssa.
Rows 1 and 35 belong to the ring and row 18 is a row of dummy units with its own TopMetal1 on vssa,
so every live unit has a MIM on all four sides. Bits 9 to 6 take whole columns placed
mirror-symmetric about the centre column, and the smaller plates take mirrored pairs of sites in the
three middle columns. The top plate's TopMetal1 columns reach the TopMetal2 bus over rows 17 to 19
through a TopVia2 at each end. Every plate reaches its own Metal2 track under the array through the
same via stack, and vssa lines on Metal3 close the row gaps above the tracks. The drivers, sampling
switches, enable logic and the reset switch with its booster line the bottom edge. Both sides use
the same cell.

The comparator's preamplifier pair is one diffusion of 26 fingers in ABBA order with a dummy at
each end, and its rppd loads are stripes in the order dummy, A, B, B, A, dummy. The StrongARM's input
and cross-coupled pairs are mirror images, and both inputs run on Metal3 to the left edge with the
same length. The cal DAC's 32 segments sit in one row with a dummy segment at each end (tied to the
reference beside it), the P tree below and the N tree above. The bootstrap's 17 µm boost capacitor
sits beside its switch devices.

![cdac layout](doc/figures/cdac_layout.png)

| comparator | cal DAC | bootstrap |
|---|---|---|
| ![comparator layout](doc/figures/comparator_layout.png) | ![caldac layout](doc/figures/caldac_layout.png) | ![bootstrap layout](doc/figures/bootstrap_layout.png) |

The pictures are made by `make layout-plot` (slical/layout_plot.py) from the GDS in build/layout.

The cdac's row holds bit 9's capacitance to the top plate beyond its share of the array (the
wiring of the other plates taken alike) to 0.3 unit. Every unit couples about 0.27 fF to the top
plate besides its MIM, mostly through its own TopMetal1, which scales all bits alike. What is left
on each calibrated bit, from `signoff sim signoff/cdac.toml strays --corner tt` (extracted):

| plate | coupling to the top plate | beyond its share |
|---|---|---|
| p9 (512 units) | 136.7 fF | -0.004 unit |
| p8 (256) | 68.4 fF | +0.069 unit |
| p7 (128) | 34.1 fF | -0.006 unit |
| p6 (64) | 17.1 fF | -0.006 unit |
| p5 (32) | 8.52 fF | -0.016 unit |

The bit 9 figure is 0.004 at every corner. Before the dummy units it was 0.21; a 2 µm TopMetal2
strip over the gap between the ring and each edge column took out what the new ring rows added
(see the design notes). The top plate's parasitic to everything other than the plates is 172.6 fF,
which lowers the array gain but not the correction's range in LSB. The plates carry much more
wiring to vssa (p9 about 0.48 pF), which set the sizes of the sampling switches and drivers.

## Results

The figures below come from the `signoff run signoff/slical.toml` of the CI run at commit 6c8efce
(`bash .ci/run` on a clean clone with an empty HOME, 8 cores), which runs each bench at the four
locked corners and the mismatch rows at tt. Every analog block is simulated from its extracted
layout (capacitance only); the top level wires the four extractions. The converter runs from
power-up with the sequencer's RTL in d_cosim. The model takes the same extracted blocks through its
block simulations. doc/datasheet.rst gives every figure with its view and run.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| calibration length (converter) | ≤ 96 cycles | 75 | 75 | 75 | 75 |
| six DC codes from the fitted line (converter) | ≤ 2 LSB | 0.15 | 0.15 | 0.15 | 0.15 |
| same, three mismatch seeds at tt (converter) | ≤ 2 LSB | 0.15, 0.15, 0.54 | | | |
| model codes against the transistors' (converter) | ≤ 1 LSB | 1 | 1 | 1 | 0 |
| stored terms E_9..E_5, transistors (converter) | reported | -1 1 -1 0 0 | -1 2 0 0 -2 | -1 2 0 0 0 | 0 0 0 0 0 |
| stored terms E_9..E_5, model (converter) | reported | 0 1 0 0 -1 | 0 1 0 0 -1 | 0 1 0 0 -1 | 0 1 0 0 0 |
| stored terms from the prediction (converter) | ≤ 3/32 LSB | 0.93 | 1.71 | 0.97 | 1.24 |
| same, three mismatch seeds at tt (converter) | ≤ 3/32 LSB | 1.15, 1.47, 1.81 | | | |
| background results against power-up, offset and bit 9 (converter) | ≤ 2/32 LSB | 0 | 0 | 0 | 0 |
| same, three mismatch seeds at tt (converter) | ≤ 2/32 LSB | 0, 0, 0 | | | |
| known answer, E_9 above the prediction (known_answer) | 32 ± 2 | 31.1 | | | |
| known answer, codes at the centres of 510 and 513 (known_answer) | exactly 3 apart | 510, 513 | | | |
| VDDA current converting (converter) | ≤ 500 µA (tt) | 184 µA | 134 µA | 148 µA | 230 µA |
| VREFP current (converter) | reported | 72 µA | 69 µA | 69 µA | 75 µA |
| comparator delay at 1 mV (comparator_delay) | ≤ 4 ns | 1.10 ns | 2.12 ns | 1.94 ns | 0.72 ns |
| comparator noise, .noise estimate (comparator_noise) | ≤ 0.8 mV | 0.22 mV | 0.20 mV | 0.25 mV | 0.25 mV |
| comparator offset, σ over 10 seeds (comparator_offset) | ≤ 5 mV | 0.96 mV | | | |
| cal DAC settling at code 16, 8 ns (caldac_settle) | ≤ 1/64 LSB | 0.0039 | 0.0069 | 0.0071 | 0.0028 |
| sampled charge error after a full-scale step (sampling_track) | ≤ 0.25 LSB | 0.005 | 0.009 | 0.008 | 0.005 |
| reset leakage, first bit cycle at full scale (sampling_track) | ≤ 0.1 LSB | 0.003 | 0.0001 | 0.001 | 0.031 |
| top-plate residue at the sampling instant, three kicks (reset_residue) | ≤ 0.05 LSB | 0.005 | 0.006 | 0.007 | 0.004 |
| MSB step settling, 8 ns (cdac_settle) | ≤ 0.25 LSB | 0.028 | 0.086 | 0.017 | 0.125 |
| largest voltage across any MOS (device_stress) | ≤ 1.65 V | 1.486 V | 1.496 V | 1.494 V | 1.584 V |
| model SNDR, 1.8994 MHz at -0.5 dBFS, with noise (model_sndr) | ≥ 57 dB (stretch) | 60.19 dB | 60.52 dB | 60.01 dB | 60.23 dB |
| model terms from the prediction, no noise (model_sndr) | ≤ 3/32 LSB | 0.69 | 0.71 | 0.72 | 0.70 |
| model known answer, E_9 shift, two units a side (model_sndr) | 32 ± 2 | 32 | 32 | 32 | 32 |
| model known answer, E_5 shift, one unit a side (model_sndr) | 32 ± 2 | 32 | 32 | 32 | 31 |
| model known answer, E_9 shift, one unit on P (model_sndr) | 8 ± 2 | 8 | 8 | 8 | 8 |
| model noise, share of the upper code at a transition (model_noise) | 0.5 ± 0.1 | 0.500 | 0.503 | 0.503 | 0.503 |
| same, one noise sigma above it (model_noise) | 0.84 ± 0.1 | 0.827 | 0.830 | 0.830 | 0.827 |
| E_9's move 16 rounds after a step of temperature and one unit (background_tracking) | 10 ± 1 | 10 | 10 | 10 | 10 |
| same, after 32 rounds (background_tracking) | 14 ± 1 | 14 | 14 | 14 | 14 |

The model's records at 40 seeds, tt at 1.08 V (model_yield). The power-up calibration and the
background rounds run with the comparator's noise and the reset's kT/C, and each DNL is read on a
ramp of 64 points a code converted without noise afterwards, so the ramp itself adds at most 1/64
LSB:

| figure | limit | worst | mean | range |
|---|---|---|---|---|
| seeds with calibrated DNL ≤ 0.8 LSB | ≥ 95 % | 100 % (40 of 40) | | |
| DNL after the power-up calibration | ≤ 0.8 LSB (stretch) | 0.422 LSB | 0.197 LSB | 0.094 to 0.422 |
| DNL after 32 background rounds (background_yield) | mean ≤ 0.12 LSB | 0.141 LSB | 0.084 LSB | 0.031 to 0.141 |
| uncalibrated DNL | ≤ 0.8 LSB (stretch) | 0.438 LSB | 0.179 LSB | 0.062 to 0.438 |
| DNL after a power-up calibration without noise | reported | 0.125 LSB | 0.075 LSB | 0.031 to 0.125 |
| INL after the power-up calibration | reported | 0.334 LSB | 0.167 LSB | 0.106 to 0.334 |
| INL after 32 background rounds | reported | 0.122 LSB | 0.073 LSB | 0.032 to 0.122 |
| uncalibrated INL | reported | 0.245 LSB | 0.144 LSB | 0.093 to 0.245 |
| known answer, E_9 shift (without noise) | 32 ± 2 | | | 31 to 34 |
| known answer, codes of 510 and 513 | exactly 3 apart | | | 3 at every seed |

A single power-up calibration stores about 2/32 LSB of comparator noise in each term, and on the
drawn blocks, whose array is now close to binary, it leaves the DNL worse than uncalibrated at 20 of
the 40 seeds. The 32 background rounds average the noise down to about the noiseless calibration's
level: 0.084 LSB mean and 0.141 LSB worst, below 0.15 LSB at every seed. Before the model-noise
repair the model's noise never reached a decision (a Verilator trap, see the design notes), so the
figures published before it (0.094 LSB worst calibrated, 61.45 dB) were noiseless.

The drawn blocks' own configurations, from the same CI run (extracted):

| block | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| cdac | bit 9's stray beyond its share (strays) | ≤ 0.3 unit | 0.004 | 0.004 | 0.004 | 0.005 |
| comparator | delay at 1 mV (comparator_delay) | ≤ 4 ns | 1.10 ns | 2.12 ns | 1.94 ns | 0.72 ns |
| comparator | inp less inn input capacitance (comparator_input) | ± 0.5 fF (stretch) | 0.28 fF | 0.30 fF | 0.25 fF | 0.26 fF |
| caldac | settling at code 16 (caldac_settle) | ≤ 1/64 LSB | 0.0039 | 0.0069 | 0.0071 | 0.0028 |
| caldac | largest step error of the 32 levels (caldac_levels) | ≤ 0.5 step (stretch) | 0.0001 | 0.000004 | 0.0006 | 0.005 |
| bootstrap | smallest vg - VIN at the sampling instant (bootstrap_track) | ≥ 0.76 V | 0.977 V | 0.886 V | 0.887 V | 1.063 V |

The comparator's offset over 10 seeds on the drawn block is 0.96 mV, and its input capacitances at
tt are 204.9 fF (inp) and 204.7 fF (inn), mostly the preamplifier's gates.

The logic (logic_bench in Icarus, logic_flow through OpenROAD):

| figure | limit | value |
|---|---|---|
| logic bench failures | 0 | 0 (17 cases) |
| unknown outputs after reset | 0 | 0 |
| route violations | 0 | 0 |
| worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 0.74 ns (slow) |
| worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.12 ns (fast) |

The predicted terms come from the netlist that the run simulates. On the extracted array they hold
its strays, so the stored terms follow the layout while the row still catches a dynamic error. At
the mismatch seeds the block simulations read every unit capacitor of the converter's own netlist,
so the prediction holds that seed's draws. The model runs without noise in the converter bench,
because the transistors are noiseless in transient, and raises bg_req for the same two conversions.
The input at -0.83 V lies near the transition between codes 86 and 87, so the model and the
transistors can part there by one code. The comparator comes first in slical and in its benches, so
the model's comparator has the converter's own offset at a seed. The converter's background offset
slot follows code 962 and bit 9's follows code 87, and both gave exactly their power-up results at
every corner and seed. On the schematics (`make converter`, tt) they come out 4 and 3/32 LSB above
the power-up results, because there the comparator resolves a 7 µV input differently after a
conversion than in the power-up sequence (see the design notes). The rows other than the
specification's are the project's own, taken from the budgets of the architecture. The sampling
bench also prints the top plates' range, which no row bounds.

The comparator noise is an estimate from .noise. The preamplifier's noise is integrated over its
band and referred to the input, and the latch adds an allowance of 1 mV rms at its inputs divided
by the preamplifier gain, because ngspice cannot see the noise of a regenerating latch.

The unit capacitor and a 4×4 tile are DRC clean and LVS matched in the kit's KLayout decks
(`make unit-check`), and so is the array alone (`make array-check`).

### Model

The real-number model (model/) holds each array side as its charge equation: the top plate keeps the
charge it had when rst fell and moves by the sum of each plate's capacitance times its step since
then, over the total capacitance on the top plate. The cal DAC is its measured output at each code
on each side, and the comparator decides on the falling edge with its offset and a fresh Gaussian
noise draw. The reset adds a fresh kT/C draw to each top plate at every sampling instant. Both draws
come from a seeded xorshift64* generator with Box-Muller (model/gaussian_source.sv) whose state the
model keeps and reads, so Verilator and Icarus draw the same numbers (tests/test_noise.py checks
the mean, sigma, tail share and repeats in both). The model runs the same rtl/sequencer.sv. Its
parameters come from block simulations at the run's corner and seed (slical/blocks.py), all on the
extracted blocks: every unit capacitor of the converter deck's own netlist printed after parsing
(the kit draws mismatch in netlist order, so these are the converter's own draws), the extracted
wiring from each plate to the top plate, the top plate's parasitic from an AC run of both sides and
the comparator (mostly the comparator's input under differential drive), the cal DAC's outputs at
every code (32 operating points, each started from the taps' ideal levels), and the
comparator_offset and comparator_noise benches. The comparator comes first in
slical and in its benches, so it draws the same mismatch as in the converter at a seed. The cal
DAC's own deck draws its resistors afresh, which moves its levels by far less than a step. The long
records run in Verilator (`make model`), the logic bench in Icarus.

The converter bench runs the model on its own six inputs at the same corner and seed, with bg_req
raised for the same two conversions, without noise because the transistors are noiseless in
transient, and prints code_diff_lsb and the model's terms beside its own. model_yield calibrates the
model with its noise at each of 40 seeds at 1.08 V and reads the DNL on a code-density ramp of 64
points a code converted without noise, again after 32 background rounds with bg_req held high (also
with noise), after a calibration without noise, and with the stored terms forced to zero. The
background rounds run inside model_yield rather than in a bench of their own, so that the 40 seeds'
block simulations run once; the row background_yield holds their mean to 0.12 LSB, and a stretch
row prints each seed against 0.15 LSB. Its known-answer case (two units
across bit 9, with the wiring of a drawn unit) calibrates without noise. model_sndr converts 4096
samples of a coherent 1.8994 MHz tone with the noise on, and checks three known answers without
noise at every corner: two units across bit 9 on each side (E_9 moves by 32), one unit across bit 5
on each side (E_5 moves by 31, since the unit also lowers the four upper terms) and one unit across
bit 9 on the P side only (E_9 moves by 8). The first two are whole coarse steps of the calibration
search, the last needs the cal DAC's codes.

model_noise shows at every corner that the noise reaches the codes with its predicted size. A
calibration without noise finds the input where code 600 turns to 601 to 1e-4 LSB. With the noise
off until the calibration ends, so that the terms are the same, the model converts that input and
one sigma above it 300 times each, the sigma being the comparator's noise and both top plates'
kT/C referred to the input (0.13 to 0.17 LSB over the corners). The shares of code 601 must be
0.5 and 0.84 within 0.1.

background_tracking runs the block simulations at -40 C and 85 C at the run's process, supply and
seed. The model calibrates on the cold set without noise, then takes the hot set with one extra unit
across bit 9 on each side and holds bg_req high. E_9 must move by 16 (1 - (15/16)^n) within 1: 10
after 16 rounds and 14 after 32. Temperature alone moves E_9 by 0 at every corner, so the step is the
unit's.

### Device stress

device_stress drives the top level slical with the sequencer's words through the offset slot, bit
9's precharge and search, and three conversions of full-scale inputs of alternating sign, each with
its first decision and its final code. For each of the 735 MOS devices (every block extracted) it
prints the largest gate to source, gate to drain and drain to source voltage, and the gate to bulk
voltage while no channel forms (the gate less than 0.5 V beyond both source and drain), and holds the
largest at every corner to 1.65 V, the kit's rating of thin-oxide gates at 125 C (*SG13G2 Process
Specification*, sections 2.1 to 2.3). The closest is the last PMOS switch of the cal DAC's P tree,
1.584 V at ff_hot from gate to source, while calp is kicked below ground through the cal unit. bs's
driver NMOS reached 1.643 V at ff_hot and 1.648 V at ff, 85 C, 1.32 V with the passives at wcs
before its width went from 0.3 to 0.6 µm (see the design notes). Extracted devices are named by
number, so the bench prints each one's model and nets too.

### Logic

The logic bench (benches/logic_bench.sv, run by slical/logic_bench.py) is a self-checking Icarus
testbench of the sequencer around the model. It runs 17 cases, each with its own parameter file,
and checks the calibration length, the stored terms of arrays with known errors of both signs, a
comparator offset of +5 and -5 mV, the DC codes and the codes on both sides of every code boundary
against values worked out from the charge equations, the centres of codes 510 and 513 with two
units across bit 9, the split of every running sum from -60 to +60, and resets in mid-calibration
and mid-conversion. Three cases cover the background slots: single requests and held rounds with
the codes before and after every background slot, terms that stay as they were when the results do
not change, a reset inside a background slot, a request during the power-up calibration, and a
step of one unit in bit 9's weight, after which E_9 must move by 16 (1 - (15/16)^n) within 1. A
monitor checks every slot: a background slot only after a conversion that ended with bg_req high,
never two in a row, in the order of the offset and bits 9 to 5 from the offset after a reset, its
result loaded and no valid pulse at its end. It counts unknown outputs from the first edge after
rst_n falls.

`make logic-flow` (slical/logic_flow.py) runs the kit's stock OpenROAD flow on the sequencer with
flow/config.mk and flow/sequencer.sdc: slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 %
derate, dec timed from the falling edge so that it holds through the whole high phase, and every
output steady 2 ns after its edge, and bg_req arriving up to half a cycle after the rising edge.
The slacks come from one OpenSTA run a corner on the routed netlist and its extracted parasitics.
The sequencer has 205 flip-flops and 43,100 µm² of cells. The flow's own `make lvs` fails as installed and is not run.

### Crossings

`make crossings` runs each block's shortest bench, device_stress and the converter at the crossings
of the locked corners, with every block extracted, and holds the figures to the rows that apply at every corner. It
writes build/crossings/table.md.

| row (bench) | limit | ff, -40 C, 1.32 V | ff, 85 C, 1.08 V | ss, -40 C, 1.08 V, passives bcs | ff, 85 C, 1.32 V, passives wcs |
|---|---|---|---|---|---|
| comparator_delay (comparator_delay) | ≤ 4 ns | 0.673 | 1.145 | 2.088 | 0.741 |
| comparator_noise (comparator_noise) | ≤ 0.8 mV | 0.189 | 0.252 | 0.220 | 0.233 |
| caldac_settling (caldac_settle) | ≤ 1/64 LSB | 0.0026 | 0.0039 | 0.0054 | 0.0037 |
| reset_leakage (sampling_track) | ≤ 0.1 LSB | 0.012 | 0.027 | 0.002 | 0.033 |
| sampling_tracking (sampling_track) | ≤ 0.25 LSB | 0.0035 | 0.0046 | 0.0096 | 0.0032 |
| dac_settling (cdac_settle) | ≤ 0.25 LSB | 0.038 | 0.123 | 0.081 | 0.201 |
| reset_residue (reset_residue) | ≤ 0.05 LSB | 0.0043 | 0.0051 | 0.0065 | 0.0041 |
| device_stress (device_stress) | ≤ 1.65 V | 1.602 | 1.488 | 1.495 | 1.584 |
| cal_cycles (converter) | ≤ 96 cycles | 75 | 75 | 75 | 75 |
| dc_error_corners (converter) | ≤ 2 LSB | 0.149 | 0.149 | 0.149 | 0.149 |
| stored_terms (converter) | ≤ 3/32 LSB | 0.70 | 0.76 | 1.66 | 1.29 |
| background_results (converter) | ≤ 2/32 LSB | 0 | 0 | 0 | 0 |
| model_agreement (converter) | ≤ 1 LSB | 0 | 1 | 1 | 0 |

Every figure met its row there (`make crossings` at commit db1aff2, every block extracted, and the
same figures from its 32 runs again at commit f7ef4ad in 1518 s and 98 CPU minutes on 8 cores).
An earlier run, before the bootstrap capacitor grew to 17 µm, left the reset residue at 0.066 LSB at
ss, -40 C, 1.08 V with fast passives, and one before bs's driver was widened put device_stress at
1.648 V at ff, 85 C, 1.32 V with slow passives (see the design notes).

### Run time

In the CI run the converter deck, the longest run, took 9.4 CPU minutes at tt, 9.5 at ss_cold, 8.5
at ss_hot and 9.8 at ff_hot with every block extracted and its two background slots (one thread
each, eight runs side by side), 9.0 to 9.7 at the three seeds, and the known-answer run 5.7 (CI at
6c8efce). The later CI run at f7ef4ad, on the same deck, took 11.2 to 13.2 and 6.8. Each model run
adds 30 to 45 s of block simulations. `make step-check` compares the converter deck's
settings (xtrtol=7 and a 1 ns step) with the slow ones; see the design notes, which also give the
step limits of the sampling and reset benches.

## Use

The project needs ngspice 45, Icarus Verilog, Verilator, Yosys with slang, OpenROAD-flow-scripts
under `$FLOW_HOME`, Magic, KLayout with the kit's decks, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that all that failed is
listed in signoff/pending. That file also lists the project's own open items, which signoff does
not judge. Every row of the specification is met; the file lists the parts of the plan that are not
built yet (the logic's power and area, device_stress's added kicks, the drawn core, the macro and its
abstract) and CI's CPU time, which is above its budget.

| command | what it does |
|---|---|
| `bash .ci/run` | what CI runs: installs, builds, prints signoff/pending, then `make test` |
| `make test` | the test command: pytest, then `signoff run` on every configuration in signoff/ (bootstrap, caldac, cdac, comparator and slical) |
| `make build` | the sequencer for d_cosim, the converter model and the four drawn blocks (build/rtl, build/model, build/layout) |
| `make converter` | installs the Python packages, builds the sequencer and the model, checks the tools and the kit, and runs the converter deck at typical on the schematics, reporting each calibration slot, code and background result as it goes and printing the six codes, the terms and the background results beside the model's (build/converter) |
| `make known-answer` | the known-answer bench at typical on the schematics, by hand |
| `make crossings` | each block's shortest bench and the converter at the crossings (build/crossings/table.md) |
| `make step-check` | the converter deck with its fast settings against the slow ones (tt) |
| `make model` | the converter model in Verilator (build/model/model_bench) |
| `make logic-bench` | the sequencer's self-checking Icarus bench around the model, at typical on the schematics |
| `make logic-flow` | the sequencer through the kit's stock OpenROAD flow, slow and fast corners (build/logic_flow) |
| `make plots` | the datasheet's DNL, INL, per-seed DNL, stored-terms and spectrum plots from the model runs of the last `signoff run` |
| `make layout` | draws one cdac side, the capacitor array over its switch row, into build/layout/cdac.gds |
| `make layout-bootstrap`, `layout-caldac`, `layout-comparator` | draws that block into build/layout |
| `make layout-plot` | the pictures of the drawn blocks in doc/figures |
| `make unit-check` | the unit capacitor and tile through the kit's DRC and LVS |
| `make array-check` | the capacitor array alone through the kit's DRC and LVS |

CI (`bash .ci/run` on a clean clone with an empty HOME) at commit 6c8efce ended SIGNOFF PASS on all
five configurations in 1670 s of wall time on 8 cores and 191 CPU minutes. The same commit, run
again under `taskset -c 0,1` so that signoff and every tool saw two cores, ended SIGNOFF PASS in
5985 s (99.8 minutes) and 196 CPU minutes. That is inside a 2-core machine's 120 minutes, but with
20 minutes to spare rather than well inside. slical's rows took 1390 s on 8 cores (5440 s on 2)
and its three planted faults 74 s (142 s). Of the CPU time, the eight converter decks (four corners,
three seeds and the known answer) take 71 minutes, the device-stress deck about 21 at four corners
(an estimate: 5.3 at tt run alone, times four; it keeps a 20 ps step, see the design notes), the sequencer's flow 11.5, and
the block benches at four corners, the model benches with their block simulations at every corner
and at 40 seeds, the four block configurations and the faults the rest.

CI ran once more at commit f7ef4ad, which changed only documents: SIGNOFF PASS on all five
configurations with the same figures, but in 1950 s and 228 CPU minutes on 8 cores. The same
converter deck took 11.2 to 13.2 CPU minutes a run there against 8.5 to 9.8 at 6c8efce, so the
machine ran about a third slower, and CI went 2.5 minutes over 30 minutes. At that speed two cores
would need about 114 minutes for the CPU time alone, so on a slow 2-core machine CI is at the edge
of its 120 minutes; its CPU time has to come down before the next block is added. The last CI run,
at commit 6541afc (the README changed only), ended SIGNOFF PASS on all five configurations with the
same figures in 1628 s and 189 CPU minutes on 8 cores.

## Documents

doc/datasheet.rst is the datasheet: pins, timing, operating conditions and every figure with its
limit, its view and its run, with the plots of the model runs. doc/design_review.rst holds the
review of the plan, of the first landing and of the widened correction range, doc/design_notes.rst
the failures met while designing.
