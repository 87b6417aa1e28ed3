# slical

slical is a 10-bit, 4 MS/s fully differential SAR ADC macro on IHP SG13G2 for the I/Q baseband of a
narrowband receiver. At reset it measures the ratio error of each of the five upper binary
capacitors (bits 9 to 5) of its cap_cmim arrays against the sum of the smaller ones, stores the
errors as signed words, and subtracts them during every conversion through a resistor-string
calibration DAC coupled onto each top plate by one unit capacitor. This is the classic self-calibration
of a capacitor-array SAR (Lee, *Self-Calibration Techniques for Successive Approximation
Analog-to-Digital Converters*, sections 3.6 and 6.1). It lets the unit capacitor stay at 1.2 µm
(about 2.35 fF) while linearity still holds at 1.08 V.

```
 INP ─┬─[bootstrap P]─ vgp ─┐                      ┌──────────────┐
      └─────────────────────┴─[cdac P]── topp ────►│  comparator  ├─► dec ─┐
 INN ─┬─[bootstrap N]─ vgn ─┐ ▲ calp               │ preamp +     │        │
      └─────────────────────┴─[cdac N]── topn ────►│ StrongARM    │        │
                              ▲ caln               └──────▲───────┘        │
             VREFP,VREFN ─[caldac]◄─ cal[4:0]              CLK             │
   rst, smp, dp[11:0], dn[11:0], cal[4:0] ◄──────── sequencer (SV) ◄── clk, rst_n
```

A conversion takes 12 cycles of a 48 MHz clock, two to sample and ten to decide. The bench supplies
VREFP = 1.0 V, VREFN = 0 V, VCMT = 0.4 V and the clock. The differential full scale is ±1.0 V, so one
LSB is 1.953 mV.

## Blocks

| cell | file | contents |
|---|---|---|
| `bootstrap` | spice/bootstrap.spice | bootstrapped gate generator for one side's sampling switches |
| `cdac` | spice/cdac.spice | one side: 1041 unit cap_cmim as binary trees (bits 9 to 0, bt, cal unit, 16-unit shift bs), sampling switches, gated plate drivers whose enables wait for vg to fall, top-plate reset switch on a boosted gate |
| `caldac` | spice/caldac.spice | 32 rppd segments and two 5-bit transmission-gate trees built from 2:1 selectors (P takes the code, N its complement) |
| `comparator` | spice/comparator.spice | rppd-referenced bias, PMOS-input preamplifier, StrongARM latch resting low, NOR SR latch |
| `slical` | spice/slical.spice | top level: two bootstraps, two cdacs, the caldac, the comparator, 10.8 pF reference decoupling |
| `sequencer` | rtl/sequencer.sv | calibration slots, SAR, correction sum and registered outputs |

Two details depart from the plan. The top-plate reset switch sits on a gate boosted to VCMT + VDDA,
because a plain switch wide enough to settle the reset loop leaked too much at ff_hot. Its booster
charges while rst is low, so the sequencer holds rst low in reset rather than high, and the first
precharge after reset already finds the booster charged. The design notes give the runs behind both.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads).
Nothing is extracted yet. All of them come from one `signoff run signoff/slical.toml` (the test
command), which runs each bench at the four locked corners and the mismatch rows at tt. The
converter runs from power-up with the sequencer's RTL in d_cosim.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| calibration length (converter) | ≤ 96 cycles | 75 | 75 | 75 | 75 |
| six DC codes from the fitted line (converter) | ≤ 2 LSB | 0.15 | 0.15 | 0.15 | 0.67 |
| same, three mismatch seeds at tt (converter) | ≤ 2 LSB | 0.15, 0.55, 0.15 | | | |
| stored terms E_9..E_5 (converter) | reported | 1 0 0 0 0 | 1 0 0 0 0 | 1 0 0 0 0 | 0 2 1 0 0 |
| stored terms from the prediction (converter) | ≤ 3/32 LSB | 1 | 1 | 1 | 2 |
| VDDA current converting (converter) | ≤ 500 µA (tt) | 178 µA | 129 µA | 144 µA | 229 µA |
| VREFP current (converter) | reported | 56 µA | 53 µA | 53 µA | 60 µA |
| comparator delay at 1 mV (comparator_delay) | ≤ 4 ns | 0.78 ns | 1.39 ns | 1.35 ns | 0.50 ns |
| comparator noise, .noise estimate (comparator_noise) | ≤ 0.8 mV | 0.22 mV | 0.20 mV | 0.25 mV | 0.25 mV |
| comparator offset, σ over 10 seeds (comparator_offset) | ≤ 5 mV | 1.23 mV | | | |
| cal DAC settling at code 16, 8 ns (caldac_settle) | ≤ 1/64 LSB | 0.0034 | 0.0058 | 0.0061 | 0.0025 |
| sampled charge error after a full-scale step (sampling_track) | ≤ 0.25 LSB | 0.006 | 0.011 | 0.014 | 0.005 |
| reset leakage, first bit cycle at full scale (sampling_track) | ≤ 0.1 LSB | 0.007 | 0.001 | 0.002 | 0.038 |
| top-plate residue at the sampling instant (reset_residue) | ≤ 0.05 LSB | 0.002 | 0.003 | 0.006 | 0.005 |
| MSB step settling, 8 ns (cdac_settle) | ≤ 0.25 LSB | 0.026 | 0.074 | 0.017 | 0.143 |

