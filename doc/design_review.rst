Design review
=============

The plan was reviewed before design work, in one round, by reviewers who had no part in it and who
worked concrete cases by hand. A second review of the plan added four cases (R2-1 to R2-4). The first
lane was then reviewed from its schematics, deck and waveforms (R3-1 to R3-6), and the plan revised
for it was read once more (R4-1 to R4-4). Each entry below holds the failing case, its severity, the
fix, and the test or run that covers it. A bench named in the last column is a bench of
``signoff/whipcord.toml``, judged by signoff. "Not built yet" means the covering test does not exist
in the project today; every such entry also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 28 30

   * - Id
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - The logic sees lsb = t0 xor t2 only. Sweeping t2 with t0 at the middle code makes every -1
       symbol wrong at every code, so neither outer slicer finds an error-free window.
     - t2's errors are counted on reference symbols +1 and +3 only, t0's on -3 and -1 only, t1's on
       msb. All codes reset to the middle code.
     - Bench ``logic``, cases outer_250mv_eye_40mv and outer_350mv_eye_40mv: 0 train failures.
   * - DR-2
     - high
     - Constant-gm holds gm*R, not I*R, so a DAC step derived from it grows about 2x from -40 to
       125 C and the trained outer threshold drifts above the +3 level. The replica's Vr drifts the
       same way out of its window.
     - The bias block adds a pnp_05v5 bandgap. DAC and replica currents are V_BG/R_x with R_x built
       from the loads' own res_high_po unit. Constant-gm feeds the CTLE tail only.
     - Bench ``dac_temp`` (rows dac_step, dac_step_tempco): bias and thdac on transistors, the step at
       -40, 27 and 125 C at every corner, at most 0.67 % off its 27 C value. Bench ``ctlecal`` prints Vc
       and Vr at both temperature ends. Bench ``drift`` (rows drift_errors, drift_bits) at every
       corner: the logic trained on the model at -40 C 1.71 V holds its codes over the ramp to 125 C
       1.89 V.
   * - DR-3
     - high
     - With outer levels of 350 mV the far error edge lies beyond the DAC's +-254 mV reach.
     - Outer levels at the slicers +-240 mV +-10 % (CTLE DC gain -4 to -3 dB), outer thresholds about
       +-160 mV. A window that reaches code 0 or 127 is train_fail, not a centre.
     - Bench ``slicer``: the training logic's search on the transistor slicers and DACs at the nominal
       outer levels on 20 mismatch samples at tt, ss and ff, the far edges also decided with the levels
       10 % high (figure reach_failures_high). Bench ``logic``, cases levels_high_offsets_30mv and
       levels_low_offsets_30mv.
   * - DR-4
     - high
     - A second free-running divider on ck180 starts independently and shifts phase 0 against
       phase 1, which no rotation undoes.
     - One divider chain on ck0. Phase 0's 500 MHz clock is that chain's output retimed on ck180.
     - Bench ``demux`` (row demux_start_states): the demux from each of the chain's four start states
       (.ic) at every corner, bits in order after one rotation. Bench ``logic``, case
       start_state_random.
   * - DR-5
     - high
     - A 1-bit loop around a quantised code dithers, and all five bank switches toggle during
       traffic.
     - Separate codes. rcode dithers freely. ccode is the lower code of rcode's dither pair, moved only
       when the pair moves, at a word boundary.
     - Bench ``logic``, cases balance_15_4 (10^4 decisions, 0 ccode changes) and
       balance_ramp_14_6_to_18_4 (4 changes, one way). Bench ``lane`` at tt (rows ccode_step_errors
       and ccode_step_bits): the lane at tt on transistors with the extracted, unit-decoded CTLE,
       ccode stepped 15 to 16 at a word boundary in mid-PRBS7: 0 errors in 272 bits.
   * - DR-6
     - medium
     - cal_done after five decisions; a search released while the bias starts ends at 0 or 31, and a
       dead ib_cal gives a random walk that never raises cal_fail.
     - Start on bias ok, cal_done only after a reversal, a known-answer check every 256 decisions,
       time-out to cal_fail.
     - Bench ``logic``, cases cal_stuck0, cal_stuck1, cal_inverted, cal_random, cal_pinned and
       cal_timeout: cal_fail within the time-out, training continues on the held code. Bench
       ``startup`` (rows startup_zero, startup_early_decisions) at every corner: bias block and replica
       on transistors with the calibration RTL through d_cosim, the bias block's pd released 10 ns into
       the run and rst_n at 22 ns, while the bias block starts; no charge period begins before bias ok,
       and the zero at the code the logic sets is held to 264 to 336 MHz.
   * - DR-7
     - medium
     - Alignment before any threshold search fails when a middle slicer's raw offset exceeds half of
       a 40 mV eye.
     - Each phase's t1 is centred first by a pattern-free scan of the msb ones-count.
     - Bench ``logic``, cases middle_offsets_22mv_ss and middle_offsets_22mv_eye_40mv: alignment
       succeeds.
   * - DR-8
     - medium
     - The replica's kIc costs more than its power budget, and C1's fixed load (6 to 9 % of C1) is
       a systematic zero error against the CTLE's 2 %.
     - b = 2 and R1 = 7 Rs (a = 7, with k = 15/7) keep kIc near 200 uA, so the replica draws 0.56 to 0.62 mW with kIc
       flowing in every cycle. C1's fixed load (2.1 % at code 12, half of it off bank switches that
       the CTLE has too) is listed term by term in the replica schematic.
     - Bench ``ctlecal`` prints Vc, Vr, the code and the replica's current at every corner and both
       temperature ends; the zero's error budget is listed term by term in the design note.
   * - DR-9
     - medium
     - 1e8 drift bits with cocotb waking every cycle take 17 to 24 CPU-minutes per corner.
     - The model computes blocks of 2^16 cycles in numpy; Python wakes per block and per decision.
     - The 1e6-bit drift run at tt, timed by hand: 1194 CPU-s of block runs, 17 CPU-s of replay in
       Icarus, so the 1e8-bit replay runs in Verilator (about 2 CPU-minutes). Bench ``drift`` prints
       each corner's CPU seconds.
   * - DR-10
     - medium
     - Noise and jitter in the model shrink its eye 15 to 21 % against the noiseless transistor eye,
       failing the 20 % agreement on noise alone.
     - Eye figures on the model and on transistors are both the noiseless worst case over the same
       symbols, codes and sampling phase.
     - ``tests/test_model.py``: the model fed the transistor lane's own pulse at tt gives its eye
       within 2 %. Row eye_agreement (bench ``lane``) at every corner.
   * - R2-1
     - high
     - In step 4 of training, t2 is swept while t0 sits at the middle code. A t0 with a +25 mV
       offset at a 40 mV middle eye reads 0 for +1 symbols between 20 and 25 mV, so lsb is wrong
       whenever t2 is right and no t2 code is error-free.
     - Hold t0 at code 0 while t2 is swept, and t2 at code 127 while t0 is swept. The rule is part
       of the training sequence in the design note.
     - Bench ``logic``, case outer_offsets_30mv_eye_40mv: 0 train failures.
   * - R2-2
     - high
     - With kIc switched on only during chg, the zero-period known-answer check compares 0 V with
       0 V, so the comparator's offset decides it and about half of all parts raise cal_fail.
     - kIc flows through R1 from the end of rst to the compare in every cycle, independent of chg.
     - ``benches/replica_tb.sp`` runs both known-answer cycles (chg held 0 and 2 periods) on
       transistors at every corner, and ``benches/replica_known_answer.py`` runs them on twelve
       fixed-seed mismatch samples at tt, whose comparator offsets fall on both sides of zero
       (-6.5 to +11.9 mV): every answer is right (built).
   * - R2-3
     - high
     - Moving ccode from 15 to 16 during traffic disconnects 15 units and connects a 16-unit
       capacitor holding an old voltage, a source-node step of about 95 mV that the CTLE amplifies.
     - Decode the five bits into unit capacitors so that each step switches one unit: 31 units of
       2 Cm a side, each switched by its own OAI21 of two row lines and one column line from a static
       predecoder, and the replica's C1 decoded the same way unit for unit.
     - Bench ``lane`` at tt, its second run (DR-5): 0 errors in 272 bits. Bench ``drift``: each ccode
       change steps the model's pulses at the word boundary and takes the switched unit's charge
       sharing off every slicer's margin.
   * - R2-4
     - medium
     - A DAC step 10 % low (reach 229 mV) with levels 10 % high and a 30 mV offset puts the outer
       eye's far error edge at 250 mV, beyond reach, so a good slicer fails training.
     - The DAC step is V_BG/R_x into like resistors (3.94 to 3.97 mV over corners and temperature,
       bench ``dac_temp``), so a 10 % low step does not arise. The reference pair weighs about 1.25
       times the signal pair, so the reach at the input is about +-318 mV (R3-3).
     - Bench ``slicer`` prints the budget at every corner; bench ``logic``, cases
       levels_high_offsets_30mv and levels_low_offsets_30mv. The reference pair now weighs about 1.25
       times the signal pair (R3-3).

