Design review
=============

The architecture was reviewed before any circuit was designed, and a second reading of the plan
followed. Each finding below names the case that fails, its severity, the change that was made
(or the reason for none) and the test or run that now covers it. Figures quoted for a run are in
the datasheet table of the README, with the run that made them.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 0.5 pF hold capacitor keeps its own kT/C_H, 141 uV differential at 85 C, so the noise
       row (80 uV) fails at every corner while a bench using kT/(C + C_H) passes.
     - high
     - No hold capacitor. The sampler connects the resting 4 pF cap set straight to the
       follower gates, and the set is reset after read-out.
     - ``tests/test_measure.py`` (kT/C_H of 0.5 pF gives 141 uV, the cap set 50 uV and 43 uV
       through the follower), and the ``noise`` bench on the read-out path.
   * - DR2
     - A 0.42 um unit switch at mid-supply varies the unit conductance by 2.5 % or more, and
       the DNL of 30 samples reaches 0.5 to 0.9 LSB.
     - high
     - Unit transmission gate of a 1.3 um low-threshold NMOS per unit (1.4 um for the single
       unit) and a 0.65 um low-threshold PMOS (0.42 um for the single unit).
       The 3 % bound holds at typical only. At the slow corner (ss, 1.62 V, -40 C) no
       1.8 V switch of sensible size reaches it at mid-supply, which is recorded in the notes.
     - ``rdac_dnl`` with 30 samples prints ``switch_ohm`` and ``g_full_source_us``;
       ``make dnl-slow`` repeats it at the slow corner.
   * - DR3
     - 224 memory bits and 40 control flops clocked at 200 MHz take about 2.9 mW with the
       clock tree, against 1.0 mW in the budget.
     - medium
     - The memories' clock is gated by a latch-based gate, so the storage registers clock
       only on writes, and writes are taken only while ``run`` is low.
     - The ``power`` bench prints ``sequencer_mw`` from the synthesized netlist with the
       activity of the same write-then-run workload, as its own term. The clock tree is not
       in it until the flow is built.
   * - DR4
     - At the slow corner C1 is 4 to 5 fF, R_unit C1 reaches 0.6 ns and C1 adds 20 to 30 %
       to g_LSB, so the tap mapping and the recharge budget were wrong.
     - medium
     - The mapping takes the simulated unit conductance with C1, and the codes are searched
       over g_LSB from -30 % to +42 %.
     - ``c1_charge`` prints C1 per unit and per branch and the charge per pulse against
       code at every corner, and the project row ``c1_recharge`` holds R_unit C1 to 0.6 ns.
   * - DR5
     - Wire on a branch's C1 net that does not scale with its units makes the weight depend
       on the code, which neither the schematic nor the DC DNL shows.
     - medium
     - Each C1 net carries a wire estimate proportional to its unit count in the schematic.
       The drawn half comes with the layout.
     - ``c1_charge`` per-branch C1, held to 1 +- 0.1 of the unit count by the project rows
       ``c1_branch_scaling`` and ``extracted_c1_branch_scaling`` on the extracted array, and
       ``lowpass`` on the extracted array at every corner. See also C9.
   * - DR6
     - At slow and -40 C a full-scale tone leaves 0.06 to 0.16 V across the follower's
       current source and compresses the output.
     - medium
     - The follower runs near weak inversion with a large W/L.
     - Every whole-circuit bench prints ``buffer_vsd_min_v``.
   * - DR7
     - With fixed co-simulation delays a code bit can reach its gate before its own phase
       has fallen, which fires a runt pulse on the next tap's branch.
     - medium
     - Each ``rz_driver`` latches its code and its select only while the other DAC's phase is
       high.
     - ``pulse_gap`` counts ``stray_pulses`` at every corner at -40 and 85 C, held to zero by
       the project row ``pulse_stray``.
   * - DR8
     - Plainly rounded codes give 32 to 38 dB at 60 MHz over the RC spread.
     - medium
     - The codes are searched one step around the rounded values for the best worst case
       over the spread.
     - ``tests/test_taps.py`` prints the ideal worst-case rejection of every committed table.
   * - DR9
     - A 50.2 % clock gives pulse widths 20 ps apart and an image near 200 MHz at -47 dB.
     - low
     - ``clk`` and ``clk_b`` come from two equal converters on the two sides of the CML
       output, so the widths depend on the crossing points, not on edge rates.
     - ``pulse_gap`` prints ``width_a_ps``, ``width_b_ps`` and ``width_diff_ps``.
   * - DR10
     - A 50 ohm source and a 50 ohm select switch exceed 6 % of R_unit/63.
     - low
     - Select switch below 40 ohm at the slow corner.
     - ``rdac_dnl`` prints ``g_full_source_us``, the full code with the source in series.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow, routed logic can move DAC A's select 0.3 ns into tap 0, and a late code is
       missed by its latch, while every bench uses the co-simulation's fixed delays.
     - medium
     - The selects are relatched in transistors with the codes, so both now move only while
       the other DAC's phase is high. The flow constrains every sequencer output against the
       edge of the block that takes it, with the clock, phase, latch and buffer delays
       simulated at slow and fast (``make timing``, ``doc/notes/sequencer-timing.md``).
     - ``pulse_gap`` (latch timing) and the ``flow`` bench with the rows
       ``sequencer_setup_slack`` and ``sequencer_hold_slack``. Setup at slow is not met and
       stands on the pending list.
   * - R2
     - 100 MHz images onto itself, so no rejection row sees a pulse-width mismatch between
       the DACs, while the 140 MHz image of a 60 MHz setting can fall to 30 dB.
     - medium
     - The ``bandpass60`` bench adds a 140 MHz tone.
     - Project row ``bandpass60_image`` (at least 35 dB) at every corner on the extracted
       array. Under mismatch, with each set's held offset taken off, the image stays at 39.3 dB
       or more in three samples at tt and at fast (``make bandpass60-mismatch``,
       ``doc/notes/scanner-mismatch.md``). See also C8.
   * - R3
     - Each bench read one window, so one cap set was never measured, and a set with swapped
       outputs or a dead reset passed every row.
     - medium
     - Every rejection bench reads two consecutive windows, one from each set, reports the
       worse set, and compares the passband phasors of the two sets after the tone's 80 ns
       advance. It also reads each set's differential voltage after its reset while running.
     - ``rejection_set0_db``, ``rejection_set1_db``, the project rows ``lowpass_sets`` and
       ``scan_sets`` on ``set_mismatch_pct`` (a set with swapped outputs reads 200 %), and
       ``lowpass_reset`` and ``scan_reset`` on ``reset_residue_mv``.
   * - R4
     - Tap writes while running mix two settings in one window, and the first window after
       ``run`` rises reads a cap set that integrated nothing, with ``out_valid`` high.
     - medium
     - Writes are taken only while ``run`` is low. Both cap sets are held in reset while
       ``run`` is low, one start cycle precedes tap 0, and ``out_valid`` rises only for a
       set that has integrated a complete window.
     - The window benches fail unless exactly two held samples appear, the first at its
       expected time.

