=============
Design review
=============

The plan was reviewed before circuit work by working concrete cases through
it at the worst corner. A second review of the plan added cases S1 to S3.
The first converter on transistors was then reviewed from its cells, its
benches and the stage 1 waveforms at ss_cold (cases D1 to D8), and the plan
for the drawn core and the model from the specification and the landed
project (cases E1 to E5). The signed-off converter was reviewed from the
landed project, a repeated CI run and the model over ten mismatch samples
(cases G1 to G8; G4 is taken with the whole macro), and the plan for the
modes from the plan and the landed project (cases H1 to H5). Case L1 was
found in the landed calibration logic, and case L2 in the residue bench. The table
below gives each failing case, its
severity, the fix taken into the design and the run that covers it. Runs
named "signoff run" are the CI configurations signoff/lulpipe.toml and
signoff/lulpipe_core.toml at tt, ss_cold and ff_hot.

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
     - make mismatch, recorded in doc/sweeps.rst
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
     - residue bench on the extracted core12, signoff run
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
     - signoff run on both configurations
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
     - tracking bench at every corner (row tracking_error); its fit feeds
       the model, which is not built yet (signoff/pending)
   * - D1
     - At ss_cold stage 1 reached 1 mV of its end value about 26 ns into the
       hold but 0.25 mV only at about 41 ns, with a time constant near
       10 ns.
     - margin of the extracted residue row
     - The cause was the CMFB: the refresh capacitors of the set in use hang
       across the outputs through gates that pass 0.75 V to 1.25 V and
       reach 71 to 170 kohm at ss, -40 C. Those gates are four times wider.
       The residue bench prints the worst time to 0.25 mV.
     - residue.stage1_settle_ns at every corner, row stage1_settle
       (project, 40 ns), met at tt and ss_cold and pending at ff_hot
       (40.6 ns, full-scale residue at 125 C)
   * - D2
     - The output common mode falls about 87 mV in the first nanoseconds of
       each hold, and the drift rows start 8.1 ns into the hold.
     - the drift rows hide the kick unless the window is stated
     - The window (6 ns after the start of the hold to its end) and its
       reason are stated in the bench and the README. The whole-hold
       excursion is printed as cm_excursion_folded_mv and
       cm_excursion_telescopic_mv.
     - residue bench log at every corner
   * - D3
     - The residue bench printed error_mv with values in volts.
     - misleads a reader of the log
     - The per-sample error is printed in mV.
     - residue bench log
   * - D4
     - The common-mode loop margins ran on a bench copy of core12, so they
       could never see the drawn core.
     - the CM stability rows stay schematic
     - core12 and core34 bring their CMFB loop out as cmfb_in (load gates)
       and cmfb_out (CMFB output), joined one level up. ota_ac breaks the
       loop there on the extracted core12, and its ties are one subcircuit
       driven by a loop.
     - ota_ac cm_pm rows on the extracted core12, signoff run
   * - D5
     - Wire-load capacitors sat inside the cells that core12 draws, and LVS
       refuses ideal elements.
     - blocks LVS of core12
     - ota_shared, cmfb_sc and mdac_caps hold kit devices only. core34 keeps
       the same estimates in its own wire-load group.
     - lvs of signoff/lulpipe_core.toml
   * - D6
     - The NMOS decoupling on VREFN sits 0.1 V above its threshold at
       ss_cold.
     - reference settling at ss_cold
     - An AC run gave 8.37 pF for the old 20/14.5 devices at 0.75 V and
       ss_cold, and their long channels add about 0.5 kohm in series. The
       decoupling is now 2 um fingers, 10.3 pF or more at 0.75 V at every
       corner and crossing.
     - decap bench of make crossings, recorded in doc/sweeps.rst
   * - D7
     - The fast-input case S3 was not built.
     - the SNDR row could pass on the model falsely
     - The tracking bench holds stage 1
       on a full-scale 1.84 MHz sine and fits its error on level and slope.
     - tracking bench at every corner, row tracking_error
   * - D8
     - No run showed the stability or start-up of OTA 2 and OTA 3.
     - stability and start-up unshown for two of three amplifiers
     - ota_ac also breaks both loops of one core34 with stage 5 as load, and
       the start-up bench runs the whole converter and reads all three
       output common modes.
     - ota_ac core34 rows (project, same limits as core12's), startup row,
       signoff run
   * - E1
     - The converter bench grows and the model fault reruns the model at
       every corner: 100 to 135 minutes of CI on two cores.
     - CI over its limit on a small machine
     - Both configurations run side by side. CPU minutes and a 2-core
       run are recorded. The converter bench characterises only stage
       gains, offsets and thresholds, in parallel with its transistor run.
       The model bench runs its five decks side by side in about four
       minutes a corner, and its 16-sample sine now carries the tracking
       row, so the 38-sample tracking bench left CI for make crossings.
       Even stages and the flash carry only the logic they use (198
       transistors fewer), and the converter, start-up and the stage 1
       sine bound their step at 5 ns (doc/notes.rst).
     - CI time in the README
   * - E2
     - A circuit fault patched into a cell that is drawn changes nothing
       simulated once the core is extracted.
     - faults that cannot fail
     - The ota_ac fault and the model fault sit in the bias generator,
       which stays schematic and which every characterisation deck holds.
       The model fault (a vbnc bias device ten times too wide) costs the
       folded stages 5% to 8% of closed-loop gain, far more than the
       redundancy hides.
     - faults check of signoff/lulpipe.toml
   * - E3
     - A layout fault patches the script, but signoff builds nothing and a
       clean clone has no layout.
     - layout fault and extracted rows cannot run
     - make test builds the layout. The layout fault sits in the kind-analog
       configuration with build = "make layout" and fails its LVS.
     - faults check of signoff/lulpipe_core.toml
   * - E4
     - signoff sim --at cannot set process or passives, so the crossings
       need corners of their own.
     - crossings cannot run as written
     - The crossing corners sit in sweeps/crossings.toml, outside signoff/.
     - make crossings, recorded in doc/sweeps.rst
   * - E5
     - As D8.
     - as D8
     - as D8
     - as D8
   * - G1
     - The mismatch record's error after offset removal rounds the offset
       to a code and counts the clipped ends of the ramp: with an offset of
       2.97 codes the code-254 sample can only read 255, and 255 less 3
       reads as an error of two. The misses are mostly offset.
     - misleads the record, hides the remedy
     - The converter bench fits offset and gain error by least squares over
       the ramp samples that do not clip and prints the largest error left
       (ramp_fit_*), and the model's static transfer, 1/16 LSB a step,
       gives the offset with its fraction (model_offset_codes). make
       mismatch calibrates every seed first, records both fits, and runs
       the model bench over the same ten seeds.
     - make mismatch, doc/sweeps.rst; analysis tests of ramp_fit and
       transition_fit
   * - G2
     - Stage 2 reads a systematic offset of 1.3 to 1.8 mV at its output at
       every corner without mismatch, where stages 1, 3 and 4 stay under
       0.05 mV.
     - degrades offset, unexplained asymmetry
     - The extraction of core12 coupled steer_b 0.274 fF to sn2 and
       0.167 fF to sp2: the outer (sn2) fingers of the NMOS pair sat
       beside the steer_b-gated telescopic cascode switches. STEER flips
       after the stage 2 top plates open, which trapped 0.19 fC on the
       floating summing nodes. The cascode switches now sit behind the
       vbnt cascodes, and the couplings read 0.167 fF and 0.166 fF. Stage
       2 now reads 0.06, 0.06 and 0.04 mV (doc/notes.rst).
     - model.stage2_offset_mv at tt, ss_cold and ff_hot, CI run of commit 258e902
   * - G3
     - Stage 1's summing nodes extract to about 65 fF each against an 8 fF
       estimate, taken as most of the stage 1 gain error at ff_hot
       (1.9943).
     - degrades margin of the finite-gain line
     - 21.75 fF of the 63.4 fF couple each node to its own Cs and Cf plates
       and are part of them. Of the other 41.7 fF, the array's vss lines
       no longer cross the summing tracks (1.2 fF less), and wider track
       spacing only moved coupling onto the shields. At A = 2140 and
       Cf = 223 fF the excess over the estimate costs 0.007% of gain, so
       it is not what sets the gain error at ff_hot (doc/notes.rst).
       cap_ratio prints the summing-node capacitance besides Cs and Cf.
     - cap_ratio.stage1_sum_extra_ff, CI run of commit 258e902
   * - G5
     - The comparator, the bootstraps and the MDAC switches take size
       parameters, which a layout and its LVS cannot.
     - blocks drawing them
     - One cell a parameter set: comparator (Vref/4) and comparator_flash
       (Vref/2), one bootstrap (every instance drives 4 um), one
       mdac_switches slice, of which stage 1 takes two in parallel. Each is
       drawn by its own script and matched in LVS.
     - lvs of signoff/lulpipe_core.toml, CI run of commit 258e902
   * - G6
     - The flow's worst hold slack at the fast library is 0.15 ns.
     - thin margin, unexplained
     - The path is a direct flip-flop to flip-flop stage of the alignment
       register (pair1_d1[3] to pair1_d2[3]), where clock to Q (0.193 ns)
       meets the skew of neighbouring flip-flops (0.021 ns), the 0.05 ns
       uncertainty and the hold time. Every alignment register has this
       shape. The datasheet gives the path (section 10).
     - flow.hold_slack_fast_ns and sta_fast.log of make flow
   * - G7
     - CI took 108 and 176 CPU minutes on two machines, and extraction of
       the signal path slows every transient.
     - CI over its limit on a small machine
     - CPU time of each bench at tt measured before and after drawing
       (README, Run time). Each configuration runs at most four jobs, to
       stay inside 24 GB. CI took 76.6 minutes and 151 CPU minutes held
       to two cores.
     - CI time in the README, CI run of commit 258e902
   * - G8
     - The loop gain levels off at 44 to 45 dB below 1 MHz while the OTA
       reads 69.5 dB and the feedback factor is near 0.47.
     - phase-margin rows rest on a measurement wrong below 1 MHz
     - The differential and common-mode injections shared one AC run, and
       on the extracted core the common-mode injection leaked into the
       summing-node difference. They now run apart, and the loop gain
       reads 62.4 dB at 1 kHz at tt. Each hold of the ota_ac transient
       also takes a 20 mV differential step, whose overshoot bounds each
       margin from below: none overshoots at any corner (doc/notes.rst).
     - ota_ac, pm_* beside step_overshoot_* and step_pm_min_*, CI run of commit 258e902
   * - H1
     - An offset found by averaging codes cannot reach 0.25 LSB. A transient
       has no noise, so codes at zero input are all one code and their mean
       is a whole number.
     - breaks the calibration budget
     - The offset is corrected in stage 1 by an analog trim of at most
       0.25 LSB a step, found by successive approximation on the 127/128
       transition with CALSEL high (rtl/calibration.sv, cells/offset_trim.spice).
     - offset_trim bench (trim_step, trim_range_*), calibration bench
       (calibration_offset_left), make mismatch
   * - H2
     - Subtracting a code after the correction logic loses codes at both
       ends, because the raw code already spans 0 to 255.
     - breaks the over-range and ramp rows under mismatch
     - The analog trim of H1; the correction logic is unchanged.
     - converter bench (overrange_clipped at OFFSET 0), calibration bench
       (codes 0 and 255 after calibration), make mismatch
   * - H3
     - A 0.05% trim step of the stage 1 DAC is about 0.1 fF, and the
       smallest cap_mim_m3_1 is about 9 fF.
     - the DAC trim row cannot be met as planned
     - Taken with the stage 1 DAC trim, which is not built yet (listed in
       signoff/pending). The offset trim already moves charge through the
       smallest plate (9.2 fF) by a ladder voltage, not by a smaller
       capacitor.
     - none yet
   * - H4
     - A trim search that restarts its warm-up for each code costs about
       100 CPU minutes at three corners, doubled by its fault.
     - breaks CI
     - Each trim bench is one transient with one warm-up. offset_trim
       steps eight codes one a period after eight cycles, 2.5 to 4 CPU
       minutes a corner. The calibration bench runs the whole search in
       one transient (44 cycles) on two mismatch samples at tt.
     - CI time in the README
   * - H5
     - A trim unit moved to the other side changes the differential gain
       by about the square of the step, so the search picks the same code,
       and a patch to the drawn core is never simulated.
     - a planted fault that cannot fail
     - The planted trim fault ties off the most significant select of the
       vpos tree in offset_trim, a schematic cell that the trim bench
       holds, and fails trim_range_negative. The search fault inverts the
       decision sense and fails the logic bench.
     - faults of signoff/lulpipe.toml (offset_trim_msb.patch,
       cal_decision_sense.patch)
   * - L1
     - The first valid code after calibration came from VCM: busy cleared
       four edges after CALSEL fell, one short of the IP's latency.
     - wrong code flagged valid
     - busy clears five edges after CALSEL falls; the model hands
       decisions on at the IP's latency.
     - logic bench, calibration_first_code
   * - L2
     - The staircase-only residue bench, read from late points, missed
       28.5 mV of drift after full-scale and over-range swings.
     - drift row missed
     - 4.8/0.5 loads: the common-mode loop recovers in 1.5 ns.
     - residue, cm_drift_folded
