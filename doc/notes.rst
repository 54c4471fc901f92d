============
Design notes
============

One entry for each design failure met on the way: what failed, where, the
cause and the fix.

Comparator
==========

Enable switches on the wrong side of the latch
   At tt the first comparator had its enable switches between the outputs
   and the latch drains. The outputs dumped their charge into the drains
   before the inputs acted, the triode tails stayed near 10 mV, and the latch
   NMOS offset reached the input 25 to 90 times over (sigma about 100 mV).
   The enable switches now sit between the latch sources and the tails.

NAND latch loading the comparator outputs
   A NAND latch wired straight to the outputs loaded them by its last
   decision and moved the zero threshold by +98 mV at tt. Low-threshold
   inverters now buffer both outputs into a NOR latch.

Reference device ratio
   A single narrow reference finger (1 um against 4 um of input) gave a ratio
   12% low, -15 mV at +Vref/4. Every input and reference device now uses 1 um
   fingers. The VREFN device has only 0.1 V of overdrive at ss_cold, so the
   ratio error still ran from -11% (ss_cold) to -2% (ff_hot). The reference
   fingers are 7% wider, which holds the systematic error to 7.9 mV or less
   over the five corners tried.

Enable switch saturating
   With a 2 um enable switch its threshold mismatch reached the input almost
   one to one (sigma 12 to 25 mV over 10 samples at tt), because it saturated
   while the drain charge reached the tails. Enable switches of 6 um and
   latch NMOS of 3/0.5 um bring sigma to 5.5 to 7.3 mV at tt.

Mismatch sigma at ff_hot over its budget line
   At ff_hot the -Vref/2 flash threshold has 10.4 mV of mismatch sigma over
   30 samples, against the 10 mV budget line. Its mean minus three sigma is
   -38.8 mV, inside the 42 mV budget and the 60 mV limit, so the sizes stand.
   Wider enable switches and latch devices lowered sigma in a trial but cost
   about 70 fJ more a comparison and moved the threshold.

Control-language traps in the comparator bench
   In ngspice ``>`` inside ``let`` or ``if`` is a redirection, which wrote
   files and gave wrong flags. Every bench uses ``gt`` and ``lt``. Scratch
   decks without ``set ngbehavior=hsa`` gave other results for the same sample
   (+39.6 mV against +13.0 mV), so scratch runs use the sign-off settings.

Shared OTA and bias
===================

Fold nodes at the rail in the telescopic phase
   In the first cut the idle PMOS pair current exceeded its sinks while the
   OTA was telescopic, so the fold nodes and pair drains ran to VDD at every
   corner and would have needed most of the gap to recover. Switches on
   steer_b now rest the fold nodes on the telescopic tail, and both
   configurations sink the same output current.

Slow settling tail at ss_cold
   At ss_cold stage 1 came within 1 mV of its end value about 26 ns into
   the hold but within 0.25 mV only at about 41 ns, and the output common
   mode still moved by 10 mV over the last 25 ns. The tail was worst for
   residues near 0.2 V and absent near zero. The refresh capacitors of the
   CMFB set in use hang across the outputs, in series through its rac node,
   and their output gates (2/0.15 NMOS with 4/0.15 PMOS) pass 0.75 V to
   1.25 V, where they reach 71 to 170 kohm at ss, -40 C. The refresh set
   then took about 10 ns to pick up its differential charge, which the OTA
   had to supply through the loop. The output gates are four times wider.
   At ss_cold the worst settling time to 0.25 mV fell from 41.7 ns to
   29.5 ns, the error at 0.2 V of residue from 0.48 mV to 0.12 mV, and the
   folded drift from 12.4 mV to 7.3 mV. The output common mode sits about
   8 mV higher than before, from the charge of the wider gates.

Stage 1 settling at 125 C
   The residue bench read 40.6 ns to 0.25 mV at ff_hot and 41 to 43 ns at
   the hot crossings, against the 40 ns row taken from the settling budget.
   The slowest samples are the full-scale residues (0.48 V). A waveform of
   the residue deck at ff_hot shows the differential error falling with
   about 4.4 ns down to 5 mV and then with about 6 ns, while residues near
   zero keep 4.4 ns to the end. The tail sits on the output at 0.75 V,
   which still moves 2 mV at 20 ns and settles with 8 to 11 ns, and the
   output common mode creeps down by about 0.2 mV every 5 ns through the
   hold. Three changes were tried on the residue bench at ff_hot. The wider
   CMFB output gates (see above) cut ss_cold but left ff_hot at 40.6 ns.
   A lower vbnc (xmnb 1.3 um wide instead of 1 um) made it 41.4 ns and the
   residue error 0.157%, so the fold cascodes are not the limit. Every OTA
   current 20% higher (xmr0 7.2 um wide instead of 6 um) gave 36.0 ns with
   the residue error unchanged at 0.10%, and that change stands.