Findings of the review of the first circuit
-------------------------------------------

The first circuit was reviewed by reading every block and bench, running ``.ci/run`` on a clean
clone, and reading the whole-scanner windows at typical and fast. The findings below were fixed
in the second circuit, which also draws the RDAC pair. WR1 to WR5 come from a review of the plan
for the work that followed the first circuit. M1 to M3 were found by the model and the logic
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The follower gates floated between read-outs, so about 1.6 % of their old value was
       mixed into the next set read. The first sample after start-up read the stopband up to
       16.5 dB apart from the other set's.
     - high
     - The sampler holds the follower gates at ``vcm`` whenever neither set is read, through
       a switch stack that opens before either read gate closes.
     - ``sampler_memory`` and the project row ``readout_memory`` (at most 100 ppm of the
       previous sample, at every corner at -40 and 85 C), with the planted fault
       ``sampler_hold_inverted``.
   * - C2
     - The unit switch is 9 to 21 % of R_unit at mid-supply at the slow corner, against the
       3 % budget of DR2.
     - medium
     - Not met. Three recorded attempts (a 5.2 um NMOS, a 5.2 um PMOS, and both) reach 3 % only
       with R_unit C1 of 0.9 to 1.3 ns against the 0.6 ns of DR4, so the budget stays open with
       its best figure. The DNL that it threatens holds on the extracted array, with the single
       unit's NMOS at 1.4 um and PMOS at 0.42 um: 0.356 LSB worst of 30 samples at slow and
       0.452 LSB with ss transistors on low-resistance poly.
     - ``make dnl-slow`` and ``make dnl-ss-low-res``, recorded in
       ``doc/notes/unit-switch-at-slow.md``. Open on the pending list as
       ``dr2:unit_switch_slow``.
   * - C3
     - ``pulse_gap`` named the kit by an absolute path, so it ran only on one machine layout.
     - low
     - The deck takes the kit and the cells from the sign-off command.
     - Every bench runs through ``signoff``, in CI on a clean clone.
   * - C4
     - Every window bench ran four or six 425 ns transients one after another, so under load
       each ran past the sign-off command's 30 minutes and CI failed.
     - high
     - Only the main-function bench writes the taps through the port, in its first run. The
       others start with the memories loaded by the co-simulation wrapper and stop after the
       second read-out. All of a bench's transients start at once and share the machine's
       cores through one lock per core, handed out in the order of request.
     - The CI run's ``tran_cpu_s`` per bench and its wall time, recorded in the README and in
       ``doc/notes/simulation-time.md``.
   * - C5
     - The tap search lets the stopband away from the named tone fall up to 12 dB below it.
     - medium
     - Not changed in the circuit. The README states the ideal tap model's whole-stopband
       figure of every table beside the named-tone rows. A binding whole-stopband row comes
       with the model.
     - ``tests/test_taps.py`` and the README.
   * - C6
     - ``c1_charge`` divided its charge by a typed 4 pF and 2.2 ns, so its g_LSB missed the
       corners' capacitance and pulse width.
     - low
     - The bench prints the charge per unit and volt for what it is (``q_unit_ff``). The
       lowpass bench fits g_LSB to the pass gain measured on the cap set at its corner
       (``g_lsb_from_gain``), and the tap designer's spread follows that figure. The drawn array
       lowered it to 3.41e-3 at slow, below the old spread, so the tables were regenerated
       around the extracted 4.4e-3.
     - ``lowpass`` at every corner, ``tests/test_window.py``, and
       ``doc/notes/g-lsb-figures.md``.
   * - C7
     - The corners were only the three locked ones, so a block could fail at a crossing of
       process, supply, temperature and passives.
     - medium
     - Each block's shortest bench was run at six crossed corners. Every row held there on the
       schematic. Two design-review budgets miss, the unit switch of DR2 at every ss corner and
       the select switch at ss, 1.62 V and 85 C (46.2 ohm against the 40 ohm of DR10). On the
       extracted array, 30 mismatch samples of ``rdac_dnl`` with ss transistors on
       low-resistance poly at -40 C reached 0.5002 LSB in one sample; with the single unit's
       NMOS widened from 1.3 to 1.5 um they reach 0.412 LSB, and with the 1.4 um NMOS and
       0.42 um PMOS that hold R_unit C1 at 85 C, 0.452 LSB.
     - ``make crossed``, ``make dnl-ss-low-res`` and the tables in
       ``doc/notes/crossed-corners.md`` and ``doc/notes/unit-switch-at-slow.md``.
   * - C8
     - A pulse-width difference between DAC A and DAC B images a tone onto 200 MHz minus its
       frequency, and no row held that difference under mismatch.
     - medium
     - ``pulse_gap`` prints the two widths' difference. Its limit of 46 ps, at which the image
       alone would reach 41 dB, is derived in ``doc/notes/pulse-width-mismatch.md``. The
       first 10-sample run gave 24 to 147 ps, from the clock converters' short-channel NMOS
       mirrors and their drifting off state, so the mirrors were lengthened and given a
       keep-alive current. The same run then gave 5.9 to 39.2 ps.
     - The project row ``pulse_width_match`` (at most 46 ps in each of 10 fixed-seed
       samples at typical), and ``bandpass60`` with its 140 MHz image at every corner.
   * - C9
     - A branch's C1 net spread over a common-centroid array carries wire that does not
       scale with its units (the drawn half of DR5).
     - medium
     - The units of each branch sit in groups of four with their own switch set beside them,
       so every C1 node is local. The array is drawn by a Magic script with a dummy ring.
     - ``signoff/rdac_pair.toml`` (DRC, LVS, extraction) with the rows
       ``extracted_c1_recharge`` and ``extracted_c1_branch_scaling``, the project row
       ``c1_branch_scaling`` on the extracted array in every whole-scanner configuration,
       and the planted layout fault.
   * - C10
     - On the first drawn array the four DAC outputs carried unequal capacitance (dbn 158 fF to
       the gate lines against 50 fF on the others, dan-dbp 105 fF against dap-dbn 3 fF). The
       select switches' charge, left on the floating outputs at every cap-set change, then
       landed on the next set as a 2.4 mV differential offset, and the lowpass rejection fell
       to 30 dB at typical.
     - high
     - Every output track lies between vss shields, the output stubs and spines are alike on
       both DACs and both sides, and DAC A and DAC B outputs no longer run side by side.
     - The project rows ``extracted_output_balance`` (at most 3 fF between the outputs) and
       ``extracted_output_cross_coupling`` (at most 2 fF between the DACs) on the extracted
       netlist, from ``layout/output_balance.py`` and its tests.
   * - C11
     - On the drawn array every gate line carried about 250 fF of wire, against 4 fF of
       transistor gates on branch 0, while the drivers were sized for the gates alone. The
       pulse gap fell to 33 ps at typical, the edges differed between branches and the
       drivers drew 5.1 mW.
     - high
     - Both rows share one set of gate tracks at a 1.3 um pitch, each line two tracks from its
       complement, which brings the wire to 75 to 178 fF a line. Each branch's driver stages are
       sized for its own extracted wire plus its gates, so the six branches switch within 9 ps
       of each other at every corner on the extracted array.
     - ``pulse_gap`` on the extracted array at every corner at -40 and 85 C (rows
       ``pulse_gap`` and ``pulse_stray``), every whole-scanner bench on the extracted array, and
       the branch edge spread recorded in ``doc/notes/switch-driver-load.md``.
   * - WR2
     - CI's critical path was one bench's serial chain of transients.
     - medium
     - As C4. No bench holds more than one transient in its serial chain while cores are
       free.
     - The CI run's time per bench.
   * - WR4
     - An array drawn with ``klayout.db`` would not be the specification's Magic layout.
     - medium
     - The array is drawn by ``layout/rdac_pair.tcl`` in Magic with the kit's device
       generators. KLayout serves only the DRC deck and the PNG.
     - ``make layout`` in CI, and ``signoff run signoff/rdac_pair.toml``.
   * - WR1
     - The whole stopband was held by no binding row, so a setting could fall to 33 dB away
       from its named tone at fast and pass.
     - high
     - The project row ``settings_stopband`` holds the worst rejection over the whole stopband
       of every committed setting (the lowpass and every 10 MHz from 10 to 150 MHz) to 35 dB at
       every corner, from the model with the extracted array's block parameters. The tap
       designer searches new tables on that merit.
     - The ``model`` bench at every corner, and ``doc/notes/tap-bank.md``.
   * - WR3
     - A unit-count slip in one branch would move no row, because the model's figures were
       stretch rows and a model from per-unit parameters would not see it.
     - medium
     - The model takes each branch's conductance and C1 of each DAC from its own simulation.
       The planted fault ``rdac_branch_units`` draws DAC A's branch 2 with two units in place
       of four. The model then reads 24.9 dB at tt on the 150 MHz setting, while its own
       figure at the lowpass bench's named tones still reads 36.2 dB, above 35 dB.
     - ``settings_stopband`` under the fault, at every corner.
   * - M1
     - Each DAC output line carries about 530 fF, 13 % of a cap set, and keeps the voltage of
       the set that it leaves at a select change. A model without the lines gave a unit
       conductance 20 % above the one that the window benches fit.
     - medium
     - The model carries each line as its own node, shares its charge with the set that the
       select names, and adds it to that set's capacitance. The model's pass gain then lies
       within 0.6 % of the transistors' at tt and fast.
     - ``model_agreement`` and ``doc/notes/model.md``.
   * - M2
     - With device bypass, the window decks left false offsets on the held samples (-75 and
       +26 uV at fast with no input) beside a 100 MHz response of about 100 uV, so the stop
       tone's phasor was the simulator's as much as the circuit's.
     - high
     - The window decks and the model's block decks run without bypass, which holds the
       offsets at -5 uV for 12 % more CPU time. The transistors' lowpass rejection then moved by
       up to 10 dB (70.0 dB at tt, 55.2 dB at slow), and the model misses it by 4.2 to 9.0 dB.
     - ``doc/notes/simulation-time.md`` and ``doc/notes/model-agreement.md``.
       ``model_agreement`` is now taken at the lowpass table's worst stopband frequency, where
       the residue is about 400 uV, and holds within 1.12 dB at every corner (CI 48601bf).
   * - M3
     - The sequencer read a tap memory behind the next-address increment in half a period,
       and its falling-edge registers saw the clock about 2.5 ns after the clkp/clkn
       crossing at slow, so setup missed by 1.76 ns in the routed design.
     - high
     - Look-ahead read addresses and memory A read on the rising edge in two registered
       halves, and a clock tree built without insertion-delay balancing, with outputs
       cycle-identical to before. Setup is met by 0.166 ns at slow.
     - ``flow`` with ``sequencer_setup_slack``, ``verif/run.sh``, and the attempts in
       ``doc/notes/sequencer-timing.md``.


