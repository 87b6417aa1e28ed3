slical datasheet
================

slical is a 10-bit, 4 MS/s fully differential SAR ADC macro on IHP SG13G2. It samples on the bottom
plates of two binary cap_cmim arrays through bootstrapped switches, and decides with a preamplifier
and a StrongARM latch. After reset it measures the ratio error of each of bits 9 to 5 against the
smaller bits, stores the five errors in 1/32 LSB, and subtracts their running sum in every conversion
through two coarse correction units and a resistor-string calibration DAC coupled onto each top plate
by one unit capacitor. On request it measures them again in background slots between conversions and
averages the results, which takes the comparator's noise out of the terms and follows the
temperature. The unit capacitor is 1.2 µm (about 2.35 fF), and one side of the array holds 1043
units. All four analog blocks are drawn.

Every figure below says which view made it:

- model: the real-number SystemVerilog model (model/) around the sequencer RTL, with each side's
  plate capacitances, the top-plate parasitic, the cal DAC's levels and the comparator's offset and
  noise taken from block simulations of the extracted blocks at the run's corner and seed, and a
  fresh draw of comparator noise at every decision and of kT/C at every sample;
- extracted: a bench in ngspice on the drawn blocks' extractions (capacitance only), the converter
  with the sequencer's RTL in d_cosim;
- flow: the sequencer routed by the kit's stock OpenROAD flow and timed in OpenSTA.

All runs are ``signoff run`` on the configurations in signoff/ from one CI run (``bash .ci/run`` on
a clean clone at commit 6c8efce, 8 cores). A run is named by its bench and corner (for example
converter at ss_cold). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
85 C) and ff_hot (1.32 V, 85 C), with the passives at their matching extremes. Mismatch runs use
the kit's mismatch models with fixed seeds.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply and ground, 1.08 to 1.32 V
   * - vrefp, vrefn
     - reference
     - 1.0 V and 0 V from the bench, decoupled by 10.8 pF inside the macro
   * - vcmt
     - reference
     - top-plate reset level, 0.4 V
   * - inp, inn
     - analog in
     - differential input around 0.5 V, full scale ±1.0 V differential
   * - clk
     - in
     - 48 MHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low; released through a two-flop synchroniser
   * - code[9:0]
     - out
     - offset binary, 512 at 0 V differential
   * - valid
     - out
     - high for one cycle with each new code
   * - cal_done
     - out
     - high once calibration has ended
   * - terms[49:0]
     - out
     - the five stored terms E_9..E_5, 10-bit signed each, for test
   * - bg_req
     - in
     - read on the last cycle of every conversion once cal_done is high; high asks for a background
       slot next
   * - result[9:0]
     - out
     - result of the last calibration slot, power-up or background, in 1/32 LSB

Between the sequencer and the analog blocks run rst, smp, dp[13:0] and dn[13:0] ({qb, qa, bs, bt,
b9..b0} of each side, dn the complement of dp), cal[4:0] and dec.

Timing
------

A conversion takes 12 cycles of clk. In cycle 0 and the first half of cycle 1 the bottom plates
track the input and the top plates sit at vcmt. The sampling instant is the fall of rst on the
falling edge in cycle 1. From cycle 2 one bit is decided a cycle: the sequencer sets the plates on
the rising edge, the array settles while clk is high, and the latch fires on the falling edge. The
code of a conversion is registered on the first edge of the next one, where valid goes high for one
cycle, so the latency is 12 cycles and one code comes every 250 ns.