Reference decoupling in weak inversion
   The decoupling on VREFN is thin-oxide NMOS with its gate at 0.75 V, only
   0.1 V above threshold at ss, -40 C. An AC run of the four 20/14.5
   devices gave 8.37 pF at 0.75 V and 9.01 pF at 1.25 V (ss, -40 C), less
   than the 10 pF assumed, and their 14.5 um channels hold about 0.5 kohm of
   distributed channel resistance at that overdrive, which the
   quasi-static model does not show. All three references now use 2 um
   fingers (four instances of 20/2 with m = 9), 10.4 pF at 0.75 V and
   11.2 to 11.4 pF at 1.25 V over tt, ss_cold and ff_hot.

Bias generator dead state
   vbn came from a cascoded diode that needed vbnc, which needed vbp, which
   needed vbn, and the operating point found ibias at 21 V. The generator now
   uses plain mirrors from ibias with no circular cascode dependency, so it
   needs no start-up circuit.

Output common mode 34 mV low at tt
   The PMOS loads sat in the knee at 0.16 V and gave 6% less current, while
   the sinks ran 3% high. vbpc was lowered, the sinks and steered sources
   narrowed from 30 to 29 um, and the vbias_cmfb replica narrowed against the
   CMFB switch charge.

Low DC gain
   The first cut gave 59.5 dB folded and 52 dB telescopic at tt, because 0.3 um
   cascodes and 0.5 um load cascodes had too little output resistance. NMOS
   cascodes of 26/0.8, load cascodes of 60/1 and an NMOS pair of 20/0.5 (about
   60 fF of gate, under a third of Cs + Cf of stage 2) give 67.4 dB and
   64.9 dB at tt.

KLU and the extracted core in the AC bench
   With core12 taken from its extraction, the operating point of ota_ac
   failed under ``.option klu``: gmin and source stepping both gave up, the
   run fell back to a pseudo-transient start and the outputs sat 41 mV
   below VCM. The default sparse solver converges on the same netlist, so
   ota_ac runs without KLU (about a minute a corner either way). The
   transient benches keep KLU and still converge by dynamic gmin stepping.

Stage 1 gain error at ff_hot over its budget line
   On the extracted core the tracking bench fits a held error of -0.21% per
   volt of residue at ff_hot (-0.09% at tt), about 1.06 mV at 0.5 V of
   residue against the 0.8 mV finite-gain line of the error budget. This
   entry first put it down to the summing-node capacitance of the
   extraction. That was wrong, as the entry "Stage 1 summing-node
   capacitance" below shows: the whole excess over the estimate costs
   about 0.007% of gain. The rest has not been traced. The residue row
   (0.25% of full scale) and the tracking row still hold with margin, so
   the sizes stand.

Tie inductors in the AC bench
   1 GH ties during the settling transient stopped it with "timestep too
   small", and opening the tie switch at 1e13 ohm stopped the ss_cold run on
   stored inductor current. The ties are 1 mH during the transient and 1 GH
   for the operating point and AC, with a 1e9 ohm off-resistance. The
   operating point also needed .nodeset on the outputs and summing nodes, or
   it settled with the outputs at 0.39 V.

Summing-node level of the even stages
   vcmi_n comes out at 0.97 to 0.99 V at every corner, above the planned 0.70
   to 0.90 V, because the NMOS pair's Vgs is higher than the plan assumed and
   its tail sits at 0.18 to 0.26 V. The telescopic stack keeps its headroom,
   and the even-stage top-plate switches are bootstrapped, so the level stands.

