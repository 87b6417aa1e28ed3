slical datasheet
================

slical is a 10-bit, 4 MS/s fully differential SAR ADC macro on IHP SG13G2. It samples on the bottom
plates of two binary cap_cmim arrays through bootstrapped switches, and decides with a preamplifier
and a StrongARM latch. After reset it measures the ratio error of each of bits 9 to 5 against the
smaller bits, stores the five errors in 1/32 LSB, and subtracts their running sum in every conversion
through two coarse correction units and a resistor-string calibration DAC coupled onto each top plate
by one unit capacitor. The unit capacitor is 1.2 µm (about 2.35 fF), and one side of the array holds
1043 units.

Every figure below says which view made it:

- model: the real-number SystemVerilog model (model/) around the sequencer RTL, with each side's
  plate capacitances, the top-plate parasitic, the cal DAC's levels and the comparator's offset and
  noise taken from block simulations at the run's corner and seed, the cdac from its extracted layout,
  and a fresh draw of comparator noise at every decision and of kT/C at every sample;
- extracted: the whole converter in ngspice with the drawn cdac extracted (capacitance only) and the
  other blocks as schematics, the sequencer's RTL in d_cosim;
- schematic: a block bench on the block's schematic, with junction areas and estimated wire loads;
- flow: the sequencer routed by the kit's stock OpenROAD flow and timed in OpenSTA.