A background slot takes the place of one conversion. It measures the next of the offset and bits 9
to 5 (from the offset after every reset), averages its result into that measurement's word
(W ← W + (16·X − W)/16) and gives no valid pulse; the slot after it always converts. The terms are
recomputed from the words at the start of the slot after next, so they never change inside a
conversion. Holding bg_req high converts every other slot (2 MS/s); one request costs one sample.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Value
     - Source
   * - clock
     - 48 MHz, 50 % duty
     - specification
   * - conversion rate
     - 4 MS/s (12 cycles)
     - sequencer RTL
   * - calibration after reset release
     - 75 cycles (limit 96)
     - extracted, converter at every corner
   * - tracking time before the sampling instant
     - 1.5 cycles (31 ns)
     - sequencer RTL
   * - dec hold after the rising edge that registers it
     - 10.4 ns (the whole high phase)
     - extracted, comparator_delay, every corner
   * - background round (six slots) with bg_req held high
     - 12 slots, 3 µs
     - sequencer RTL
   * - background average, time constant
     - 16 rounds (48 µs with bg_req held high)
     - sequencer RTL; background_tracking

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - vdda
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - vrefp, vrefn, vcmt
     - 1.0 V, 0 V, 0.4 V, each through 10 Ω (vrefp and vrefn also 1 nH) in the benches
   * - input common mode
     - 0.5 V
   * - source impedance
     - 50 Ω per side in the benches
   * - clock
     - 48 MHz through 50 Ω with 100 ps edges in the benches

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 36 14 18 12 20

   * - Figure
     - Limit
     - Value
     - View
     - Run
   * - calibration length
     - ≤ 96 cycles
     - 75 cycles
     - extracted
     - converter, every corner
   * - six DC codes from their fitted line, offset and gain removed
     - ≤ 2 LSB
     - 0.15 at every corner
     - extracted
     - converter, every corner
   * - the same at three mismatch seeds
     - ≤ 2 LSB
     - 0.15, 0.15, 0.54
     - extracted
     - converter, tt seeds 1 to 3
   * - model codes against the transistors' on the six inputs
     - ≤ 1 LSB
     - 0 or 1 at every corner and seed
     - model and extracted
     - converter, every corner and tt seeds 1 to 3
   * - background offset and bit 9 results against their power-up results
     - ≤ 2/32 LSB
     - 0 at every corner and seed
     - extracted
     - converter, every corner and tt seeds 1 to 3
   * - stored terms from the prediction of the simulated array
     - ≤ 3/32 LSB
     - 0.93 to 1.71 (corners), 1.15 to 1.81 (seeds)
     - extracted
     - converter, every corner and tt seeds 1 to 3
   * - known answer, E_9 with two units across bit 9
     - 32 ± 2 above prediction
     - 31.1 (extracted), 32 at every corner and 31 to 34 over 40 seeds (model)
     - extracted and model
     - known_answer at tt; model_sndr, every corner; model_yield, tt at 1.08 V
   * - known answer, codes at the centres of 510 and 513
     - exactly 3 apart
     - 3 (extracted), 3 at every seed (model)
     - extracted and model
     - known_answer at tt; model_yield, tt at 1.08 V
   * - known answer, E_5 with one unit across bit 5 on each side
     - 32 ± 2 (31 predicted)
     - 31 to 32
     - model
     - model_sndr, every corner
   * - known answer, E_9 with one unit across bit 9 on P only
     - 8 ± 2
     - 8 at every corner
     - model
     - model_sndr, every corner
   * - calibrated DNL yield at 1.08 V, 40 seeds (DNL ≤ 0.8 LSB)
     - ≥ 95 %
     - 100 %
     - model
     - model_yield, tt at 1.08 V, seeds 1 to 40
   * - DNL after the power-up calibration, worst (mean)
     - ≤ 0.8 LSB (stretch)
     - 0.422 LSB (0.197 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - DNL after 32 background rounds, mean (worst)
     - mean ≤ 0.12 LSB
     - 0.084 LSB (0.141 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - uncalibrated DNL, worst (mean)
     - ≤ 0.8 LSB (stretch)
     - 0.438 LSB (0.179 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - DNL after a power-up calibration without noise, worst (mean)
     - reported
     - 0.125 LSB (0.075 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - INL after the power-up calibration, after 32 rounds, uncalibrated (worst)
     - reported
     - 0.334, 0.122, 0.245 LSB
     - model
     - model_yield, tt at 1.08 V
   * - E_9's move 16 and 32 rounds after a step from -40 C to 85 C and one unit across bit 9
     - 10 ± 1 and 14 ± 1
     - 10 and 14 at every corner
     - model
     - background_tracking, every corner
   * - SNDR, 1.8994 MHz at -0.5 dBFS, with noise
     - ≥ 57 dB (stretch)
     - 60.01 (ss_hot) to 60.52 dB (ss_cold), 9.7 ENOB
     - model
     - model_sndr, every corner
   * - share of the upper code at a transition, and one noise sigma above it, 300 conversions each
     - 0.5 ± 0.1 and 0.84 ± 0.1
     - 0.500 to 0.503 and 0.827 to 0.830
     - model
     - model_noise, every corner
   * - model's stored terms from the prediction, calibrated without noise
     - ≤ 3/32 LSB
     - 0.69 to 0.72
     - model
     - model_sndr, every corner
   * - analog supply current converting at 4 MS/s
     - ≤ 500 µA (tt)
     - 184 µA (tt), 134 to 230 µA over the corners
     - extracted
     - converter, every corner
   * - vrefp current converting
     - reported
     - 69 to 75 µA
     - extracted
     - converter, every corner
   * - comparator decision time at 1 mV
     - ≤ 4 ns
     - 0.72 to 2.12 ns (worst ss_cold)
     - extracted
     - comparator_delay, every corner
   * - comparator input noise, .noise estimate
     - ≤ 0.8 mV rms
     - 0.20 to 0.25 mV
     - extracted
     - comparator_noise, every corner
   * - comparator offset, σ over 10 seeds
     - ≤ 5 mV
     - 0.96 mV
     - extracted
     - comparator_offset, tt seeds 1 to 10
   * - comparator input capacitance, inp less inn
     - ± 0.5 fF (stretch)
     - 0.25 to 0.30 fF (205 fF each at tt)
     - extracted
     - comparator_input, every corner (comparator.toml)
   * - cal DAC settling at code 16, 8 ns
     - ≤ 1/64 LSB
     - 0.0028 to 0.0071 LSB
     - extracted
     - caldac_settle, every corner
   * - cal DAC largest step error of its 32 levels
     - ≤ 0.5 step (stretch)
     - at most 0.005 step
     - extracted
     - caldac_levels, every corner (caldac.toml)
   * - bootstrap gate drive, smallest vg - VIN at the sampling instant
     - ≥ 0.76 V
     - 0.886 (ss_cold) to 1.063 V
     - extracted
     - bootstrap_track, every corner (bootstrap.toml)
   * - sampled charge after a full-scale step
     - ≤ 0.25 LSB
     - 0.005 to 0.009 LSB
     - extracted
     - sampling_track, every corner
   * - top-plate residue at the sampling instant, three kicks
     - ≤ 0.05 LSB
     - 0.004 to 0.007 LSB
     - extracted
     - reset_residue, every corner
   * - MSB step settling, 8 ns
     - ≤ 0.25 LSB
     - 0.017 to 0.125 LSB
     - extracted
     - cdac_settle, every corner
   * - bit 9's stray beyond its share
     - ≤ 0.3 unit
     - 0.004 to 0.005 unit
     - extracted
     - strays, every corner (cdac.toml)
   * - largest voltage across any MOS under full-scale inputs and steps
     - ≤ 1.65 V
     - 1.486 to 1.584 V (ff_hot)
     - extracted
     - device_stress, every corner
   * - sequencer self-checking bench, failures and unknown outputs
     - 0 and 0
     - 0 and 0 (17 cases)
     - RTL and model in Icarus
     - logic_bench
   * - sequencer route violations
     - 0
     - 0
     - flow
     - logic_flow
   * - sequencer worst setup and hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.74 ns and 0.12 ns
     - flow
     - logic_flow

The sequencer has 205 flip-flops and 43,100 µm² of cells, and is placed in a 131,800 µm² die by the
flow at 40 % utilisation. The drawn blocks measure 146.4 × 164.1 µm (cdac, one side), 91.2 × 76.4
µm (cal DAC), 30.3 × 45.3 µm (comparator) and 38.6 × 18.2 µm (bootstrap, one side).

The model's SNDR samples ideally. It holds each side's array, the cal DAC's levels, the
comparator's offset and noise and the reset switch's kT/C, but not the tracking of the
bootstrapped switches, the kickback of the latch or clock jitter. The transistor benches bound the
first two (sampling_tracking 0.009 LSB, dac_settling 0.125 LSB). The comparator noise is an
estimate from .noise, because ngspice has no periodic noise analysis.

What the calibration buys
-------------------------

At this unit size the array already meets the DNL limit without calibration. Over the 40 seeds at
1.08 V the model's uncalibrated DNL is 0.18 LSB mean and at most 0.44 LSB on the drawn blocks, so
every seed would pass the 0.8 LSB row uncalibrated too. The calibration takes out systematic strays
of the array; on the first drawing bit 9 was about 0.2 unit light on each side and every corner
stored E_9 of -2 to -3 for it, while the present drawing keeps every calibrated bit within 0.07
unit of its share.

A single measurement at power-up also stores the comparator's noise. Each term comes from one
search whose last decisions sit within a noise sigma (0.12 to 0.16 LSB at the input) of their
threshold, so the terms of one array scatter by about 2/32 LSB from one power-up to the next. After
the power-up calibration alone the DNL is 0.20 LSB mean and 0.42 LSB worst, worse than without
calibration at 20 of the 40 seeds (the per-seed plot below). Averaging is what lowers that floor:
after 32 background rounds the DNL is 0.084 LSB mean and 0.141 LSB worst, close to a noiseless
calibration of the same arrays (0.075 and 0.125 LSB), and it follows a step in a bit's weight or
in temperature within the first-order average's 16 rounds. The figures published before the
model-noise repair (0.094 LSB worst calibrated, 0.067 LSB INL, 61.45 dB SNDR) were noiseless:
under Verilator the model's noise draw never changed, so the offset slot cancelled it (see the
design notes).

The calibration does not correct the comparator offset, which shifts every code alike, nor the gain.

Plots
-----

The plots are made by ``make plots`` from the model runs of the last ``signoff run`` (generator
slical/plots.py), here those of the CI run at commit 6c8efce, and the layout by ``make layout-plot``
(slical/layout_plot.py).

.. figure:: figures/dnl_inl.png

   DNL and INL of each of the 40 seeds, calibrated and uncalibrated (model, model_yield, tt at
   1.08 V). The dashed lines are the 0.8 LSB limit.

.. figure:: figures/dnl_seeds.png

   Worst DNL of each of the 40 seeds, uncalibrated, after the power-up calibration with noise, after
   32 background rounds with noise, and after a power-up calibration without noise (model,
   model_yield, tt at 1.08 V).

.. figure:: figures/terms.png

   Stored terms E_9 to E_5 of the 40 seeds after the power-up calibration with noise (model,
   model_yield, tt at 1.08 V).

.. figure:: figures/spectrum.png

   Spectrum of 4096 codes of a 1.8994 MHz tone at -0.5 dBFS with the model's noise (model,
   model_sndr at tt).

.. figure:: figures/cdac_layout.png

   One cdac side as drawn, the capacitor array over its switch row (146.4 × 164.1 µm).

.. figure:: figures/comparator_layout.png

   The comparator as drawn (30.3 × 45.3 µm).

.. figure:: figures/caldac_layout.png

   The cal DAC as drawn, its string between the P tree (below) and the N tree (91.2 × 76.4 µm).

.. figure:: figures/bootstrap_layout.png

   One bootstrap as drawn, its boost capacitor beside the switch devices (38.6 × 18.2 µm).

Not covered
-----------

The four drawn blocks and the sequencer's routed block are not placed together, so the macro has
no top-level layout yet, and the converter runs on the blocks' extractions joined by the top-level
schematic, without the wiring between them. The model samples ideally (no bootstrap tracking,
kickback or jitter). The background rounds run in the model only; the transistor converter runs
two background slots.