Output common mode at ff_hot
   At ff_hot the operating point of ota_ac put the outputs 27 mV (folded)
   and 44 mV (telescopic) above VCM, beyond the 20 mV check, and the
   telescopic gain was 61.8 dB. The waveforms showed three causes, none of
   them mainly switch charge. At each steering flip vbnc dropped about
   0.21 V and vbnt rose about 0.23 V, and the 10 uA diodes needed more than a
   phase to recover, so the output common mode was still moving at the end
   of the hold. About 2 pF of MOS decoupling on vbn, vbnc, vbnt and vbpc
   holds the kicks under 35 mV. Single devices of different widths carried up
   to 17% different current per um at the same bias, so every mirror of the
   OTA and the bias generator is now built from shared units (4.8/1 PMOS, 6/2
   NMOS), the vbn reference sees the tail's own drain voltage through a copy
   of a pair device, and vbias_cmfb comes from a one-fifth copy of the output
   branch. Finally the refresh capacitors floated at the operating point,
   because every CMFB switch was open there; each refresh set is now
   refreshed whenever its own phase is low. The vcmi_p follower sink is
   doubled to 20 uA so vcmi_p recovers within a phase at ss_cold (its gate
   later moved to ibias, see below). Longer
   vbnt diode, narrower vbpc device and 80 um load cascodes take the
   telescopic pair and the loads out of the knee: 68.5 dB telescopic gain at
   ff_hot. The bias generator now draws 0.110 mA against its 0.10 mA budget
   line.

Bias generator dead after the supply ramp
   After the decoupling was added the start-up bench read the output common
   mode 0.8 V above VCM for 26 cycles at tt. The PMOS decoupling pulled
   vcmi_p up with the supply to 1.57 V, which held the vbn reference off, and
   the only sink on vcmi_p was itself gated by vbn. That sink is now gated by
   ibias, with the same 20 uA. Start-up settles in 6 cycles at tt, ss_cold and
   ff_hot.

Output common-mode drift in the folded hold
   The residue bench read 20.8 mV of folded drift at tt against 20 mV. The
   waveform showed a step of about -115 mV when phi1l or phi2l rises, from the
   charge taken by the bootstrapped MDAC switches, and a recovery with a time
   constant of about 4.3 ns. The whole PMOS load now follows cmfb, which
   doubles the CMFB transconductance at the same current. The sense
   capacitors grew from 106 to 212 fF and the refresh capacitors from 53 to
   106 fF, so cmfb still follows about 0.45 of an output common-mode step,
   and the recovery time constant fell to about 2.5 ns. The vbias_cmfb replica
   then left the common mode 8.5 to 14.9 mV high at the half-period ends, so
   both of its load units are diodes and its diode grew from 5.1 to 7 um. The
   drift is now 4.9 mV (tt), 12.9 mV (ss_cold) and 6.8 mV (ff_hot). The rest
   at ss_cold is a common-mode shift of about 16 mV while large residues
   slew; larger CMFB capacitors (318 and 159 fF) gave only 12.6 mV and raised
   the residue error to 0.104%, so they were not kept.

Switches, bootstrap and clocks
==============================

