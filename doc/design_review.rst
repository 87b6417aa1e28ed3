Design review
=============

The plan was reviewed before any design work, and again later from the specification and the plan
alone. Each row is a failing case that the reviewers could show, how bad it was, what the design
does about it, and the run that covers it. "Runs" says whether that run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - DR-1
     - Bits 4 to 0 all sit at VREFN after the swap in a bit slot, so the search could only add
       charge and half of all seeds would calibrate wrong.
     - blocks calibration
     - The 16-unit shift capacitor bs is dropped at the swap in bit slots, which centres every
       search.
     - converter (term9 to term5 at three tt seeds), known-answer run, model_yield
     - yes
   * - DR-2
     - A NAND SR latch behind a StrongARM that rests low makes dec valid for only about 0.2 ns
       after the rising edge.
     - latent failure
     - NOR SR latch, matched to the low rest level; dec holds until the next falling edge.
     - comparator_delay (both polarities from reset, prints hold_ns); converter codes
     - yes
   * - DR-3
     - Without mismatch the terms are near zero, so a sign slip or a dead calibration path still
       passes the ±2 LSB rows.
     - costs margin
     - Terms leave the sequencer and are printed; known-answer run; the model's terms and codes
       are compared with the transistors'.
     - converter (term9 to term5 beside the model's), known-answer run, model_agreement
     - yes
   * - DR-4
     - If vg falls before the top plate floats, the sampling instant depends on VIN.
     - minor
     - rst falls half a cycle before anything else moves, also in calibration precharges.
     - converter; crossing at ff, -40 C, 1.32 V
     - partly (DC inputs only; the model samples ideally, so sndr cannot show it)
   * - DR-5
     - The kit's Magic generator clamps cap_cmim to 2.0 µm; at 1.2 µm with its default surround
       the contact loses its TopVia1.
     - blocks the drawn array
     - Unit drawn at 1.2 µm with wmin, lmin and cap_surround overridden; DRC and LVS clean for
       one unit and a 4×4 tile (see the unit capacitor note).
     - ``make unit-check``
     - yes
   * - DR-6
     - At ss_cold the top-plate reset switch and the calibration DAC's mid-rail switches have
       almost no overdrive and leave residue.
     - blocks cal and dc rows at ss_cold
     - Budgets for both at ss_cold; devices chosen for them.
     - caldac_settle and reset_residue at ss_cold; converter at ss_cold
     - yes
   * - DR-7
     - CI time with nine converter runs in two waves, extraction and faults reaches 35 to 45 min.
     - costs margin
     - Seven converter runs in one wave; model agreement inside the converter bench.
     - CI wall time and converter CPU time recorded in the README
     - yes
   * - DR-8
     - The correction range and the end of calibration were misstated.
     - minor
     - Range -15/32 to +16/32 LSB; calibration ends at cycle 77.
     - converter cal_cycles
     - yes
   * - DR-9
     - Drivers sized at ss_cold leave about 2% of a major step unsettled at ss_hot.
     - hides missing codes
     - ss_hot is a locked corner; DAC, sampling and cal DAC settling budgeted there.
     - cdac_settle, sampling_track and caldac_settle at ss_hot; converter at ss_hot
     - yes
   * - DR-10
     - At full scale the top plate dips to about -0.09 V and the reset switch leaks at ff_hot.
     - costs margin at ff_hot
     - Reset switch on a boosted gate, narrow enough to leak little at ff_hot. With the
       comparator on the top plates the dip is only -0.04 to +0.02 V (see the design notes).
     - reset_leakage (sampling_track at a full-scale input) at every corner
     - yes
   * - R2-1
     - A negative-edge register alone cannot raise rst at the start of cycle 0: rst would either
       short the top plates during the bit 0 decision or shorten the reset to 20.8 ns.
     - costs accuracy
     - rst is the AND of a rising-edge flag (cycles 0 and 1) and the inverse of a negative-edge
       flag (mid-cycle 1 to mid-cycle 2), so it rises with cycle 0 and falls in mid-cycle 1.
     - logic bench; converter at every corner
     - yes
   * - R2-2
     - The correction range of half an LSB leaves no room for systematic strays from layout:
       4.7 fF between bit 9 and the top plate clips the sums and leaves DNL near 1 LSB.
     - costs margin after layout
     - Coarse correction units widen the range to about ±1.5 LSB before the array is drawn
       (DR-18); the model yield must take the extracted weights and fail when a sum clips.
     - logic bench (every sum from -60 to +60, two units across bit 9); known_answer rows;
       model_yield on the extracted array with its known-answer rows
     - yes
   * - R2-3
     - A converter that ignores its input gives six equal codes on a line of zero slope, so a
       distance from the fitted line alone scores 0 LSB.
     - hides a dead converter
     - dc_error_lsb fails unless the fitted gain is within 2% of 512 codes per volt and the
       offset within 12 LSB.
     - tests of the measurement with constant, inverted, halved and doubled codes
     - yes
   * - DR-11
     - At ss_hot the precharge kick left the top plates 2.2 mV apart when rst fell, because the
       3 µm reset switch settled them with τ ≈ 4.6 ns, so E_9 read 46 and clipped.
     - blocks calibration at ss_hot
     - Reset loop resized for the worst kick at every corner (see the reset design note).
     - reset_residue at every corner; stored_terms at every corner
     - yes
   * - DR-12
     - The sampling bench rebuilt the array from strips, held the top plate through a resistor
       and compared only the bottom plates with VIN, so its figure was not the sampled error.
     - blocks the sampling row
     - The sampling bench drives both real cdac sides and bootstraps and prints the sampled charge
       error referred to the input.
     - sampling_tracking at every corner
     - yes
   * - DR-13
     - The converter needed a DC operating point, which failed at ss_cold, ff_hot and on mismatch
       seeds.
     - blocks converter rows
     - The converter deck starts from power-up with uic and ramped supplies.
     - converter at every corner and seed
     - yes
   * - DR-14
     - The converter took 21 CPU minutes at tt.
     - costs CI time
     - xtrtol=7 and a 1 ns step, with the decision voltages compared between settings.
     - ``make step-check``; CPU time per corner in the README
     - yes
   * - DR-15
     - With ideal capacitors a swapped calp and caln or a reversed cal code pass every converter
       row.
     - hides a broken calibration path
     - A known-answer run adds units across bit 9 and must read the known term.
     - known_answer_term and known_answer_codes at tt (final form in DR-22)
     - yes
   * - DR-16
     - A full-scale step between samples kicks a top plate above VDDA before the reset pulls it
       back.
     - minor
     - The sampling bench prints the top-plate excursion and the reset switch's largest terminal
       voltage.
     - sampling_tracking bench at every corner and at the crossings (``make crossings``); no row
       bounds the voltages yet
     - yes
   * - DR-17
     - The drivers' enables followed smp, racing the switches' turn-off.
     - minor
     - Enables follow vg below a trip point near VTN (final form in DR-21).
     - cdac_settle with the real bootstrap and the comparator as load
     - yes
   * - DR-18
     - A 4.7 fF stray on bit 9 gives E_9 = +32 and the ±0.5 LSB range clips.
     - blocks dnl_yield after layout
     - Coarse units qa and qb widen the correction to about ±1.5 LSB; the drawn array keeps bit 9's
       stray to 0.21 unit.
     - bit9_stray in signoff/cdac.toml; extracted terms beside the schematic's in the README;
       model_yield on the extracted weights
     - yes
   * - DR-19
     - The reset budget sized the switch alone, but the reset current flows through the array
       into the drivers or the bootstrapped switches.
     - blocks calibration at ss_hot
     - (R_reset + R_path) × C_array ≤ 3 ns at every corner.
     - reset_residue at every corner
     - yes
   * - DR-20
     - A row holding the terms near zero fails on any real stray that calibration exists to
       correct.
     - would block rows after layout
     - Terms are held within ±3 of what the simulated array's own capacitances predict.
     - stored_terms at every corner, predicted from the simulated netlist's units and its
       extracted couplings to the top plate
     - yes
   * - DR-21
     - Enabling the drivers when vg falls below VIN never fires at VIN = 0.
     - blocks full-scale inputs
     - Enables follow vg below a fixed trip point near VTN, from an inverter of the switch's own
       NMOS type.
     - sampling and cdac benches at VIN = 0 and 1.0 V
     - yes
   * - DR-22
     - Without mismatch no run drives the coarse units, so a wrong correction path passes.
     - hides a broken correction path
     - Known-answer bench with two units across bit 9, codes 510 and 513 differ by exactly 3.
     - known_answer_term and known_answer_codes at tt; the logic bench with two units more
       and two units less on bit 9
     - yes
   * - DR-23
     - No nearest-multiple rounding of the correction fits the cal code's span at both ends.
     - minor
     - q = (S + 15) >>> 5 after S is clipped to -47..+48.
     - logic bench over every S from -60 to +60
     - yes

Review of the landed converter and of background recalibration
---------------------------------------------------------------

The landed converter was read again, netlists, benches, RTL, model and layout scripts, with full-scale
stress decks, model runs at the 40 seeds of a CI run and the converter's waveforms at ff_hot. The
background recalibration that the specification leaves for later was planned and that plan was
reviewed from the specification and the plan alone. DR-27 to DR-32 belong to the background
recalibration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 16 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs
   * - DR-24
     - The model's comparator noise and kT/C never reached a decision. Under Verilator the seed of
       ``$dist_normal`` was not written back, so every decision got the same draw and the offset
       slot cancelled it. The published calibrated DNL (0.094 LSB worst) and SNDR (61.45 dB) were
       noiseless figures.
     - false datasheet figures
     - An xorshift64* and Box-Muller source whose state the model keeps and reads
       (model/gaussian_source.sv), the same draws in Verilator and Icarus; model_yield and
       model_sndr rerun with the noise working.
     - tests/test_noise.py (mean, sigma, tail share and repeats in both simulators); model_noise
       at every corner (rows model_noise_step and model_noise_sigma); model_yield, model_sndr
     - yes
   * - DR-25
     - The model bench printed the stored terms when cal_done rose, which Verilator can run before
       the registers of that edge are written, so E_5 printed 0 at every seed.
     - wrong figures
     - The bench reads the terms on the falling edge after cal_done, as the cosim wrapper does.
     - model_known_answer_bit5 (one unit across bit 5 on each side moves E_5 by 31) at every
       corner
     - yes
   * - DR-26
     - The device-stress item was judged against 1.32 V, named the wrong node and counted a
       boosted gate to ground. The kit rates thin-oxide gates at 1.65 V at 125 C (*SG13G2 Process
       Specification*, sections 2.1 to 2.3).
     - unbounded reliability item
     - A bench that drives full-scale inputs and steps through the whole converter and prints the
       largest gate to source, gate to drain, drain to source and, without a channel, gate to bulk
       of every MOS.
     - device_stress at every corner; the crossing at ff, -40 C, 1.32 V in ``make crossings``
     - yes
   * - DR-27
     - A background yield row at the specification's 0.8 LSB passes a loop that never updates.
     - blocks the background rows
     - Mean calibrated DNL over the 40 seeds after 32 background rounds at most 0.12 LSB, each read
       on a ramp whose own spread stays below 0.02 LSB.
     - background_yield and background_dnl_worst (model_yield, 40 seeds at 1.08 V)
     - yes
   * - DR-28
     - Temperature moves the model's weights only through effects that every unit shares, so a
       frozen loop matches the terms at both ends of the range.
     - blocks the tracking row
     - The parameters step from -40 C to 85 C together with one extra unit across bit 9 on each
       side; E_9 must move by 16(1 - (15/16)^n) ± 1.
     - background_tracking_16 and background_tracking_32 at every corner
     - yes
   * - DR-29
     - Raising bg_req for the first two inputs in their old order puts small codes before the
       background slots, while code 1023 into the offset slot kicks 1.55 V.
     - hides a failure
     - Inputs in the order 0.88, -0.83, -0.52, -0.17, 0.22, 0.55 V; reset_residue adds the kick of
       code 1023 into the offset slot.
     - background_results (converter, every corner and the three tt seeds); reset_residue's third
       kick at every corner
     - yes
   * - DR-30
     - Two background slots add 0.5 µs to each converter run, about 11.6 CPU minutes.
     - costs CI time
     - A 12-minute line for 3.65 µs; CI measured again.
     - README, CPU time of the converter at each corner
     - yes
   * - DR-31
     - Registering the tenth decision on the first edge of the next conversion loses it or takes the
       background search's bit before a background slot.
     - hides a 1 LSB error
     - Each slot's tenth decision is registered on the first edge of the next slot of either kind.
     - logic bench, case background_slots (codes before and after each background slot from the
       charge equations)
     - yes
   * - DR-32
     - Recomputed terms equal the power-up terms for unchanged words only with halves rounded up
       at each power-up halving and once at the end of the recomputation.
     - moves settled terms
     - The rounding is fixed in the plan.
     - logic bench, case background_slots (two held rounds leave every term as it was);
       tests/test_logic_bench.py
     - yes
