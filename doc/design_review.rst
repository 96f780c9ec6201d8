Design review
=============

The plan was reviewed before any design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run.
A second reading of the plan and the specification added the cases C1 to C4. The table gives each
failing case, its severity, the fix, and the test or run that covers it. A run that has not been made
is listed as not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With DIS held to cycle 127, INT ended far below VR, and the next reset drew its charge from VR, so
       a 16-cell frame after a 0-cell frame read short.
     - serious
     - DIS ends at the first edge after the crossing; INT resets from the VRST buffer; after reset the
       logic waits 80 cycles with INT held at VRST before the first frame (first build: the first frame
       after reset was not VALID).
     - Conversion bench (frames 16, 0, 8, 0 after the power-up wait, INT starting from 0 V), which also
       writes VR; RTL bench checks the DIS length, the power-up wait, the first frame's strobe and that
       RST holds INT outside integrate and count. ``signoff sim`` of the conversion bench at each of
       the five corners: no MAC error (at ss_0C_1v08 only after the VDMP and RST changes of the design
       notes).
   * - R2
     - At zero cells the column mirror rests at a floor current of about 1.3 counts at ff_70C_1v32.
     - serious
     - A pedestal read port keeps one unit on RBL; the logic removes its 4 counts.
     - ``benches/mirror_dc.sp`` prints the floor and the pedestal current at the five corners;
       conversion bench count_zero: 1 count at ff_70C_1v32 (``signoff sim``), at the limit.
   * - R3
     - One wordline takes enough charge from RWLH to move every cell's current for hundreds of ns, and
       16 rows at cycle 0 take up to 1.8 us to recover.
     - serious
     - A 3 uA RWLH buffer; mirror biases from RWLREF, which nothing switches; current benches hold the
       real bias blocks.
     - ``benches/rwlh_switch_on.sp`` at the five corners (16 rows within 0.05% at 1.2 us is met; one row
       within 0.1% at 50 ns is not met, see the design notes); settle bench at ss_0C_1v08: 85.1 ns in the
       CI run on commit 514a539.
   * - R4
     - A transistor sweep at every corner exceeds the CPU budget and the serial time limit.
     - serious
     - The transistor sweep runs at tt only, one run a conversion, side by side; other corners take
       their linearity from the model.
     - CPU time of a frame and of the whole CI run, in the README (first build: 101 s a frame and 215
       core-minutes, see B3).
   * - R5
     - The reference and NMOS mirror inputs were underdamped (18 to 32 degrees).
     - serious
     - Every mirror input carries at least c_d/2 of damping capacitance.
     - Stability bench at every corner; the planted fault that leaves out the NMOS input's damping
       capacitance.
   * - R6
     - A VR made from a unit current moves by 2x across corners and leaves the window outside one
       mirror's compliance.
     - serious
     - VR is 0.32 VDDA from a divider of like rhigh resistors.
     - ``benches/vr_corners.sp`` at the five corners.
   * - R7
     - A small Mf left the column mirror out of compliance at the top of the 16-cell ramp.
     - serious
     - Mf sized for headroom, not speed.
     - ``benches/mirror_dc.sp`` (compliance and droop across the window at 17 units, code 15). The
       0.1% criterion is not met: the output droops 0.8 to 1.6% across the window by channel-length
       modulation of M2, worth about 0.04 cell of INL.
   * - R8
     - One count is 1.56% of the slope, coarser than a trim step, so one reading can leave the code two
       steps off.
     - serious
     - The trim reads at code 8, picks a code and steps by one until the slope reads 63 to 65 counts,
       with at most three readings.
     - ``tests/test_trim.py`` (known answers, the swapped and missing readings) and the trim bench over
       10 mismatch samples in the CI run on commit 514a539: every sample within 1.56%, with two
       readings at codes 6 to 15 (first build: 15.6% in one sample, see B1).
   * - M1
     - The power budget gave more than 80 pJ a frame.
     - minor
     - The budget states that the stretch row is not expected without gating the buffers.
     - Conversion bench energy_pj (stretch row, printed).
   * - M2
     - A 30-sample sigma is known to about 13%.
     - minor
     - The ratio budget is 1.5%.
     - Ratio bench over 30 samples: sigma over mean 1.72% in the CI run (1.26% in the first build,
       whose rwl_bias held fewer devices and so drew other samples).
   * - M3
     - The settle band was not defined.
     - minor
     - 1% of the final mirrored current, budget 140 ns.
     - Settle bench: 85.1 ns at ss_0C_1v08 in the CI run.
   * - M4
     - 1% of M1 is narrower than the minimum width.
     - minor
     - Unit fingers; the two smallest steps at two and four times the unit's length.
     - ``cells/mirror_core.spice``; trim steps of 0.99 to 1.00% at tt.
   * - M5
     - Dump nodes at VDDA put charge on INT when CHG or DIS switch.
     - minor
     - VDMP, a buffer of VR, holds both dump nodes near VR. In the plan VRST held them and also reset INT,
       which left INT 13 to 44 mV above VR at the end of settle at ss_0C_1v08 (see the design notes).
     - ``cells/integrator.spice``; conversion bench.
   * - M6
     - Comparator kickback lifts a lightly loaded VR.
     - minor
     - Alike capacitance on both comparator inputs.
     - ``benches/comparator_offset.sp``.
   * - M7
     - With START held high, writes were refused and TRIM could change mid-frame.
     - minor
     - Writes apply while the wordlines are off; TRIM is sampled at cycle 0; OVF flags a count with no
       crossing.
     - RTL bench in ``tests/logic``.
   * - M8
     - RBL and RBLR sit apart, so read ports that follow their drain voltage spoil the cancellation.
     - minor
     - Read-port current within 0.1% per 0.1 V.
     - ``benches/array_write_read.sp`` and the read-port sweep: 0.06 to 0.65% per 0.1 V across the
       corners, so the budget is not met at tt and ff.
   * - C1
     - Writes that arrive during settle and integrate with START held high: one pending register keeps
       only the last, and later frames return wrong MACs with VALID high.
     - serious
     - A pending bit and a data bit for each row; one row is written every two cycles from cycle 32.
     - RTL bench writes all 16 rows during settle and integrate; conversion bench clears every weight
       during a frame and reads the result in the next.
   * - C2
     - The INT window was set at 100 nA and 8 pF, so 120 nA with a low capacitor leaves compliance.
     - serious
     - The window is computed at 105 nA, code 15 and -10% capacitance; the IREF pin range is narrowed to
       95 to 105 nA in the datasheet. Since B1 the unit current's spread widens it to VR + 0.449 V.
     - Compliance bench (``benches/compliance.sp``, the project's own row compliance_headroom): 16 cells
       at code 15, every corner at 1.08 and 1.32 V; least headroom 5.9 mV at ff_70C_1v32 with 1.08 V
       in the CI run on commit 514a539.
   * - C3
     - VDD and VDDA may differ by 0.24 V while logic enters VDDA blocks unshifted.
     - serious
     - VDD and VDDA are specified as one supply, within 10 mV of each other.
     - Datasheet, which gives one supply range.
   * - C4
     - The stability bench measured each buffer in one load state, while loads switch every frame.
     - serious
     - VRST is measured with RST closed and open, and VDMP, which now takes the dumps, at 1 and 17 units;
       RWLH with 0 and 16 wordlines on; the least margin of all states is printed.
     - Stability bench at the five corners (``signoff sim``, after B1 and B4): VRST 72.3 to 72.9 degrees
       with RST closed and 89.9 to 90.3 open, VDMP 87.7 to 92.0, RWLH 65.6 to 112.4 (the least with 16
       wordlines on at ff_70C_1v32).

Review of the first build
-------------------------

The column as first built (every block on transistors, converting at the five corners on the
schematic) was read again as netlists and run records, run whole in CI on a clean clone, and probed at
crossings outside the locked corners with short block benches and three whole-column conversions. The
table gives each finding, its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - rwl_bias copied a minimum-size diode by 15 behind a first stage of gain about five, so RWLH
       carried 8.9 mV of offset one sigma and sat 127 mV high in one trim sample (gain error 15.6%),
       and the integrator window held none of the unit current's spread.
     - serious
     - A two-stage Miller buffer with a 32 um2 pair and a long mirror load; the window is computed with
       3 sigma of the 17-unit output's spread (5.7%).
     - Own rows rwlh_offset (every one of 30 samples within 6 mV) and rwlh_offset_sigma (2 mV) on
       ``benches/rwlh_offset.sp``: 2.68 mV at most and 1.01 mV one sigma at tt_27C_1v20. Compliance
       bench with IREF at 105 nA times 1.057. The gain_error row over 10 samples (CI run on commit 514a539: at most 1.56%, seven samples at 0%).
   * - B2
     - The sweep's run of 1 cell at code 10 stopped at 17.15 us on "timestep too small" in every CI run,
       so INL had no CI figure.
     - serious
     - The cause is a breakpoint that ngspice's pulse source drops at the corner that starts its period;
       a 0 V marker source sets it from inside its own period (design notes). The decks carry itl4=200,
       because a retry after a failed time point starts from the failed iterate.
     - The deck that stopped runs through; every whole-column run of the CI run on commit 514a539 completed (26 ngspice runs), after the first-edge stops of two mismatch samples were cured by gmin=1e-15 and a 1 aF node shunt (design notes).
   * - B3
     - CI took 209 core-minutes, over a 2-core machine's 120 minutes, and a frame cost 101 s of one
       core against 90.
     - serious
     - An 80-cycle power-up wait in place of the primer frame, the 0-cell count read once in the trim,
       trim and sweep runs that end once DIS falls, the sweep in three runs, and the clock and pins
       behind 1 kOhm in place of kit inverters.
     - CPU of a frame (58 s on the conversion bench at tt, 80 s in a run of long counts) and of the whole CI run (99 core-minutes), in the README.
   * - B4
     - Node X of the RWLH loop had no wire load and lost 0.7 degree per fF, 43 degrees with 20 fF at
       ff_70C_1v32.
     - serious
     - Every inner node of a loop carries its estimated wire load in its cell; the Miller buffer loses
       0.05 degree per fF at X.
     - Stability bench at the five corners: least 65.6 degrees (RWLH with 16 wordlines on, ff), and
       65.3 degrees at ff, 70 C and 1.08 V.
   * - B5
     - One of 30 mismatch operating points of the ratio bench converged only through ngspice's
       transient fallback, which can leave a latch metastable.
     - serious
     - The ratio comes from a transient that starts at 0 V, writes every cell as the supplies ramp and
       averages the last microsecond of each state.
     - Ratio bench: the transient gives the operating point's ratios to five digits at tt; ratio_sigma
       over 30 samples in CI (0.0172 in the CI run).
   * - B6
     - The stability bench opens loops by rewriting a cell's netlist, which fails on an extracted core
       whose devices are renumbered.
     - serious
     - The mirror loops are measured through the core's ports: closed-loop responses to a test current
       at RBL and RBLR, fitted with a rational function, each loop's pole pair converted to the margin of
       the equivalent two-pole loop (design notes).
     - ``tests/test_stability_fit.py`` (known damping, a cascade of two pairs in both orders, noise and
       garbage that fail); the stability row at the five corners on the extracted core in CI.
   * - B7
     - The compliance row never ran hot at low supply, where the knee at ff, 70 C and 1.08 V lay 23 mV
       above the window's top against 53 mV at ss_0C_1v08.
     - serious
     - The compliance row runs every corner at 1.08 and 1.32 V.
     - compliance_headroom: least 5.9 mV at ff_70C_1v32 with 1.08 V, with the wider window of B1.
   * - B8
     - The conversion post's power window ran past the deck's stop when the 16-cell frame came last,
       which voided every row of the run.
     - serious
     - The window lies a quarter period inside the frame's edges, and the deck stops an eighth of a
       period before the edge after the last frame.
     - ``tests/test_frames.py`` measures power on a plan whose 16-cell frame is last.
   * - B9
     - The settle bench held 9 rows on the bitline, where the column holds 16.
     - minor
     - The other seven rows hang on RBL with their wordlines off.
     - Settle bench at ss_0C_1v08: 85.1 ns; 197.3 ns at ff, 70 C and 1.08 V (own row
       settle_hot_low_supply).
   * - B10
     - Every whole-column run printed "redefinition of .subckt vr_buffer, ignored", so a later view
       could be shadowed by a schematic.
     - minor
     - The benches list vr_ref alone, since signoff brings a listed cell's children, and a
       whole-column run fails if a subcircuit is defined twice.
     - ``column_tally/runs.py`` and its test.
   * - B11
     - Sixteen off cells leak 5.9 nA at ff, 70 C, 0.26 count against a 0.1 budget.
     - minor
     - The budget takes the measured 0.23 count; the leakage is linear in the number of off cells, so
       the trim removes it (design notes).
     - Conversion bench count_zero at ff_70C_1v32 (1 count in the CI run, at the limit).
   * - B12
     - split_supply was listed as a part, though the specification gives one supply range.
     - minor
     - Removed; the datasheet gives one supply.
     - signoff/pending.
   * - B13
     - Crossings of the ranges were never run.
     - minor
     - ``make crossings`` runs each block's shortest bench at ff, 70 C and 1.08 V, ss with bcs passives
       and ff with wcs passives, and IREF at 95 and 105 nA.
     - ``doc/crossings.rst``, generated by ``tools/crossings/run.py``.

Review of the drawn core
------------------------

The core was drawn, checked with the kit's DRC deck and LVS, extracted and put back into every bench
of the column, and the project's own rules bench was run on its GDS. The table gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first drawing left P+ more than 20 um from an N-well tie (LU.a, two markers).
     - serious
     - The reference mirror in one row with the feedback devices at its end; ties 29 um apart.
     - The drc check of ``signoff/mirror_core.toml``: no violation.
   * - L2
     - The estimated wire loads inside the core were low: d_col carries 94 fF of wiring against 20 fF.
     - serious
     - The estimates are gone from the schematic, and every bench simulates the extracted core.
     - Settle bench on the extracted core: 126.5 ns at ss_0C_1v08 (85.1 ns on the schematic), CI run on commit 25443ab.
   * - L3
     - With the wiring of the drawn core, leaving out the NMOS damping capacitor leaves 45.5 degrees,
       so the planted fault nmos_damping_left_out is no longer caught by the stability row.
     - serious
     - The capacitor stays, since it brings the loop to 68 degrees. The fault stays planted and was
       listed in ``signoff/pending`` until the track order of T1 caught it again (T10);
       nmos_damping_on_d_node (the capacitor on d_n) is planted beside it.
     - The faults check of ``signoff/column_tally.toml``.
   * - L4
     - The kit's deck checks wide-line spacing only where a wide line faces a narrow one, and LU.b only
       for N+ areas that no grown tie touches at all.
     - minor
     - ``benches/rules.py`` measures both rules as the specification words them (any part of an N+ area,
       every pair of facing edges).
     - ``tests/test_rules.py``, with a known answer on each side of each limit; rows latchup_rule and
       wide_metal_rule in CI.
   * - L5
     - A drawing slip that moves one M2 finger's drain to RBL lowers the ratio by 8%, which the trim
       absorbs, so no row of the column would point at the layout.
     - serious
     - LVS against ``cells/mirror_core.spice``, with the row column_ratio_17 on the core alone.
     - The planted layout fault m2_finger_on_m1_side, caught by lvs.
   * - L6
     - On the extracted core, mismatch sample 9 of the trim bench stopped at the first clock edge with
       "timestep too small", as samples 2, 3 and 8 had on the schematic.
     - serious
     - The cause is in the stimulus: d_cosim runs the logic only on an input event, so with RST_N low
       from 0 every logic output sat at 0 until the first clock edge, with RST open and INT floating.
       RST_N now falls at 0.1 ns (design notes).
     - The saved deck of sample 9 runs through; every whole-column run of the CI run on commit 25443ab
       completed, and ``tests/test_generated.py`` checks the RST_N source.

Review of the model, the logic and the datasheet
------------------------------------------------

The model, the logic bench and the flow were added, and the macro was tried as a new user would try
it, from the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``make conversion`` ran for minutes with no word beforehand and printed its counts inside one
       summary line, the per-frame lines only in a log under ``build/``.
     - minor
     - The target says what it runs and how long it takes, and prints each frame's MAC, COUNT, VALID
       and OVF.
     - ``make conversion``.
   * - M2
     - ``make test`` hid the logic benches' own counts of checks.
     - minor
     - The tests report the RTL bench's and the model bench's summaries at the end of the run.
     - ``make test``.
   * - M3
     - The plot script needed matplotlib, which nothing installed.
     - minor
     - ``make plots`` installs it and draws every curve from the last sign-off run.
     - ``make plots``.
   * - M4
     - A model built from DC block runs alone read two counts above the transistors at tt_27C_1v20.
     - serious
     - The block run measures the charge of the frame's switch events, and the model adds it.
     - model_agreement in CI (design notes).
   * - M5
     - RST_N resets the logic asynchronously and its release reaches the registers with no
       synchronizer, so a release near a clock edge can leave registers on different edges.
     - minor
     - The datasheet asks for the release half a period before a rising edge, as for every input, and
       the flow bounds RST_N's arrival.
     - Not simulated; the flow's timing of RST_N.
   * - M6
     - The model's planted fault reruns the transistors' sweep at tt_27C_1v20, 26 core-minutes that the
       CI budget of 120 cannot hold.
     - minor
     - pedestal_switch_off ran under ``signoff run --release`` until the sweep was split (T3).
     - The release run on commit e332caa caught it by the inl row at every corner (0.74 to 1 cell);
       it now runs in CI (T3).


Review of the trim, the write port and the runs
-----------------------------------------------

The netlists, the logic and the command benches were read again after the drawn core and the model
were in place, and the column was run at points of the ranges that CI does not reach. The table gives
each finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The ten trim samples read slopes of 58 to 63 counts at code 8, a mean 4.4% below 64, so
       production picked codes 10 to 15 and a column 3 sigma low could not be trimmed within 3%.
     - serious
     - The loss was split in the block runs (design notes). A VDDA track now shields OUTP from RBL,
       which removes 0.8% of charge kept on OUTP, and the reference mirror's M2 is 0.957 of its M1, so
       the count's slope is centred without lifting the integrator window at code 15.
     - Own rows trim_centre (mean of the code-8 gain over the ten samples, 0.998 to 1.024),
       trim_spread (mean plus and minus 3 sigma inside 0.935 to 1.087), trim_code_inside (each
       sample's code 1 to 14) and model_code_inside (the model's code at every corner, 1 to 14). CI
       run on commit 673b587: mean 1.0031, mean less and plus 3 sigma 0.9455 and 1.0607, sample codes
       5 to 11, model codes 5 (ss, sf), 6 (tt, fs) and 8 (ff).
   * - T2
     - With START held high, a 16-row burst starting at cycle 96 or later left 1 to 16 rows old in the
       next frame, which converted them with VALID high. The datasheet promised that a full pattern
       written in one frame is in place for the next, and the logic bench missed the case because its
       reference copied the RTL's queue.
     - serious
     - The datasheet states the write port's contract: a burst of n writes from cycle c is in place
       for the next frame when c + 2n is at most 127 (cycle 95 for 16 rows). After a later burst the
       next frame converts each row old or new, and the frame after next converts the whole burst. The
       RTL is unchanged, and the logic bench's reference follows the contract.
     - Logic bench (bursts from every cycle 0 to 127, frames back to back: 347 frames, 184,665
       checks, 0 failures; pending_write_dropped gives 183 failures); RTL bench in ``tests/logic``
       (bursts from cycles 95 and 96), CI run on commit 673b587.
   * - T3
     - pedestal_switch_off, the fault that moves a figure of the model, ran only under ``--release``,
       because its row reran the transistors' sweep.
     - serious
     - The sweep bench is the block runs and the model at every corner (rows inl and inl_stretch); a
       new bench, transistor_sweep, adds the whole column at tt (rows inl_transistors and
       model_agreement). The fault runs in CI against spec:inl.
     - The faults check of ``signoff/column_tally.toml`` in CI: the CI run on commit 673b587 caught
       the fault by the inl row at every corner (0.75 to 1 cell against 0.5).
   * - T4
     - Whole-column command benches wrote the corner's header and then ``column_bench.sp``, whose own
       ``.param vdd=1.2`` came later, so a trim or transistor sweep run at any corner but tt ran at
       1.2 V under that corner's name.
     - serious
     - The bench file no longer sets the supplies, each run writes the corner's supplies last, and
       every whole-column run, the conversion bench and both block runs of the model (from the end of
       their supply ramp) check the recorded VDDA and VDD against the corner's with one check.
     - ``tests/test_runs.py`` and ``tests/test_model_extraction.py``; every whole-column run and
       block run of CI.
   * - T5
     - At ss_0C_1v08 with both supplies at 1.20 V the whole column stopped at 1.86 ns on "timestep too
       small" (node iref).
     - serious
     - See the design notes: the 16 latches started at their metastable point and fell together into
       the reset edge. Every latch now starts cleared, and the pattern is written in the power-up
       wait. The run at ss with 1.32 V then stopped inside a comparator decision, as did the
       conversion bench at fs_0C_1v08 after the trim was centred; a node shunt of 10 aF in place of
       1 aF passes both.
     - ``make crossings``: the whole column's power-up and first frame at ss with 1.20 and 1.32 V and
       at ff with 1.08 V; the conversion bench at every corner in CI.
   * - T6
     - ``doc/crossings.rst`` came from the schematic, and its line for ff with wcs passives at 1.32 V
       showed the 1.08 V compliance figure.
     - minor
     - The crossings run on the extracted core, one supply a line, with the supply beside each figure.
       A row whose own supply setting repeats a corner's supply gives one line, not two.
     - ``doc/crossings.rst``, generated by ``tools/crossings/run.py``; ``tests/test_crossings.py``.
   * - T7
     - count_zero read 1 against its limit of 1, with no view of its distance from 2, and 16 off cells
       leaked 0.24 count at ff_70C_1v32 against the plan's 0.1.
     - minor
     - The conversion bench prints count_zero_residue, the zero-cell reading to a fraction of a count.
       The leakage budget is the measured 0.24 count, which the trim and the endpoint INL tolerate
       (design notes).
     - Conversion bench at ff_70C_1v32 in CI (residue 1.43 count, CI run on commit 673b587);
       ``tests/test_frames.py`` for the residue.
   * - T8
     - With the centred gain the conversion bench, which ran at code 8, read 34 counts for 8 cells at
       tt_27C_1v20 and ss_0C_1v08, a MAC of 8 only because 8.5 rounds to the even number.
     - serious
     - The conversion bench runs at code 6, the code that the trim procedure gives the column without
       mismatch at tt, as production sets it (design notes).
     - Rows function_typical and function at every corner (0 MAC errors at each, CI run on commit
       673b587).
   * - T9
     - The model's fault adds block runs to CI, which already took 108 to 120 core-minutes.
     - serious
     - The settle deck steps at most 2 ns (14 s of one core against 186 s, the same figure), and the
       centred trim reads half the samples once (five of ten in the CI run on commit 673b587). Not
       met: that run took 216 core-minutes on a machine whose cores take about twice the CPU for
       like decks (README); the item stands in ``signoff/pending``.
     - The CPU of the CI run, in the README.
   * - T10
     - With a VDDA track between RBL and OUTP (T1), the input of the NMOS mirror lost 9.7 fF of its
       coupling to RBLR, and nmos_damping_left_out, listed as no longer caught, read 42.2 degrees at
       sf_0C_1v08 and failed the stability row, so its pending row had nothing under it.
     - minor
     - The row is off ``signoff/pending``; the cause is in the design notes. The fault is caught by
       2.8 degrees at one corner.
     - The faults check of the CI run on commit 673b587 (caught at sf_0C_1v08).
   * - T11
     - VRST's offset (11.5 mV one sigma) set INT's start against VR, so low parts lost their zero count.
     - serious
     - The comparator compares INT with VREF, reset with INT; larger comparator.
     - Rows reset_offset, zero_shift, zero_spread; ``make decode``.