Bootstrap below the minimum width
   A bootstrap with wload = 1 would not simulate ("could not find a valid
   modelname"), because its pass devices came out at 0.25 um. The pass width
   is clamped to 0.5 um and the boost capacitor length to 2 um.

Both steering lines low at each flip
   steer and steer_b were both low for 0.21 ns at each flip at tt, because
   the two outputs of the NOR latch switch one gate apart. Both lines now come
   from one latch node through two and three inverters, with 30 to 80 ps of
   skew.

Reference gate towards VREFN
   The gate towards VREFN reached 5.1 kohm at ss_cold, because its PMOS has
   no overdrive at 0.75 V. Its NMOS is 3 um per unit of scale, which gives
   3.06 kohm.

Early-to-late delay
   Minimum inverters gave only 0.21 ns from the early to the late phases at
   tt. Two inverters of L = 0.3 um give 0.33 to 0.46 ns over the corners.

Bootstrap charge taken from the OTA output
   Each OTA-output bootstrap takes 39 to 53 fC from the OTA output in the
   first nanosecond of its phase (the gate charge passes through the boost
   capacitor). A recharge device three times wider cut it by 5% only, so it
   stays and the OTA sees it as about 16 fF of extra load early in the hold.

Drawn core
==========

Stage 2 offset from the steering line
   The model's characterisation read a stage 2 offset of 1.3 to 1.8 mV at
   its output at every corner, while stages 1, 3 and 4 read under 0.05 mV.
   A capacitance-only extraction cannot move a DC level, so the offset had
   to be trapped charge. The extraction of core12 gave steer_b 0.274 fF to
   sn2 and 0.167 fF to sp2. In the steering row the outer fingers of the
   NMOS pair (sn2, the A of its ABBA halves) sat beside the telescopic
   cascode switches motp and motn, whose gates are steer_b. STEER flips in
   the gap after the stage 2 top plates have opened, so the 0.107 fF
   difference takes 0.19 fC onto the floating summing nodes at 1.8 V, and
   the hold moves it onto Cf (112 fF): 1.7 mV at the output. The cascode
   switches now sit one place further out, behind the vbnt cascodes, and
   the extraction reads 0.167 fF and 0.166 fF.

Stage 1 summing-node capacitance
   The extraction puts 63.4 fF on each stage 1 summing node against an
   estimate of 8 fF. Of that, 21.75 fF couple the node to its own Cs and Cf
   plates in their 1:1 ratio and are part of the 223 fF of Cs and Cf that
   cap_ratio reads. The other 41.7 fF are
   20 fF to vss (mostly the shields along the summing tracks), 8 fF to the
   stage 2 summing node of the same side, 5.4 fF across to the other side
   and 6 fF to the OTA's own nodes. The array's vss lines in the column
   gaps crossed the summing tracks; they now stop at the shields, which are
   tied to the dummy ring at both ends, and that took 1.2 fF off. Spacing
   the four summing tracks 3.2 um apart instead of 1.6 um moved their
   coupling onto the shields and left the total within 1 fF, so the pitch
   stays. At A = 2140 (ff_hot) and Cf = 223 fF each fF on the summing node
   adds 1 / (A Cf), 0.0002% of gain error, so the 34 fF over the estimate
   cost about 0.007%. cap_ratio.stage1_sum_extra_ff prints the summing-node
   capacitance besides Cs and Cf, the off input pair's gate included.

Bootstrap boost on the drawn cell
   The schematic bootstrap held the 4 um input switch 1.62 V above its
   source at tt. Drawn and extracted with its load, it held 1.24 V at tt
   and 1.21 V at ss_cold, and the switch's on-resistance doubled to
   1.2 to 1.7 kohm. The gate net carries about 20 fF of wiring besides the
   switch gates (the two slices' sampling gates 11 fF, the cell's own gate
   wiring 3.5 fF, the top plate to the rails 5 fF), against a 10 x 5 um
   boost capacitor of about 65 fF effective. The plate is now 10 x 10 um,
   which gives 1.42 to 1.51 V and 740 to 870 ohm at the three corners
   (bootstrap bench on the extracted cell).

Comparator tail wiring
   The first drawing of the comparators interleaved single-finger input
   and reference devices, each in its own guard ring, and ran the tails
   along the whole row: tailp and tailn extracted to 24 fF against a 1 fF
   estimate, outp and outn to 14 fF. At the strobe edge the charge of the
   latch's drain nodes then fills the tails before the input devices'
   conductance sets the imbalance, and the enable switches stay saturated
   longer, so their mismatch reaches the threshold. Over 30 samples at
   ff_hot the -Vref/2 threshold spread to a sigma of 19.8 mV and a
   mean less 3 sigma of -70 mV, against the 60 mV limit. The same samples
   on the schematic with 6 fF on each tail and output gave 42 mV, with
   12 fF on each tail 51 mV. The comparators were drawn again with one
   guard ring round the input row and short tail straps.

Loop gain plateau in the AC deck
   The double-injection loop gain of ota_ac levelled off at 44 to 45 dB
   below about 1 MHz, while the same deck read 66 to 73 dB of OTA gain.
   The differential and common-mode injections shared one AC run, which
   relies on exact symmetry. On the extracted core the 1 V common-mode
   injection at the CMFB break leaked into the summing-node difference,
   and below 1 MHz, where the differential loop holds that difference near
   Vout / A, the leak dominated: the summing-node difference over the
   feedback-side difference read 0.16 at 1 kHz and 0.38 above 1 MHz. With
   the injections in runs of their own the loop gain reads 62.4 dB at
   1 kHz at tt (OTA 69.5 dB), and crossover and margin moved by under
   0.6 degrees. Each hold of the deck's transient now also takes a
   differential step at the loop break. At tt none of the four loops
   overshoots, which a two-pole loop does only above 75 degrees of margin.
   A 5 mV step first stopped the ss_cold run: core34's folded output was
   still drifting by about 1 mV where the step began, so the step read
   3.9 mV against the 4 mV that the deck checks for. The step is now
   20 mV, checked for at least 10 mV.

Converter bench
===============

Codes 4, 8 or 32 too high on the ramp
   At tt, 12 of the 64 ramp codes came out 4, 8 or 32 above their ideal
   values, while codes rebuilt from the DEC lines at each rise of PHI1 were
   all exact. The adc_bridge that feeds the correction logic had in_low and
   in_high at 45% and 55% of VDD. When a time point fell inside that band the
   clock read as unknown, and 0 -> x -> 1 counts as two rising edges in
   Verilog, so the alignment registers moved twice. Both thresholds now sit at
   half of VDD.

Cosim image not found in a path with capitals
   A CI run in a clone under /tmp/ciB read every code as 0 and every row
   of the converter as 1000 codes off. ngspice folds the case of the
   d_cosim argument, so Icarus looked for /tmp/cib/main/build/rtl and
   found nothing, and the correction logic ran with no inputs. The deck
   now names the project root relative to its own folder, which holds no
   capitals.

Run time of the converter bench
   The first whole-converter run did not finish in 30 minutes at tt. A time
   step bound of 0.1 ns, the XSPICE bridges cutting trtol to 1, and the
   default sparse solver each cost a factor. The bench now runs with a 1 ns
   step bound, xtrtol = 7 (the decisions crossing the bridges are static at
   every clock edge) and KLU, which halved the analysis time of a 1 us slice
   (278 s to 128 s of analysis).

Run time of CI over its budget
   CI took 45 minutes and 238 CPU minutes on 8 cores against the plan's 30
   and 190, and more than 115 minutes held to two cores. A profile of 2 us
   of the converter deck at tt (rusage) put 76% of the analysis in device
   evaluation (10,279 equations, about 4 Newton iterations per time point),
   so run time follows the transistor count. Two causes:

   - 15 stage logic slices of 58 transistors each (870 of the converter's
     1,875) all carried the re-latch and the reference drivers, though the
     even stages only pass the decision through a transparent re-latch and
     the flash drives no reference switch. The slice is now three blocks
     (decision_latch, relatch, ref_driver): stage_logic for the odd stages
     holds all three, even_logic the latch, the drivers and one output
     inverter, flash_logic the latch and the re-latch. The converter has
     198 transistors fewer; nothing in the analog path changed.
   - Every transient bounded its step at 1 ns. Truncation error sets the
     step through each edge, and the edges are breakpoints, so the bound
     only adds points between them. At 5 ns, with the trimmed logic, the
     converter deck at tt gave the same 80 codes as a 1 ns run beside it,
     power 1.33551 against 1.33547 mW, in about 18 against 22 minutes;
     start-up gave the same settle_cycles with every reading within 0.3 mV
     (430 s to 350 s). The stage 1 sine of the model's characterisation
     (reltol 1e-4) at ss_cold moved its tracking figure from 0.2618 to
     0.2624 mV rms and its delay by 0.6 ps, and at tt ran 8% faster; at
     reltol 2e-4 the figure moved by 5%, so the tolerance stays. The
     residue bench keeps 1 ns: at 5 ns its settling time read 27.6 instead
     of 30.4 ns, because the crossing is interpolated between points. The
     stepped decks of the characterisation keep 1 ns too: at 5 ns the
     stage 1 fit residual doubled (0.034 to 0.074 mV).

   With both changes the CI run of commit 9496578 took 2082 s and 176 CPU
   minutes on 8 cores, and 94 minutes held to two cores (README, Run time),
   so only the aim of 30 minutes on 8 cores is still missed; it stands in
   signoff/pending as ci_time_8_cores. Against the run of 284d826, the
   figures that moved in their printed digits are: start-up at tt 7 cycles
   instead of 8 (a reading near the 20 mV bound), the common-mode drift at
   ss_cold 8.1 and 6.8 mV instead of 8.3 and 6.7 and the folded one at
   ff_hot 8.8 instead of 8.7 mV, the tracking figure at tt 0.358 instead of
   0.353 mV, SFDR 0.02 to 0.15 dB higher, the -Vref/2 and zero flash
   thresholds up to 0.8 mV narrower (the flash slices load the latch
   less), power 1.502 instead of 1.513 mW at ff_hot, and the residue error
   at ss_cold (next note). SNDR moved by 0.004 dB at most.

Residue error at ss_cold after the logic split
   residue.stage1_error_pct at ss_cold read 0.104% instead of 0.083% after
   the stage logic split, from the +0.49 V sample. Its residue moved by
   6 uV, but the reference difference that the bench reads at the pins at
   the end of that hold moved from 499.65 to 499.44 mV, and the row takes
   the ideal residue from that reading. The charge that sets the residue
   left the references earlier in the hold, so the row is sensitive to the
   reference ripple at its reading instant at about 0.02% FS. Not
   investigated further; the row is met with 0.146% to spare.

Offset trim and calibration
===========================

Trim sign inverted
   The first offset_trim had each plate sample the level it should hold on.
   A plate whose bottom rises while stage 1 holds pulls its summing node and
   so its output the other way, and code 31 read -26.6 mV instead of
   +26.6 mV at tt in the offset_trim bench. The positive plate now samples
   vpos and holds on vneg, the negative plate the opposite, so a positive
   OFFSET raises the code as the calibration logic expects.

Trim step against its limits after extraction
   On the schematic the step read 0.859, 0.904 and 0.814 mV at tt, ss_cold
   and ff_hot with 76 ladder units: the 2 x 2 um plate carries more edge
   than a 5 x 5 um unit, so the MIM corners move it about 5% either way.
   The drawn plates couple 9.91 fF instead of the device's 9.25 fF, which
   was first taken to raise the step by 7%, and 82 units took the step at
   ff_hot to 0.774 mV and the positive range to 23.99 mV against 23.44.
   The extracted step had risen by only 2.5%, because the summing nodes
   gained capacitance too. With 78 units the extracted step reads 0.854,
   0.900 and 0.814 mV and the range at ff_hot 25.2 mV, 8% inside both
   limits.

Run time of the trim
   Each 64:1 tree holds 126 NMOS switches, so the trim cell added 268
   transistors to every bench that holds stage 1, and the residue bench at
   ff_hot went from 29 to 53 CPU seconds. A run with the trim code held
   static took as long, so the cost is device evaluation, not switching.
   A binary-weighted R-2R pair would take about 40 transistors, but its
   most significant leg must match the rest to about 0.17% (one sigma) to
   keep the step at mid-code within its limit, and with the kit's
   res_high_po matching (3.47% um) that takes about a millimetre of
   0.35 um poly a leg. The tree's ladder only needs each unit to match its
   neighbour. The tree stays, and the benches were shortened instead
   (next note).

Length of the trim and calibration benches
   The first offset_trim deck stepped 16 codes after its warm-up and took
   4.5 to 4.9 CPU minutes a corner, and its planted fault runs it again at
   every corner. Over all 64 codes at tt every step had lain within 0.5% of
   the others, so the deck now steps eight codes (both ends, both sides of
   0 and of the carries into the two top bits), 2.5 minutes at tt. The
   stages 3 and 4 characterisation deck had inherited the trim cell from
   front_end.inc with nothing on its plates; it is dropped there, which
   took the model bench at tt from 5.5 to 4.4 CPU minutes. The calibration
   bench gives the search 40 cycles (it needs 39 to CALSEL's fall) and
   probes five levels instead of seven.

Calibration bench read one sample late
   The first calibration deck applied each probe level one period early,
   so every code it read belonged to the next sample (the centre of code 0
   read 127). Each level is now applied 10 ns after the sample before it
   is taken. Its probe levels had also come out wrong, because compose
   reads "-0.25 -0.125" as one difference; they are computed from the
   probe index.

Model offset under mismatch is another sample's
   The first calibrated mismatch run printed the model's offset at the
   trim code that the transistors had found, as the offset left with its
   fraction. It read 0.22, -0.45, 1.28 and -1.04 codes on seeds 1 to 4,
   while every ramp, scrambled and over-range code of those seeds came out
   exact on transistors. The model's block decks are circuits of their own
   (front_end.inc), so each of their devices draws its own mismatch, not
   that of the same device in the converter deck: under mismatch the model
   stands for another sample of the design, and its offset is not the
   converter's. The figure was dropped. The offset left on transistors is
   bounded by the search itself (within one trim step below the
   transition) and, in CI, by the calibration bench's probes.

First valid code after calibration taken at VCM
   After a calibration the first code flagged valid was the conversion of
   the last sample taken at VCM, not of the input. The search cleared its
   busy flag four edges after CALSEL fell, but the IP registers a sample's
   code at the fifth rise of PHI1 after its sampling instant, because odd
   stages and the flash are re-latched. The model handed decisions on one
   edge earlier than the IP, so the logic bench saw the right code, and
   the calibration bench read only probes near mid-scale, where a VCM code
   looks like a probe's. The model now hands decisions on at the IP's
   latency, and the logic bench holds its input at the centre of code 40
   through one calibration: on the old logic it failed 77 checks over its
   seven cases, the held calibration's first valid code reading 128 (124
   beyond the trim range) instead of 40 (37). The calibration bench now
   also reads the first valid code with the input at the centre of code
   200 (calibration.cal_first_code_error_codes): with the old logic it read
   127 on mismatch samples 1 and 2 at tt (signoff sim, calibration, tt,
   2026-12-22). busy now clears five edges after CALSEL falls, so CAL to
   VALID takes 44 cycles. The decisions of the search were always made on
   the first sample after each trial, as the datasheet now says.

Output common-mode drift after large swings
   The drift rows read 16.0 and 17.5 mV at ff_hot on the nine-level
   staircase, but the folded drift passed 20 mV when OTA 1 swung between
   full-scale residues of opposite sign or came back from an over-range
   sample. The residue bench now holds those cases, and each drift window
   takes its values at both ends: the simulator's 1 ns points had let the
   window start up to a nanosecond late, on the rising tail of the kick,
   which hid up to 6 mV. On the old design the folded drift then read
   28.5 mV at ff_hot. The waveforms showed no slow drift: about 100 mV of
   charge taken from the outputs at the start of each hold, recovered with
   about 3.3 ns at ff_hot, left the common mode still 20 to 28 mV below
   its end value 6 ns in after large swings. The CMFB sense capacitors
   drive the gates of the whole load, whose 4.8/1 units held cmfb to 0.46
   of an output common-mode step. Three load units were tried on the
   extracted core at ff_hot (load and vbias_cmfb replica alike): 3.6/0.75
   gave 18.2 mV, 2.4/0.5 13.6 mV and 4.8/0.5 8.3 mV of folded drift. With
   4.8/0.5 cmfb follows 0.58 of a step, the lower overdrive adds
   transconductance, and the common mode recovers with about 1.5 ns. The
   loads also sit further from their knee, so every gain row rose by about
   1 dB. Larger CMFB capacitors (1.5 times) gave 19.6 mV and raised the
   settling time, and refresh capacitors equal to the sense capacitors
   20.3 mV. With 4.8/0.5 in core12 and core34 the folded drift is 10.3 mV
   at ff_hot, 5.9 mV at tt and 16.4 mV at ss_cold. At ss_cold both the old
   and the new design dip about 15 mV between 10 and 20 ns of a hold after
   a full-scale swing, while the starved fold node recovers; the old
   design's slower tail had hidden part of it in the window, where it read
   13.9 mV. 4.8/0.75 traded ss_cold (13.5 mV) for ff_hot (18.7 mV) and was
   not kept. The planted vbpc fault now leaves core12 at 64.4 dB at ff_hot
   and takes core34 to 63.1 dB, so that row catches it.

Planted faults
==============

The ota_ac fault stopped failing its row
   After every OTA current rose by 20%, the planted vbpc fault (xmpb three
   times too wide) took the core34 outputs more than 20 mV from VCM at the
   operating point of ota_ac, so the deck stopped with an error at every
   corner and no gain figure moved from pass to fail. A slip of one and a
   half times (2.7 um for 1.8 um) keeps the operating point and takes the
   folded gain of core12 to 61.5 dB at ff_hot.

The model fault
   A stage 1 bootstrap capacitor 2.5 times too small moved no model figure
   (SNDR 49.3 dB at tt, delay -284 ps for -111 ps), and one ten times too
   small broke every stage. The model fault is a vbnc bias device ten times
   too wide, which costs the folded stages 5% to 8% of closed-loop gain.

