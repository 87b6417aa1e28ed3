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
     - partly (model_yield not built)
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
     - converter (term9 to term5), known-answer run, model_agreement
     - partly (model not built)
   * - DR-4
     - If vg falls before the top plate floats, the sampling instant depends on VIN.
     - minor
     - rst falls half a cycle before anything else moves, also in calibration precharges.
     - converter; sndr (model); crossing at ff, -40 C, 1.32 V
     - partly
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
     - caldac_settle and cdac_settle at ss_cold; converter at ss_cold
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
     - cdac_settle, bootstrap_track and caldac_settle at ss_hot; converter at ss_hot
     - yes
   * - DR-10
     - At full scale the top plate dips to about -0.09 V and the reset switch leaks at ff_hot.
     - costs margin at ff_hot
     - Reset switch sized for conduction at ss_cold and leakage at ff_hot (L = 0.2 µm).
     - cdac check with ±0.99 V inputs at ff_hot
     - no
   * - R2-1
     - A negative-edge register alone cannot raise rst at the start of cycle 0: rst would either
       short the top plates during the bit 0 decision or shorten the reset to 20.8 ns.
     - costs accuracy
     - rst is the AND of a rising-edge flag (cycles 0 and 1) and the inverse of a negative-edge
       flag (mid-cycle 1 to mid-cycle 2), so it rises with cycle 0 and falls in mid-cycle 1.
     - sequencer bench; converter (by hand at tt, not yet in CI)
     - partly
   * - R2-2
     - The correction range of half an LSB leaves no room for systematic strays from layout:
       4.7 fF between bit 9 and the top plate clips the sums and leaves DNL near 1 LSB.
     - costs margin after layout
     - Open. The range has to be widened, or strays budgeted, before the array is drawn; the
       model yield must take the extracted weights and fail when a sum clips.
     - model_yield on the extracted array
     - no
   * - R2-3
     - A converter that ignores its input gives six equal codes on a line of zero slope, so a
       distance from the fitted line alone scores 0 LSB.
     - hides a dead converter
     - dc_error_lsb fails unless the fitted gain is within 2% of 512 codes per volt and the
       offset within 12 LSB.
     - tests of the measurement with constant, inverted, halved and doubled codes
     - yes