The three seeds at tt stored E_9..E_5 of 5 0 -3 -2 0, -1 1 1 -3 1 and -1 0 1 0 0. The codes of the
six inputs (-0.83 to +0.88 V) were 86, 245, 424, 624, 793 and 962 at tt, ss_cold and ss_hot, with
425 in place of 424 at ff_hot. The rows other than the converter's and the comparator's delay and
noise are the project's own, taken from the budgets of the architecture. The sampling bench also
prints the top plates' range (-0.08 to 1.10 V over the corners) and the reset switch's largest
terminal voltage (1.59 V at ff_hot), which no row bounds yet.

The comparator noise is an estimate from .noise. The preamplifier's noise is integrated over its
band and referred to the input, and the latch adds an allowance of 1 mV rms at its inputs divided
by the preamplifier gain, because ngspice cannot see the noise of a regenerating latch.

A known-answer run (`make known-answer`, tt, by hand) adds one unit across bit 9's plate on each
side in a patched copy of the cells. It stored E_9..E_5 = 17 -8 -4 -2 -1, where the array's own
capacitances predict 16 -8 -4 -2 -1, so E_9 reads +17 against the expected +16 ± 2.

The unit capacitor and a 4×4 tile are DRC clean and LVS matched in the kit's KLayout decks
(`make unit-check`). The sequencer's self-checking bench (`make logic-bench`, Icarus) calibrates an
ideal array, an array with bit 9 one unit heavy on both sides, and arrays with mixed errors and a
comparator offset, resets in mid-calibration and mid-conversion, and fails on any unknown output
after reset.

### Run time

The converter deck, the longest run, took these CPU minutes in the same `signoff run` (one thread
each, eight runs side by side on an 8-core machine): 6.5 at tt, 5.9 at ss_cold, 5.6 at ss_hot,
6.8 at ff_hot, and 6.4 to 6.7 at the three seeds. The whole `signoff run signoff/slical.toml` took
11 min 52 s of wall time there. `make step-check` compares the deck's settings (xtrtol=7 and a
1 ns step) with the slow ones; see the design notes.

## Use

The project needs ngspice 45, Icarus Verilog, Magic, KLayout with the kit's decks, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in signoff/pending, which also lists the parts not built yet.

| command | what it does |
|---|---|
| `make converter` | installs the Python packages, builds the sequencer and runs the converter deck at typical on its default stimulus, printing the six codes and the calibration terms (build/converter) |
| `bash .ci/run` | what CI runs: installs, builds, prints signoff/pending, then `make test` |
| `make test` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make known-answer` | one extra unit across bit 9 on each side must calibrate to E_9 = +16 ± 2 (tt) |
| `make step-check` | the converter deck with its fast settings against the slow ones (tt) |
| `make logic-bench` | the sequencer's self-checking Icarus bench |
| `make unit-check` | the unit capacitor and tile through the kit's DRC and LVS |
| `make layout` | draws one cdac side, the capacitor array over its switch row, into build/layout/cdac.gds with the LVS copy of its schematic |
| `make array-check` | the capacitor array alone through the kit's DRC and LVS |

CI (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) took 684 s and 815 s of wall time in two runs and ended SIGNOFF OPEN both times, with the same figures as the table above. On a 2-core machine the seven converter runs go in four waves, so about 30 minutes is expected there (not measured).

## Documents

doc/design_review.rst holds the review of the plan and of the first landing, doc/design_notes.rst
the failures met while designing.
