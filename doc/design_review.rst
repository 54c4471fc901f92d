=============
Design review
=============

The plan was reviewed before circuit work by working concrete cases through
it at the worst corner. A second review of the plan added cases S1 to S3. The
table below gives each failing case, its severity, the fix taken into the
design and the run that covers it. Runs named "signoff run" are the CI
configuration signoff/lulpipe.toml at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With make-before-break steering both paths sink current in the gap,
       so each output sinks 2 I_L against I_L of load and the output common
       mode falls by about 0.27 V before every hold.
     - breaks the drift rows, costs settling time
     - One NMOS current of 2 I_L is steered by one complementary signal
       between the folded cascodes and the telescopic tail. STEER flips once
       in each gap, after PHIxL opens. The PMOS pair sinks stay on.
     - residue bench, cm_drift_folded_mv and cm_drift_telescopic_mv, measured
       from the start of the gap before each hold to its end
   * - R2
     - A transmission gate in the Cf path sits at VCM, its resistance peak at
       ss, -40 C, and its pole near 230 MHz costs 12 to 19 degrees.
     - breaks the phase-margin rows at ss_cold
     - Every switch on a node that swings through mid-rail is a bootstrapped
       NMOS, one bootstrap for each OTA output, side and phase.
     - ota_ac at ss_cold with the real bootstrapped switches
   * - R3
     - The even-stage summing node sits at 0.84 to 0.90 V at ss, -40 C, where
       a plain NMOS top-plate switch is in weak inversion.
     - stages 2, 4 and 6 stop at ss_cold
     - Level restated as 0.70 to 0.90 V. The even-stage top-plate switches are
       bootstrapped from vcmi_n.
     - converter and residue benches at ss_cold
   * - R4
     - In the AC deck the CMFB control node and the summing nodes have no DC
       path, and a failed measure can repeat the folded figure as the
       telescopic one.
     - breaks the six AC rows
     - ota_ac runs a transient to the end of each hold, ties the floating
       nodes through 1 GH inductors to the levels reached, fails unless both
       outputs are within 20 mV of VCM, reads gain at 1 kHz and checks every
       measure.
     - ota_ac bench
   * - R5
     - The comparator budget of 20 mV systematic and 3 x 13 mV left 1 mV,
       below the spread of a 30-sample estimate.
     - breaks the threshold rows
     - 12 mV systematic and 10 mV sigma, 42 mV against 60 mV.
     - comparator bench, 30 samples at each corner
   * - R6
     - Four corners with faults rerun at every corner need 260 CPU minutes.
     - breaks CI
     - Three corners in CI, thresholds by bisection, faults on short benches,
       crossings as a make target.
     - wall time of the CI run, in the README
   * - R7
     - The OTA offset is never cancelled, so about one seed in four moves
       codes by more than one.
     - degrades offset
     - Stage 1 pair sized for 1 LSB input-referred sigma. The offset and the
       code error after offset removal are to be recorded by make mismatch.
     - make mismatch (not built yet, listed in signoff/pending)
   * - R8
     - A PMOS cascode gated at 0.1 V leaves the input pair 0.05 to 0.08 V of
       saturation margin, none with its well at VDD.
     - breaks the folded gain row
     - Cascode gates at VSS, pair and cascodes in wells tied to their
       sources.
     - ota_ac at ss_cold and ff_hot
   * - R9
     - The stage 1 error budget had no term for the Cs/Cf ratio after
       extraction.
     - margin of the extracted residue row
     - 0.4 mV ratio term, settling to 7.5 time constants, bottom-plate wires
       symmetric about the summing node.
     - residue bench on the extracted core (not drawn yet)
   * - R10
     - Two non-dominant poles at three times the crossover leave 53 degrees.
     - breaks the phase-margin rows
     - Non-dominant poles at 300 MHz or above.
     - ota_ac bench
   * - R11
     - The extracted rows had no route to an extracted netlist.
     - blocks the extracted rows
     - core12 gets its layout key in signoff/lulpipe.toml and a second
       configuration of kind analog once drawn.
     - signoff run on both configurations (not drawn yet)
   * - S1
     - Every ramp sample ends with the same flash code, so a stuck or
       misaligned flash passes every ramp row.
     - a 7-bit converter could pass
     - The converter bench appends twelve code centres in scrambled order,
       three of each code modulo 4, including codes 0 and 255 (flash outputs
       0 and 3).
     - converter.order_error_codes, rows order_exact_tt and
       order_within_one_code
   * - S2
     - The correction clock edge was undefined, and either natural choice
       can capture a comparator that is still deciding.
     - codes off by 32 or 64 at ss_cold
     - Odd-stage and flash decisions are re-latched inside the IP by a
       two-phase latch (master in PHI1, slave in PHI2), and the correction
       is clocked at the rise of PHI1. The delay of each decision bit is
       tabulated in the README.
     - converter bench (ramp and scrambled codes at every corner),
       comparator decision_ns
   * - S3
     - No transistor bench applies a fast input, so sampling distortion at
       1.84 MHz never reaches the model.
     - SNDR row could pass falsely
     - A tracking bench of the stage 1 input network on a full-scale
       1.84 MHz sine, fitted into the model.
     - not built yet, listed in signoff/pending