Review of the first lane (R3) and of the revised plan (R4)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 28 30

   * - Id
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - R3-1
     - high
     - The replica balanced at codes 11 (tt), 1 (ss) and 26 (ff), where the CTLE's fitted zero was
       316.7, 346.3 and 303.2 MHz: ss 15 % high. The tails sat near triode at a 1.0 V input common
       mode, so their output resistance shunted Rs/2 and their drains loaded the sources.
     - Input common mode 5/7 vdd, a low-Vt pair and cascoded tails: at least 0.44 V across each tail
       and at least 120 x Rs/2 of output resistance; source parasitics 2.0 to 4.9 % of Cside; the
       replica's fixed load trimmed to the CTLE's (85 fF MIM).
     - Bench ``ctlecal`` at every corner and both temperature ends (row ctle_zero), printing the
       zero at the replica's own code (zero_replica_code_mhz); crossings in the design note. 291 to
       307 MHz by hand at every corner, temperature end and crossing.
   * - R3-2
     - high
     - The bank's range was nearly used up (codes 1 and 26 of 31), and a pinned code is cal_fail.
     - C0 and the unit recentred; on the drawn CTLE, whose extraction added about 12 Cm to each
       source node, C0 = 17 Cm: ccode 15 at tt, and every corner, temperature end and crossing
       calibrates between codes 6 and 26.
     - Bench ``ctlecal`` prints the code at every corner and temperature end; bench ``model`` prints
       the replica's balance at the corner.
   * - R3-3
     - high
     - The reference pair was about 17 % weaker than the signal pair, the raw offset 13.6 mV sigma,
       and the DAC's common mode moved apart from the CTLE's: the far edge needed about 305 mV
       against a 254 mV reach.
     - Eleven reference fingers against ten signal fingers: the reference pair weighs 1.24 to 1.29
       at every corner and crossing. The DAC's common mode is vdd - 0.19 V by the same law as the
       CTLE's (+-0.9 mV). Raw offset 8.1 mV sigma.
     - Bench ``slicer`` (rows threshold_error and slicer_offset, 20 samples) with the budget at every
       corner; bench ``logic``, cases at levels 10 % high and low with 30 mV offsets.
   * - R3-4
     - medium
     - The review benches ran in a make target beside signoff, which never judged them.
     - Each is a bench of ``signoff/whipcord.toml`` with its own project row.
     - Benches ``dac_temp``, ``demux`` and ``replica_known``, rows dac_step, dac_step_tempco,
       demux_start_states and replica_known_answers.
   * - R3-5
     - medium
     - The corners stood twice, in the locked limits file and in the hand-run header writer.
     - ``whipcord/header.py`` reads the locked file's corners; a crossing is a corner with other
       temperature, supply or passives.
     - ``tests/test_header.py``.
   * - R3-6
     - medium
     - The CTLE over-equalised at tt (-18.3 mV post-cursor), and the bench's phase search hid it by
       sampling 209 ps after the pulse's peak.
     - Peaking now 6.7 to 7.7 dB at every corner and crossing (``benches/ctle_ac.sp``). The sampling
       phase is the centre of the model's eye at each corner.
     - Benches ``model`` and ``lane`` print the pulse's cursors and the phase against the pulse's
       peak: per level unit 82.7, 84.8 and 77.7 mV with -5.3, -2.5 and -6.8 mV post-cursors at tt,
       ss and ff; the eye's centre lies 30, -2 and 54 ps after the peak.
   * - R4-1
     - high
     - A tail at 10 x Rs/2 still moves the zero 10 %, and with the code step and the comparator's
       offset ss lands near 347 MHz.
     - Tails at least 120 x Rs/2; the error budget listed term by term in the design note (measured
       on the extracted CTLE -4.6 to +3.1 % over corners and crossings, worst-case stack about
       +-7.4 % with C0 = 17 Cm).
     - Bench ``ctlecal``; crossings in the design note. The stack's 1.4 % over the +-6 % aim stands
       in ``signoff/pending``.
   * - R4-2
     - high
     - With levels 10 % high and 30 mV of 3 sigma offset, the far edge needs about 281 mV against the
       DAC's 254 mV end.
     - Reference pair about 1.25 times the signal pair (R3-3).
     - Bench ``slicer``: budget margin 10.2 to 17.2 mV at every corner and crossing without
       mismatch. Under mismatch the DAC reach itself spreads (218 to 274 mV); that stands in
       ``signoff/pending``.
   * - R4-3
     - medium
     - The plan's replica example held for one floating bank only; for a grounded bank it would pin
       rcode at 0.
     - k*a/b = 15/7 * 7/2 = 7.5, against pi*300 MHz*T = 7.54 for a grounded bank on each side.
     - Bench ``ctlecal``: every corner and temperature end balances inside the range.
   * - R4-4
     - medium
     - One phase's slicers kick the CTLE output at the other phase's instant by a decision-dependent
       step that the model lacked.
     - The model adds each slicer's kickback against its decision, from the slicer block runs of
       the same bench at the corner.
     - Row eye_agreement at every corner (bench ``lane``). The unit test against the lane's own
       waveform fails (the lane's waveform shows -2.3 mV against the decision, the block runs
       -0.17 mV): kept as an expected failure and listed in ``signoff/pending``.
   * - R5-1
     - low
     - Found by the drift run, not by a review: near each whole-code crossing of the replica's
       balance, 1 mV of comparator noise moves rcode over three codes for thousands of decisions, and
       ccode, moved after a net eight reversals at a new pair, changes 10 times at tt and 14 at ss over
       the ramp (8 and 12 reversals) where the plan expects a few changes. Each change costs a slicer
       part of its margin for a few symbols.
     - None yet: no change caused an error over 1e8 bits at any corner run, and the lane's ccode step
       on transistors gives 0 errors. A longer confirmation or a hysteresis of one code in rtl/cal.sv
       is the fix to weigh against the zero's error budget.
     - Bench ``drift`` prints ccode_changes and ccode_reversals at every corner. Listed in
       ``signoff/pending``.