All runs are ``signoff run signoff/slical.toml`` in the working copy at the commit of the
model-noise repair.
A run is named by its bench and corner (for example converter at ss_cold). The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the
passives at their matching extremes. Mismatch runs use the kit's mismatch models with fixed seeds.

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
     - schematic, comparator_delay, every corner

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
     - 0.15 (tt, ss_cold, ss_hot), 0.67 (ff_hot)
     - extracted
     - converter, every corner
   * - the same at three mismatch seeds
     - ≤ 2 LSB
     - 0.55, 0.15, 0.15
     - extracted
     - converter, tt seeds 1 to 3
   * - model codes against the transistors' on the six inputs
     - ≤ 1 LSB
     - 1 at every corner; 1, 0, 0 at the three seeds
     - model and extracted
     - converter, every corner and tt seeds 1 to 3
   * - calibrated DNL yield at 1.08 V, 40 seeds (DNL ≤ 0.8 LSB)
     - ≥ 95 %
     - 100 %
     - model
     - model_yield, tt at 1.08 V, seeds 1 to 40
   * - calibrated DNL, worst of 40 seeds (mean)
     - ≤ 0.8 LSB (stretch)
     - 0.375 LSB (0.173 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - uncalibrated DNL, worst of the same seeds (mean)
     - ≤ 0.8 LSB (stretch)
     - 0.547 LSB (0.258 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - DNL after a calibration without noise, worst (mean)
     - reported
     - 0.094 LSB (0.050 LSB)
     - model
     - model_yield, tt at 1.08 V
   * - calibrated INL, worst of 40 seeds
     - reported
     - 0.250 LSB
     - model
     - model_yield, tt at 1.08 V
   * - uncalibrated INL, worst of 40 seeds
     - reported
     - 0.297 LSB
     - model
     - model_yield, tt at 1.08 V
   * - SNDR, 1.8994 MHz at -0.5 dBFS, with noise
     - ≥ 57 dB (stretch)
     - 59.97 (ff_hot) to 60.43 dB (ss_cold), 9.7 ENOB
     - model
     - model_sndr, every corner
   * - share of the upper code at a transition, and one noise sigma above it, 300 conversions each
     - 0.5 ± 0.1 and 0.84 ± 0.1
     - 0.493 to 0.503 and 0.827 to 0.833
     - model
     - model_noise, every corner
   * - largest voltage across any MOS under full-scale inputs and steps
     - ≤ 1.65 V
     - 1.485 to 1.606 V (ff_hot)
     - extracted cdac, other blocks schematic
     - device_stress, every corner (``signoff sim`` after bs's driver was widened)
   * - analog supply current converting at 4 MS/s
     - ≤ 500 µA (tt)
     - 181 µA (tt), 132 to 234 µA over the corners
     - extracted
     - converter, every corner
   * - vrefp current converting
     - reported
     - 68 to 75 µA
     - extracted
     - converter, every corner
   * - comparator decision time at 1 mV
     - ≤ 4 ns
     - 0.50 to 1.39 ns (worst ss_cold)
     - schematic
     - comparator_delay, every corner
   * - comparator input noise, .noise estimate
     - ≤ 0.8 mV rms
     - 0.20 to 0.25 mV
     - schematic
     - comparator_noise, every corner
   * - comparator offset, σ over 10 seeds
     - ≤ 5 mV
     - 0.83 mV
     - schematic
     - comparator_offset, tt seeds 1 to 10
   * - stored terms from the prediction of the simulated array
     - ≤ 3/32 LSB
     - 1.0 to 1.6 (corners), 0.7 to 1.9 (three seeds)
     - extracted
     - converter, every corner and tt seeds 1 to 3
   * - model's stored terms from the prediction, calibrated without noise
     - ≤ 3/32 LSB
     - 0.42 to 1.0
     - model
     - model_sndr, every corner
   * - known answer, E_9 with two units across bit 9
     - 32 ± 2 above prediction
     - 33.3 (extracted), 32 at every corner and 31 to 33 over 40 seeds (model)
     - extracted and model
     - known_answer at tt; model_sndr, every corner; model_yield, tt at 1.08 V
   * - known answer, E_5 with one unit across bit 5 on each side
     - 32 ± 2 (31 predicted)
     - 31 at every corner
     - model
     - model_sndr, every corner
   * - known answer, E_9 with one unit across bit 9 on P only
     - 8 ± 2
     - 8 at every corner
     - model
     - model_sndr, every corner
   * - known answer, codes at the centres of 510 and 513
     - exactly 3 apart
     - 3 (extracted), 3 at every seed (model)
     - extracted and model
     - known_answer at tt; model_yield, tt at 1.08 V
   * - sequencer self-checking bench, failures and unknown outputs
     - 0 and 0
     - 0 and 0
     - RTL and model in Icarus
     - logic_bench
   * - sequencer route violations
     - 0
     - 0
     - flow
     - logic_flow
   * - sequencer worst setup and hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.80 ns and 0.11 ns
     - flow
     - logic_flow

The block budgets of the architecture are held as the project's own rows and listed in the README
(cal DAC settling, sampling, DAC settling, reset residue and leakage). The sequencer has 117
flip-flops and 18,500 µm² of cells, and is placed in a 62,600 µm² die by the flow at 45 %
utilisation.

The model's SNDR samples ideally. It holds each side's array, the cal DAC's levels, the
comparator's offset and noise and the reset switch's kT/C, but not the tracking of the
bootstrapped switches, the kickback of the latch or clock jitter. The transistor benches bound the
first two (sampling_tracking 0.009 LSB, dac_settling 0.14 LSB). The comparator noise is an
estimate from .noise, because ngspice has no periodic noise analysis.

What the calibration buys
-------------------------

At this unit size the array already meets the DNL limit without calibration. Over the 40 seeds at
1.08 V the model's uncalibrated DNL is 0.26 LSB mean and at most 0.55 LSB, so every seed would pass
the 0.8 LSB row uncalibrated too. The calibration takes out the systematic strays of the drawn
array: bit 9 is about 0.2 unit light on each side, and every corner stores E_9 of -2
(transistors) or -2 to -3 (model) for it.

A single measurement at power-up also stores the comparator's noise. Each term is one search whose
last decisions sit within a noise sigma (0.13 to 0.17 LSB at the input) of their threshold, so the
terms of one array scatter by about 2/32 LSB from one power-up to the next. With that noise, the
calibrated DNL is 0.17 LSB mean and 0.38 LSB worst, and at 9 of the 40 seeds it is worse than
without calibration (the per-seed plot below). A calibration without noise would give 0.05 LSB mean
and 0.09 LSB worst on the same arrays, which is what averaging the measurements can recover. The
figures published before the model-noise repair (0.094 LSB worst calibrated, 0.067 LSB INL, 61.45
dB SNDR) were noiseless: under Verilator the model's noise draw never changed, so the offset slot
cancelled it (see the design notes).

The calibration does not correct the comparator offset, which shifts every code alike, nor the gain.

Plots
-----

The plots are made by ``make plots`` from the model runs of the last ``signoff run`` (generator
slical/plots.py), and the layout by ``make layout-plot`` (slical/layout_plot.py).

.. figure:: figures/dnl_inl.png

   DNL and INL of each of the 40 seeds, calibrated and uncalibrated (model, model_yield, tt at
   1.08 V). The dashed lines are the 0.8 LSB limit.

.. figure:: figures/dnl_seeds.png

   Worst DNL of each of the 40 seeds, uncalibrated, after the power-up calibration with noise, and
   after a calibration without noise (model, model_yield, tt at 1.08 V).

.. figure:: figures/terms.png

   Stored terms E_9 to E_5 of the 40 seeds (model, model_yield, tt at 1.08 V).

.. figure:: figures/spectrum.png

   Spectrum of 4096 codes of a 1.8994 MHz tone at -0.5 dBFS with the model's noise (model,
   model_sndr at tt).

.. figure:: figures/cdac_layout.png

   One cdac side as drawn, the capacitor array over its switch row (146.4 × 164.1 µm).

Not covered
-----------

Only the cdac is drawn. The comparator, cal DAC, bootstraps and the sequencer's routed block are
not placed together, so the macro has no top-level layout yet. The background recalibration that
tracks temperature is later work.
