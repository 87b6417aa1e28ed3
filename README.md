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
| `cdac` | spice/cdac.spice | one side: 1041 unit cap_cmim as binary trees (bits 9 to 0, bt, cal unit, 16-unit shift bs), sampling switches, gated plate drivers, top-plate reset |
| `caldac` | spice/caldac.spice | 32 rppd segments and two 5-bit transmission-gate selectors (P takes the code, N its complement) |
| `comparator` | spice/comparator.spice | rppd-referenced bias, PMOS-input preamplifier, StrongARM latch resting low, NOR SR latch |
| `slical` | spice/slical.spice | top level: two bootstraps, two cdacs, the caldac, the comparator, 10.8 pF reference decoupling |
| `sequencer` | rtl/sequencer.sv | calibration slots, SAR, correction sum and registered outputs (115 flip-flops in Yosys) |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads)
unless it says otherwise. Nothing is extracted yet. Block figures come from
`signoff sim signoff/slical.toml BENCH --corner CORNER`.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comparator delay at 1 mV (comparator_delay) | ≤ 4 ns | 0.78 ns | 1.39 ns | 1.35 ns | 0.50 ns |
| dec hold after the rising edge (comparator_delay) | whole high phase | 10.4 ns | 10.4 ns | 10.4 ns | 10.4 ns |
| comparator noise, .noise estimate (comparator_noise) | ≤ 0.8 mV | 0.22 mV | 0.20 mV | 0.25 mV | 0.25 mV |
| cal DAC settling at code 16, 8 ns (caldac_settle) | ≤ 1/64 LSB | 0.0034 | 0.0058 | 0.0061 | 0.0025 |
| cal DAC string current (caldac_settle) | reported | 29.9 µA | 27.4 µA | 27.1 µA | 32.7 µA |
| sampling error at the sampling instant (bootstrap_track) | ≤ 0.25 LSB | 0.20 | **0.84, unmet** | **0.85, unmet** | 0.07 |
| MSB step settling, 8 ns (cdac_settle) | ≤ 0.25 LSB | 0.005 | 0.002 | 0.004 | not run |
| calibration length (converter) | ≤ 96 cycles | 75 | operating point failed | 75 | operating point failed |
| six DC codes from the fitted line (converter) | ≤ 2 LSB | 0.15 LSB | not measured | 0.15 LSB | not measured |
| VDDA current converting (converter) | ≤ 500 µA (tt) | 178 µA | | 143 µA | |
| VREFP current (converter) | reported | 56 µA | | 53 µA | |

The comparator noise is an estimate from .noise. The preamplifier's noise is integrated over its
band and referred to the input; the latch adds an allowance of 1 mV rms at its inputs divided by the
preamplifier gain, because ngspice cannot see the noise of a regenerating latch. The comparator
draws 173 µA from VDDA at tt clocked at 48 MHz, and its offset over 10 seeds at tt is 1.26 mV rms
(scratch benches, schematic).

The unit capacitor and a 4×4 tile are DRC clean and LVS matched in the kit's KLayout decks
(`make unit-check`).

The sequencer's self-checking bench (`make logic-bench`, Icarus) calibrates an ideal array, an array
with bit 9 one unit heavy on both sides (E_9 = +16), and arrays with mixed errors and a comparator
offset, resets in mid-calibration and mid-conversion, and fails on any unknown output after reset.
Calibration ends 75 clock edges after reset is released, against 96.

The whole converter on transistors (`make converter`) is the open item of this landing. The first
run used 63 CPU minutes without finishing calibration, because the sequencer wrapper's 82-bit output
port stalled the Icarus shim of d_cosim. The wrapper now uses ports of at most 32 bits. With it, `make converter` (nominal tt) calibrated in 75 cycles with terms 1, 0, 0, 0, 0 and gave codes 86, 245, 424, 624, 793 and 962 for the six inputs, 0.15 LSB from their line, using 12.4 CPU minutes on a loaded machine. `signoff sim` at ss_hot gave the same codes with terms 46, -7, 1, 2, 1 (E_9 = 46 is beyond the correction range and is clipped; not yet explained). At ss_cold and ff_hot the operating point converged only through ngspice's transient fallback, which the bench refuses. The converter bench is not yet in the configuration: no seed runs, and the corners above need mending first.

## Use

The project needs ngspice 45, Icarus Verilog, Magic, KLayout with the kit's decks, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make converter` | builds the sequencer and runs the converter deck at typical on its default stimulus, printing the calibration terms and the six codes (build/converter) |
| `bash .ci/run` | what CI runs: installs, builds, prints signoff/pending, then `make test` |
| `make test` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make logic-bench` | the sequencer's self-checking Icarus bench |
| `make unit-check` | the unit capacitor and tile through the kit's DRC and LVS |

CI (`bash .ci/run` on a clean clone, without the converter bench) took 112 s of wall time.

## Documents

doc/design_review.rst holds the review of the plan, doc/design_notes.rst the failures met while
designing.