Findings of the review of the built scanner
-------------------------------------------

The built scanner was reviewed by reading its netlists, benches, model and tests, and by running
the transistors at typical on stopband tones that no bench names. WO1 to WO5 come from the
review of the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model and the tap designer moved a cap set by g(x - V) in one pulse, while the
       circuit settles by 1 - e^(-a). On that model the bank's worst stopband read 36.4 dB;
       with exponential settling it was 31.5 to 32.9 dB, and bp130 at 2 MHz gave 28.7 dB on
       the transistors at tt.
     - high
     - Each pulse shares C1 with the cap set at its start and then settles exponentially, in
       the model and in the designer's merit alike. The bank was searched again for the whole
       stopband over the block parameters of every corner and both temperature ends, and
       ``settings_stopband`` was tightened to 40 dB.
     - Known-answer tests of one pulse and of the designer against the model, the ``model``
       bench with ``settings_stopband`` at every corner, the ``scan_stopband`` row, and the
       design note "Tap table bank".
   * - E2
     - The window benches' tables were searched for their named 100 MHz tone, which sat 20 to
       30 dB under each table's stopband floor, where the transistors' figure moves with the
       simulator's tolerances.
     - medium
     - Every table is searched for its whole stopband. The ``lowpass`` and ``scan150`` benches
       add their table's worst stopband frequency as a tone, and ``model_agreement`` compares
       model and transistors at the lowpass table's, its stopband floor, since at 100 MHz the
       transistors' residue moved by up to 150 uV between windows of one run at slow.
     - ``lowpass_stopband`` and ``scan_stopband`` at every corner, ``model_agreement``, ``make
       stopband-transistors`` for every setting at its own worst frequency and corner, and the
       design note "Model against transistors at the fast corner".
   * - E3
     - ``res_high_po`` rises about 6 % from -40 to 85 C, so R_unit C1 of the single unit was
       0.632 ns at slow and 85 C, while the row was judged at -40 C only (0.589 ns).
     - medium
     - The single unit's switch was narrowed to 1.4 um NMOS and 0.42 um PMOS. Both recharge
       rows and both branch-scaling rows are judged at -40 and 85 C.
     - ``c1_recharge`` and ``extracted_c1_recharge`` at both temperatures, and the design note
       "R_unit C1 at both temperature ends".
   * - E4
     - The 100 MHz setting's third harmonic at 300 MHz folds onto its own passband at the
       400 MS/s tap rate, where only the pulse's own response attenuates it (-5.8 to
       -9.1 dBc).
     - low
     - The model bench prints every setting's figure and whether it folds inside the guard band.
       The stretch figure is taken over the settings where it is an image, and the folded
       figure is printed beside it.
     - Tests of the fold and of both figures in either order, and the ``model`` bench.
   * - E5
     - Each DAC output line (about 530 fF a side) moved a fifth of the finished cap set's
       voltage onto the fresh set at every window boundary, which left 1.9 to 4.4 % of each
       sample in the next. No row saw it, and ``lowpass_sets`` and ``scan_sets`` measured it in
       place of set matching.
     - medium
     - Each ``rz_driver`` makes a line-reset pulse between its select's break and make, and four
       switches in ``pingpong`` tie the lines to ``vcm`` during it. The model's lines join a set
       at ``vcm``.
     - ``window_memory`` at every corner and at -40 and 85 C (``line_memory`` bench), the
       design note "Memory through the DAC output lines".
   * - E6
     - DAC A conducted while the 200 MHz clock was high and DAC B while it was low, so an input
       at 51 % duty cycle made the widths differ by about 100 ps and imaged 140 MHz onto the
       60 MHz setting at about -33 dB. The benches drove an exact 50 % clock.
     - high
     - A 400 MHz clock input, divided by two on its rising edges only, so the widths no longer
       follow the input's duty cycle. The datasheet states the duty cycle (48 to 52 %) and edge
       time (up to 200 ps) of the clock input.
     - ``pulse_width_duty`` at both duty limits with 200 ps edges at every corner, ``make
       image-duty`` (image 43.3 to 49.8 dB at the limits), the design note "Clock divider".
   * - E7
     - ``pulse_width_match`` was judged on ten samples at typical, whose spread (24.2 ps) let
       about one die in fourteen exceed 46 ps.
     - medium
     - The divider removes the converters' mismatch, which carried most of the spread at tt
       (now 0.7 +- 12.3 ps, bounds at three standard deviations within 38 ps). At slow and
       -40 C the spread is 25.8 ps and the bounds reach 82 ps. A matching change in
       ``nonoverlap`` and the drivers is not built yet, and the item stays on the pending list.
     - ``make width-match``, 30 samples at each corner with the mean and spread recorded in the
       design note "Clock divider", and the pending item ``e7:width_match_slow``.
   * - WO1
     - The stopband tone on ``scan150`` adds six transients (about 30 CPU-minutes) to a CI run
       that already exceeds its aim.
     - high
     - Every window bench runs one four-window run a tone, both phases in it, which moved the
       lowpass rejection at tt by 0.10 dB from two runs a tone on the regenerated bank. The three
       benches then simulate 637 clock cycles a corner against 667.5 before the tone was added.
     - The design note "Both phases in one window run", and the CI time in the closing records.
   * - WO2
     - The exponential model was still 1.8 to 3.4 dB optimistic on bandpass points, so a bank
       at 35.5 dB on the model could give 32 dB on the transistors.
     - high
     - ``settings_stopband`` holds 40 dB, which leaves the specification's 35 dB about 5 dB for
       what the model still misses. The transistor sweep runs every setting at its worst
       frequency and corner.
     - ``settings_stopband`` and ``make stopband-transistors``.
   * - WO3
     - The non-overlap gap does not move with the input duty cycle, but the A/B width difference
       did, by 200 ps at 48 %, about 28 dB of image, and no run varied the duty cycle.
     - high
     - The divider of E6. ``pulse_gap`` takes the duty cycle and edge time as parameters.
     - ``pulse_width_duty`` and ``make image-duty``.
   * - WO4
     - ``flow/sequencer.sdc`` and the model's pulse deck typed an exact 50 % clock, and DAC B's
       setup slack at slow was 0.111 ns.
     - medium
     - ``make timing`` runs ``clock_delays`` at slow and fast at both duty limits with 200 ps
       edges and writes ``flow/clock_figures.tcl``, which the constraints read. The flow is
       timed at each corner and duty limit alone. The selects are also held to the line-reset
       sequence before their own pulse, and the sequencer launches each select half a cycle
       earlier than before, so that the sequence fits at slow. The model's pulse deck takes the clock input's duty
       cycle and edge time from the run's parameters.
     - ``sequencer_setup_slack`` and ``sequencer_hold_slack`` over the four timing runs, and
       ``tests/test_clock_figures.py``.
   * - WO5
     - Mending the array after a bank has been searched moves g_LSB and C1 under the tables.
     - medium
     - The array was mended first, then the block parameters of every corner were simulated
       (``make corners``), and the bank was generated from them.
     - ``make corners`` and ``make taps-check``.
