Design review
=============

The plan was reviewed before design work, in one round, by reviewers who had no part in it and who
worked concrete cases by hand. A second review of the plan added four cases (R2-1 to R2-4). Each entry
below holds the failing case, its severity, the fix, and the test or run that covers it. "Not built
yet" means the covering test does not exist in the project today; every such entry also stands in
``signoff/pending``.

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
     - Logic-bench case on the model with outer levels of 250 and 350 mV at a 40 mV eye. Not built yet.
   * - DR-2
     - high
     - Constant-gm holds gm*R, not I*R, so a DAC step derived from it grows about 2x from -40 to
       125 C and the trained outer threshold drifts above the +3 level. The replica's Vr drifts the
       same way out of its window.
     - The bias block adds a pnp_05v5 bandgap. DAC and replica currents are V_BG/R_x with R_x built
       from the loads' own res_high_po unit. Constant-gm feeds the CTLE tail only.
     - ``benches/dac_temp.sp``: bias and thdac on transistors, the step at -40, 27 and 125 C at tt,
       ss and ff (built; 3.945 to 3.979 mV). The drift run trained at the ramp's start is not built yet.
   * - DR-3
     - high
     - With outer levels of 350 mV the far error edge lies beyond the DAC's +-254 mV reach.
     - Outer levels at the slicers +-240 mV +-10 % (CTLE DC gain -4 to -3 dB), outer thresholds about
       +-160 mV. A window that reaches code 0 or 127 is train_fail, not a centre.
     - The lane prints the outer levels and each threshold's distance to the DAC's reach (built).
       Slicer bench with the search emulated at 220 and 265 mV outer levels: not built yet.
   * - DR-4
     - high
     - A second free-running divider on ck180 starts independently and shifts phase 0 against
       phase 1, which no rotation undoes.
     - One divider chain on ck0. Phase 0's 500 MHz clock is that chain's output retimed on ck180.
     - ``benches/demux_states.py``: the demux from each of the chain's four start states (.ic), bits in
       order after one rotation (built). Logic case with a random start state: not built yet.
   * - DR-5
     - high
     - A 1-bit loop around a quantised code dithers, and all five bank switches toggle during
       traffic.
     - Separate codes. rcode dithers freely. ccode is the lower code of rcode's dither pair, moved only
       when the pair moves, at a word boundary.
     - Logic cases at a balance of 15.4 and on a ramp, and the lane stepping ccode 15 to 16 in
       mid-PRBS7. Not built yet.
   * - DR-6
     - medium
     - cal_done after five decisions; a search released while the bias starts ends at 0 or 31, and a
       dead ib_cal gives a random walk that never raises cal_fail.
     - Start on bias ok, cal_done only after a reversal, a known-answer check every 256 decisions,
       time-out to cal_fail.
     - Logic cases with a random, stuck and inverted comparator. Not built yet.
   * - DR-7
     - medium
     - Alignment before any threshold search fails when a middle slicer's raw offset exceeds half of
       a 40 mV eye.
     - Each phase's t1 is centred first by a pattern-free scan of the msb ones-count.
     - Logic case at the slow-corner eye with +-22 mV offsets. Not built yet.
   * - DR-8
     - medium
     - The replica's kIc costs more than its power budget, and C1's fixed load (6 to 9 % of C1) is
       a systematic zero error against the CTLE's 2 %.
     - b = 2 and R1 = 8 Rs keep kIc near 200 uA, so the replica draws 0.56 to 0.62 mW with kIc
       flowing in every cycle. C1's fixed load (2.1 % at code 12, half of it off bank switches that
       the CTLE has too) is listed term by term in the replica schematic.
     - ``benches/replica_tb.sp`` prints Vc, Vr, the balance code and the power at tt, ss and ff
       (built). The ctlecal bench at every corner and both temperature ends: not built yet.
   * - DR-9
     - medium
     - 1e8 drift bits with cocotb waking every cycle take 17 to 24 CPU-minutes per corner.
     - The model computes blocks of 2^16 cycles in numpy; Python wakes per block and per decision.
     - A 1e6-bit timed drift run. Not built yet.
   * - DR-10
     - medium
     - Noise and jitter in the model shrink its eye 15 to 21 % against the noiseless transistor eye,
       failing the 20 % agreement on noise alone.
     - Eye figures on the model and on transistors are both the noiseless worst case over the same
       symbols, codes and sampling phase.
     - ``tests/test_eye.py``: the eye code on waveforms with a known eye (built). The model's 2 %
       agreement test: not built yet.
   * - R2-1
     - high
     - In step 4 of training, t2 is swept while t0 sits at the middle code. A t0 with a +25 mV
       offset at a 40 mV middle eye reads 0 for +1 symbols between 20 and 25 mV, so lsb is wrong
       whenever t2 is right and no t2 code is error-free.
     - Hold t0 at code 0 while t2 is swept, and t2 at code 127 while t0 is swept. The rule is part
       of the training sequence in the design note.
     - Training case with +-30 mV offsets at a 40 mV eye. Not built yet.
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
     - Decode the five bits into unit capacitors so that each step switches one unit.
     - Not built yet: the bank is binary in this first lane. A transistor run with a code step in
       traffic and the disturbance in the drift model are pending.
   * - R2-4
     - medium
     - A DAC step 10 % low (reach 229 mV) with levels 10 % high and a 30 mV offset puts the outer
       eye's far error edge at 250 mV, beyond reach, so a good slicer fails training.
     - Open. The DAC step is V_BG/R_x into like resistors and measures 3.945 to 3.979 mV over
       corners and temperature (reach at least 250 mV), so a 10 % low step does not arise here.
       With levels 10 % high and the slicer's measured offset (13.6 mV sigma) the far edge is still
       176 + 44 + 41 = 261 mV: the slicer's offset or the level plan must come down.
     - The lane prints each threshold's distance to the reach at tt (built). The corner check and
       the training case at the extremes: not built yet.