Review of the specification as built (R6) and of the release-2 plan (R7)
-------------------------------------------------------------------------

The specification as built was reviewed from its netlists, benches, model, RTL, SDC and documents, with a
clean-clone CI run and a few short runs (R6-1 to R6-12); the plan of release 2 was read by one reviewer
who had no part in it (R7-1 to R7-5). The runs named below are by hand at one corner unless a signoff
run is named; a figure of the release run is in the datasheet's results.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 28 30

   * - Id
     - Sev.
     - Failing case
     - Fix
     - Test or run
   * - R6-1
     - high
     - The board coupling (10 nF a side, about 1 us) is a high-pass that moves the baseline at the
       slicers by up to 31.5 mV peak on PRBS31 at ss; the model and the drift treated the link as
       DC-coupled.
     - 100 nF a side, the value the datasheet requires, in every deck (``whipcord/lane.py``
       COUPLING_F). An ac run of TX, coupling, channel, term and CTLE at the corner gives the time
       constant and low-frequency gain (``whipcord/coupling.py``: 10.33, 11.23 and 9.56 us; 85.4,
       89.8 and 77.7 mV per level unit at tt, ss and ff). The link model carries it as a first-order
       high-pass of its own on the symbol stream; the drift applies it over the whole PRBS31 stream.
     - Benches ``model``, ``lane`` and ``drift`` print the coupling's figures; bench ``drift`` prints
       peak_wander_mv (7.61 mV at ss by hand, 0 errors in 100,662,720 bits, least margin 17.46 mV).
       ``make wander``: a 4.2 us +3 run at tt on transistors droops 75.77 mV at 4 us against the
       model's 75.76 mV; ``tests/test_wander.py`` holds that run's figures.
   * - R6-2
     - high
     - The documents cited a release run whose whipcord configuration had failed, disagreed with each
       other, and showed eyes older than the lane.
     - One ``signoff run --release`` of both configurations; README, datasheet results and PNGs from
       it, naming it.
     - The release report in the datasheet's sign-off section (``doc/results.rst``, generated);
       ``tests/test_datasheet.py`` fails on a figure missing from the run. The release run of 01ab3ac
       failed one row that the later commit 0ed1856 mends (ccode_step_bits, 256 bits at tt) and its
       ctle configuration timed out; the README names which figures come from which of the two commits'
       runs, and no release run of 0ed1856's whipcord configuration has been made.
   * - R6-3
     - medium
     - Row threshold_error measured an idealised search on a fitted line against synthetic clouds:
       DNL, slicer memory and kickback at the edges never entered.
     - Bench ``slicer`` runs the logic's search order and held codes on the transistor slicers and
       DACs with mismatch, the PAM4 clouds driven through the CTLE's measured output impedance; each
       candidate edge code is decided by simulation, the code set midway, its threshold measured.
     - Rows threshold_error (20 samples at tt) and threshold_error_corners (20 at ss and ff). By hand:
       worst 7.57, 7.60 and 9.07 mV at tt, ss and ff. Fault ``thdac_carry_dnl`` (bit 6's source at
       112 units of 128, about -8 LSB at the 63/64 carry): 20.27 mV at tt, sample 1.
   * - R6-4
     - medium
     - The model's eye centre was taken at the clock crossing, while the slicers decide one aperture
       (66 ps at ss) later.
     - The model reads its eye at the decision instants (clock crossing plus aperture) and centres
       those; the lane reads its transistor eye at the same instants.
     - Benches ``model`` and ``lane`` print decision_instant_ps and eye_centre_ps at every corner
       (model at ss by hand: 792.9 and 793.4 ps; lane at ss: 793.4 and 804.4 ps).
   * - R6-5
     - medium
     - cal_rst falls and cal_chg rises on one clk125 edge: chg arriving before rst releases would
       lose charge and move the zero up, one way only.
     - In the replica (rst and chg stay on one edge): its discharge switch takes rst AND NOT chg, so
       chg opens it through one gate whichever arrives first, and its comparator reset takes chg OR
       rst with rst's fall held 2.8 ns (ff, -40 C) to 5.9 ns (ss, 125 C), so a release before chg
       leaves no gap. Releasing rst a period early was not taken: the plates met C1 in the idle
       period (tt, -40 C: zero 299.5 to 281.9 MHz), and the replica cannot hold its reset through it
       alone. The SDC holds the calibration outputs within 2 ns of their edge, as its comment means.
     - ``make ctlecal-rst-skew`` (rst 0.2 ns late, tt, -40 C, extracted CTLE): ccode 15 both,
       zero 299.49 MHz both (0.00 %), balance 15.716 both, Vc 0.00 %. ``benches/ctlecal.py
       --rst-skew 1`` and ``-1``: zero 0.00 %, Vc -0.00 and +0.02 % (before the fix: rst 1 ns late,
       ccode 13, +6.69 %; 1 ns early, ccode 17). ``benches/replica_skew.sp`` (code 16, schematic):
       Vc within 0.08 % for rst 2 ns late to 2 ns early at tt -40 and 125 C, ss and ff (before the fix at
       tt, -40 C: -16.7 to +6.6 %).
   * - R6-6
     - medium
     - A window touching code 0 or 127 returned the slicer to code 64, killing the link though a
       usable window existed; no logic-bench case expected a failure.
     - The partial window's inner edge plus half the widest full window seen, or the end code, with
       train_fail raised; a code written before train_done ends the training with its flags.
     - Bench ``logic``: cases end_windows_outer_420mv_eye_110mv, traffic_after_end_windows (0 errors
       in 95,776 bits), d_held_at_zero (align_fail, train_fail 0x3F), reset_during_training,
       code_written_during_sweep; each shown by hand to catch its fault on a copy.
   * - R6-7
     - medium
     - The reset test checked output bits only: with a state machine's reset deleted, Icarus read
       every output known while the state stayed unknown.
     - The reset test probes 51 state and counter registers (calibration, training, aligner,
       checkers, demux, synchronisers, registers) and counts them in reset_unknown_bits.
     - ``tests/test_reset_faults.py`` applies ``tests/faults/logic_{cal,train,aligner}_state_reset_missing.patch``
       to copies: the reset test fails on each.
   * - R6-8
     - medium
     - The demux bench's data changed 350 ps after the clock at every corner, with stand-in clock
       inverters: its ss setup slack was about 116 ps optimistic.
     - Bench ``demux`` first measures three slicers and the Gray decoder behind clkbuf (latest valid,
       earliest change), then drives the demux from those times through clkbuf.
     - Bench ``demux`` at every corner, row demux_start_states; by hand, least setup and hold slack
       286/502, 185/444 and 347/491 ps at tt, ss and ff.
   * - R6-9
     - medium
     - 19.8 pF of MIM on each DAC reference node (238 pF in all) for a kick never measured.
     - Bench ``slicer`` measures the kick: with 3.7 pF a side its bound at the input is 1.0 to 1.6 mV
       over 20 samples at each corner, about a tenth of the threshold budget; 43 pF in all; time
       constant 10 ns at tt, 13 ns at ss.
     - Bench ``slicer`` prints ref_kick figures and dac_tau_ns; rows threshold_error and the eyes.
   * - R6-10
     - medium
     - ``make test`` failed on a fresh clone; the drift tests skipped without Verilator.
     - Two commands, ``make model`` (the main job at CORNER ?= tt) and ``make test``, each checking its
       tools by name and installing ``requirements.txt``; no test skips.
     - ``.ci/run`` runs those two first; ``tests/test_setup.py`` (a missing tool fails, Verilator's
       absence fails pytest, no test file skips).
   * - R6-11
     - low
     - replica_offset_mv printed 0.00, its bracket clipped.
     - The bracket's ends are printed.
     - Benches ``model`` and ``lane``: replica_offset_low_mv, replica_offset_high_mv (-43.72 and +35.07
       mV at tt).
   * - R6-12
     - high
     - CI did not hold on a clean clone: 4105 s and SIGNOFF FAIL on the drift's time-out under load.
     - Block runs in one module (``whipcord/blocks.py``); the lane deck's largest step 7.5 ps; the
       drift's three points side by side; the DAC-load fault caught by row dac_step; the main job on the
       model; every bench prints its CPU time; time-outs from measured wall times. Then: the block runs'
       operating points straight to gmin stepping where Newton always fails and a shorter slicer servo;
       bench slicer's decisions and probes; the calibration co-simulation at a 2 ns largest step with a
       breakpoint after every clock edge; the flow's cell padding, pin access reused and antennas
       repaired before global routing; each with its figures before and after in the design note.
     - ``.ci/run`` prints the table of CPU times with its wall time (``whipcord/cputable.py``). The
       CI script with ``--release`` on a clean clone of db99e7c: 3032 s and 282.8 CPU-minutes (3870 s
       and 357 before the later cuts), green but over 50 minutes by 32 s; listed in
       ``signoff/pending`` (ci_wall_time).
   * - R7-1
     - high
     - A one-UI jump of the 1 GHz clock is an inversion: a runt into the divider chain, an extra
       decision and a short clk250 cycle.
     - A phase rotator: a delay-locked line over one period with an interpolator, 128 codes with no
       end.
     - Bench ``rotator``, rows rotator_step, rotator_monotonic, rotator_glitch at every corner (release
       run of db99e7c, schematic): glitch met at every corner (narrowest pulse 470.1 ps or more); step
       and monotonicity met at tt and ss and missed at ff (17.91 and -1.10 ps) after four recorded
       attempts (``doc/attempts/``), listed in ``signoff/pending``. The rotator sits in the lane's clock
       path at every corner (commit 01ab3ac on): ``signoff sim ... lane --corner tt,ss,ff`` of commit
       0ed1856, PRBS7 0 errors of 272, 288 and 288 bits at tt, ss and ff, eyes 108.2, 121.9 and 84.5 mV, the
       ccode step run 0 of 272, the bench placing pcode at the model's eye centre.
   * - R7-2
     - high
     - With an open-loop line the fine scan needs codes beyond its ends for about half the skews.
     - The rotator's scan runs modulo 128.
     - Row phase_error (phase training); not built yet, listed in ``signoff/pending``.
   * - R7-3
     - medium
     - An on-chip UI measurement reads its flop's offset and goes stale along the drift.
     - No UI measurement: 64 rotator codes are one UI by the loop's lock.
     - Row rotator_step; the drift with the skew ramp (not built yet).
   * - R7-4
     - medium
     - The plan's budgets were smaller than what it adds.
     - Four skews a corner in CI, the sixteen-skew sweep as a make target, the coupling from an ac run,
       one drift bench for both scenarios.
     - Every bench prints its CPU time in the CI log.
   * - R7-5
     - medium
     - A termination row of -20 dB passes at ff -40 C by 0.03 dB on the resistor spread; a slicer row
       of 400 ps would let slicer and Gray reach 490 ps.
     - Termination row -18 dB; the slicer row from the valid-time budget when the drawings are filed.
     - The drawn blocks' configurations (not filed yet).
   * - R8-1
     - high
     - Loop dead after a clock stop, late clock or power-up; no output at ss, -40 C, 1.71 V.
     - Lost-clock and dead-line hold: vctrl preset, registers and latch reset; fixed-reference pumps; doubled
       tap inverters.
     - Rows rotator_start, rotator_start_cold.
   * - D-1
     - high
     - Found by bench drift: the rotator's delay outside its loop falls 113 to 196 ps along the ramp.
     - Not found: three recorded attempts missed (``doc/attempts/``).
     - Bench ``drift``, rows drift_errors, drift_bits; listed in ``signoff/pending``.
