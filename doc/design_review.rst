.. ============================================================================
.. design_review.rst    review findings, their fixes and coverage
.. ============================================================================

==========================
wakeup_clock design review
==========================

--------
1 Design
--------

The wakeup_clock block is a five-stage current-starved ring oscillator on IHP SG13G2 at 1.2 V. A
bias generator sets the starving current from rppd resistors, and a latch-based clock gate passes
whole ring periods to clk_out and always stops it low. A Verilog controller in the always-on domain
sequences bias_en, ring_en and gate_en and raises clk_ready after 16 rising edges of clk_ring.

Of the block, the ring stage cells, the NAND stage, the two mirror banks, the ring, the bias
generator ``bias_core``, the clock gate and the tap buffer are built through sign-off's drc, lvs
and pex, and their layouts are described in the layout document. The macro ``wakeup_clock`` has
no layout yet and is run by sign-off on its schematic with the run, modes, drift and sleep
benches, which are described in the benches document. The stage netlist is generated from a
template for a stage that resets low (an nmos to vss) or high (a pmos to vdd), and its starving
devices are units of the mirror banks, which reach the stage at its internal nodes np and nn. The reset device on the output is
gated by the ring enable, and a cap_cmim timing capacitor loads the output. The layout carries Via1
to Via4 and TopVia1 stacks to both plates. The runs that cover the cell are listed in the following
table. The tests are in ``tests/test_ring_stage.py`` and run ngspice at tt, 27 C and 1.2 V on
both reset variants.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Run
     - Check
   * - ``test_stage_inverts``
     - The output inverts the input.
   * - ``test_delay_matches_charge_estimate``
     - Both delays with an ideal starving current are within 25 % of C_node * (VDD / 2) / I_starve.
   * - ``test_extracted_delay_matches_charge_estimate``
     - The same delays on the R-C netlist of the sign-off run, with schematic starving units
       beside the cell, are within 25 % of the estimate with the design's wiring added to C_node.
       All four cases are listed misses (titrate:miss:stage_fall_faster_than_charge_estimate and
       titrate:miss:extracted_stage_rise_faster_than_charge_estimate).
   * - ``test_reset_holds_output_on_rail``
     - With the ring enable low, the output is within 50 mV of its reset rail (DC operating point).
   * - sign-off run
     - DRC, LVS and PEX of the cell ring_stage in CI (``signoff run signoff/wakeup_clock.toml``).

The stage's gain at its switching point is checked against the five-stage oscillation condition.
Device tables of sg13_lv_nmos and sg13_lv_pmos are swept by ngspice at each corner of the locked
limits, and ``titrate check`` solves the stage with its design-file sizes and starving current for
the point where input equals output. The small-signal gain there must reach twice 1/cos(pi/5),
because the starved stack adds a second pole. The runs that cover the tables and the gain are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Run
     - Check
   * - ``test_table_matches_operating_point``
     - ID/W, gm/ID and gds/ID of both devices agree with an ngspice operating point within 2 %, at
       VGS and VDS between grid points and at one length between two table lengths.
   * - ``test_gain_matches_ac_analysis``
     - The table gain at tt and 1.08 V and 1.32 V agrees with an ngspice AC analysis of the stage,
       biased at its switching point through a large inductor, within 10 %, and the switching
       voltage within 20 mV.
   * - ``test_gain_table_covers_every_corner_and_supply``
     - Every corner at 1.08, 1.2 and 1.32 V meets the gain with its margin.

-----------------
2 Review findings
-----------------

The findings of the design review are listed in the following table with the fix now in the
architecture and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 9 33 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - L1, B2, O1
     - With bias_en and ring_en low the nodes of stages 2 to 5 float, and the tap buffer draws 3.7
       to 17.7 uA at tt and ff. The nodes drift slowly, so a short transient misses it.
     - high
     - Every ring node has a reset device to its held rail, gated by ring_en, and the tap buffer
       starts with a NAND on ring_en (the architecture, section 1.2).
     - Covered on the schematic of the bias generator and the ring by
       ``test_sleep_nodes_on_rails_and_current`` (every node within 50 mV of a rail and the supply
       under 20 nA at tt, ss, ff, sf and fs, 27 C and 1.32 V) and by the stage sleep test of each
       reset variant. The sleep bench of the extracted block is not yet built.
   * - L1
     - R_bias conducts from vdd in sleep (9.8 uA at ff and 1.32 V). The start-up device conducts
       whenever the loop is off, which includes sleep.
     - high
     - A pmos switch is placed in series with R_bias at vdd, and the start-up device is gated by
       bias_en (the architecture, section 1.2).
     - Covered on the schematic by the sleep operating-point test above and by the sleep budget
       (``titrate sleep-budget``, ``tests/test_sleep_budget.py``), which sums each device's sleep
       current and agrees with the whole schematic within a factor of 1.5. The sleep bench of the
       extracted block is not yet built.
   * - L2, O3
     - With an odd ring tap the ungated_output fault shows no runt and min_pulse does not fail,
       because the ring stops cleanly when ring_en falls at a fixed phase. An even tap would give a
       runt, but also one on clk_ring at every stop.
     - high
     - Tap and stop are chosen on merit. The quiet row counts clk_out rises while clk_ready is low,
       and the unlatched_enable fault must fail min_pulse (the architecture, section 4.3).
     - Not yet covered. The ungated_output and unlatched_enable faults in sign-off will cover it.
   * - L3
     - An en pulse shorter than the bias start left the controller waiting for clk_ring edges, so
       bias_en stayed on (about 10 uA). Re-enable near a stop was undefined.
     - medium
     - A state table gives the effect of en in every state, and the stop waits for gate_open and
       clk_ring low, with no edge count (the architecture, section 1.2).
     - Covered in the controller's Icarus testbench (``tests/test_controller.py``) by
       ``short_en_pulse``, which leaves bias_en low after an en pulse shorter than the bias start,
       by a case for en falling and rising in every state, and by ``reenable_during_stop`` and
       ``reenable_after_stop``, each ending in RUN with one clk_ready rise. The modes bench and
       its stopped row are not yet built.
   * - L4
     - A voltage detector on the pmos mirror gate sees only 19 to 31 mV between a stuck and a
       running threshold loop. With the loop stuck the ring runs 17 to 37 % slow while bias_ok
       rises.
     - medium
     - bias_ok compares a copy of the loop current against a sink of about half its nominal value
       (the architecture, section 1.3).
     - Covered on the schematic by ``test_loop_stays_off_without_start_up`` at tt and ss_cold, in
       which the loop current and bias_ok stay at zero for 400 ns with the start-up device held
       off. At ff and 125 C leakage alone starts the loop, so no stuck state exists there (listed as
       titrate:miss:stuck_loop_ff_hot). ring_en is the controller's and is not yet covered.
   * - L5
     - If halve_starving_nmos halves a shared unit width, the reference diode halves too, so the ss
       frequency falls only 2 % and freq_corners passes.
     - low
     - Separate sized keys for the reference diode, the mirror input and the ring starving devices,
       of which the patch halves only the last (the architecture, section 4.3).
     - Partly covered. The sized file keeps separate keys for the reference diode (diode), the
       mirror input (mirror_nmos) and the ring's starving devices (starve_nmos). The fault
       halve_starving_nmos at the extracted ss corners is not yet built.
   * - B1
     - A 4 us run of a stand-in ring took 57.7 s of one core, so about 90 runs would nearly fill the
       CI time. At a 0.5 ns step a 135 ps edge reads 610 ps.
     - high
     - The bench is split into run (about 1.2 us, 20 s) and modes (60 s). Each bench cost is
       measured on the first extracted netlist (the architecture, sections 4.2 and 5).
     - Not yet covered. A timing record of one extracted run bench and a test of the edge against a
       20 ps step will cover it.
   * - B3, O2
     - At fixed starving current the frequency rises 6 to 13 % at 1.08 V and falls 8 to 11 % at 1.32
       V, so V_trip follows VDD rather than a threshold. The summed bias with equal resistors gives
       -12.5 % at ss, -40 C and 1.08 V and fails drift.
     - high
     - V_trip comes from stage tables and I_ref is made proportional to VDD. The sizer holds drift
       to 5 % with the resistor ratio, densities, input width and headroom (the architecture,
       section 1.3).
     - Covered on the schematic by the bias study (Bias study of the wake-up clock, sections 3 and
       4), whose run at every corner gave -3.5 % at worst, at ss, -40 C, and by
       ``test_chosen_bias_drift_within_five_percent``, which runs the ring with the chosen bias at
       tt and ss_cold and 1.08, 1.2 and 1.32 V. The sizer holds drift to 5 % with V_trip from
       simulated stage tables, and ``titrate size-check`` gives -3.3 % at worst for the sized
       40 MHz design on the whole macro's schematic with lumped wiring (Sizer of the wake-up clock, section 4).
       The sign-off run of the re-sized design measures the drift row of the macro on the
       schematic at every corner, 2.77 % at most (ff_cold). The drift row of the extracted block
       is not yet covered.
   * - O4
     - An asynchronous drop of gate_en races the latch. At ss, -40 C and 1.08 V a fall 25 ps before
       the clock edge gave a 0.31 ns runt, a window that a few fixed disable instants miss.
     - medium
     - en passes a two-flop synchroniser on clk_ring, and gate_en changes only just after a rising
       edge, while the latch is opaque (the architecture, section 1.2).
     - Covered in the Icarus testbench by ``gate_en_window`` and by a check in every case that
       gate_en changes only while clk_ring is high, within the flop delay and 50 ps of a rising
       edge. The gate bench (``tests/test_gate_bench.py``) runs the controller through d_cosim with
       the transistor-level clock gate and tap buffer at tt, at ss, -40 C and 1.08 V and at ff,
       125 C and 1.32 V, with en falling at two phases of the clock and once during the count:
       the shortest clk_out pulse is 49.8 % of the period or more, with no clk_out rise while
       clk_ready is low. The modes bench of the block and the unlatched_enable fault are not yet
       built.
   * - O5
     - The cap_cmim PCell has PLUS on TopMetal1 and MINUS on Metal5, so routing on Metal1 and Metal2
       alone leaves every timing capacitor open in LVS.
     - low
     - Via1 to Via4 and TopVia1 stacks at each capacitor (the architecture, section 3.5).
     - Covered for the ring stage cell by its LVS in sign-off. The NAND stage and the block will be
       covered by their own LVS.
   * - B4
     - Period jitter from the starving devices alone is about 22 ps at 4 uA a stage. Bias-line noise
       common to every stage brings it to about 30 ps against the 25 ps stretch row.
     - low
     - None yet, because the row is a stretch goal. More starving current and capacitance or
       filtered bias lines are held in reserve (the architecture, section 5).
     - Not yet covered. The jitter bench and its check against .noise will cover it.
   * - A2
     - The threshold-referenced loop rang at ff, 125 C. x overshot to 0.50 V against 0.23 V
       settled, so bias_ok rose at 20 ns, fell at 67 ns and rose again at 78 ns (1.2 V), and the
       controller latched ring_en on the overshoot.
     - high
     - The start-up is a 0.15/4 pmos that drives current into y until the comparator sees the
       loop current. bias_ok is the comparator delayed by a 0.15/8 pmos and ANDed with the
       start-up's off state. The loop keeps its 5 by 5 um cap_cmim on y (the architecture,
       section 1.3).
     - Covered on the schematic by ``tests/test_bias_loop.py``. The phase margin by Tian's probe is
       73.8 degrees or more at the seven corners and three supplies, and the loop current
       overshoots by 0.1 % or less after release (``test_phase_margin_at_every_corner_and_supply``,
       ``test_start_up_at_every_corner_and_supply``). bias_ok rises exactly once at every point
       and in 40 mismatch samples at tt (``test_start_up_in_mismatch_samples``). The phase margin
       is compared with a transient step at tt by ``test_loop_gain_predicts_the_transient_step``.
       The extracted block is not yet built.
   * - A3
     - At ff, 125 C and 1.32 V the bias_ok copy carried 1.03 uA against a 1.00 uA sink, ok sat at
       0.94 V and its inverter drew 8 uA of crowbar current. With mismatch bias_ok might never
       rise.
     - high
     - The sink is a 0.28/28 nmos from vbn in the sized design, about a tenth of the loop current.
     - Covered on the schematic by ``tests/test_bias_loop.py``. The copy carries 6.59 times the
       sink or more at every corner and supply, least at ff_hot and 1.32 V
       (``test_comparator_ratio_at_every_corner_and_supply``), and 7.72 to 9.76 times in 40
       mismatch samples (``test_comparator_ratio_in_mismatch_samples``). A ratio of 1.99 and a
       stuck copy fail, and 2.01 passes (``test_ratio_just_either_side_of_two_and_stuck``). ok
       settles within 0.7 % of vdd. With the start-up held off ok stays low at tt and ss_cold
       (``test_loop_stays_off_without_start_up``). At ff_hot leakage starts the loop alone, listed
       as titrate:miss:stuck_loop_ff_hot.
   * - A4
     - The sleep budget summed the bias core and the ring only. The clock gate drew 3.95 nA of the
       macro's 15.56 nA at ff, 27 C and 1.32 V, which left 4.4 nA of margin unseen.
     - medium
     - The budget sums every device of the macro, the clock gate and the tap buffer included (the
       architecture, section 1.4).
     - Covered on the schematic by ``tests/test_sleep_budget.py``. The budget agrees with the
       macro's DC operating point within a factor of 1.5 at tt, ss, ff, sf and fs, 27 C, 1.2 and
       1.32 V, and the macro draws 16.74 nA at most, at ff and 1.32 V. Node a2 of the clock gate
       sits 180 mV under vdd in sleep, listed as titrate:miss:clock_gate_a2_off_rail. The sleep
       bench of the block is not yet built.
   * - R2
     - While the start-up device pulled the loop's pmos gate low the bias_ok copy carried 6 to 8
       times its settled current, and bias_ok rose on that kick 20 to 23 ns after bias_en. A
       small-signal phase margin says nothing about it.
     - medium
     - bias_ok is held low while the start-up device conducts, and the overshoot is judged after
       release (the architecture, section 1.3).
     - Covered by ``test_start_up_at_every_corner_and_supply`` and
       ``test_start_up_in_mismatch_samples``, in which bias_ok first rises 4.1 ns or more after
       the release, and by ``test_rise_before_release_fails`` on a made-up waveform.
   * - A1
     - The design reaches 40 MHz only with the sizer's 3.2 fF of wiring a stage, which the
       schematic does not hold. The bare schematic runs 49.6 MHz at tt, so freq_typ fails, and
       55.8 MHz at ff, -40 C, so freq_corners fails.
     - high
     - Wiring of each stage read back from the extracted block, and the sizer run again until the
       extracted tt frequency is within 2 % of the target. The schematic's frequency rows stay
       pending with that reason (the architecture, section 3.4).
     - Seen in the sign-off run of the re-sized design on the macro's schematic (``signoff run
       signoff/wakeup_clock.toml``, the run bench): 49.64 MHz at tt and 55.78 MHz at ff_cold,
       and 7 of 40 mismatch samples over 52 MHz. The rows freq_typ, freq_corners and
       freq_mismatch stay in signoff/pending with that reason. The extracted block and the
       read-back are not yet built.
   * - R4
     - halve_starving_nmos cannot be drawn once bank devices are units of one size, and on the
       bare schematic the clean design already fails the frequency rows, so the fault's failure
       cannot be told apart.
     - medium
     - The fault is judged on the items that it turns from passing to failing, or stays listed
       until the extracted netlist exists (the architecture, section 4.3).
     - The ``[[fault]]`` entry halve_starving_nmos in ``signoff/wakeup_clock.toml`` patches the
       sized file. Sign-off refuses it, because spec:freq_corners fails without it at ff_cold,
       so it stays in signoff/pending with the corner that it turns from passing to failing
       (ss_hot, 42.35 to 27.73 MHz). The patch halves the width, because the starving devices
       are not yet banks of units.
   * - R1
     - unlatched_enable gives no runt when the controller's output follows clk_ring within 0.1 ns
       (44 uV on clk_out at tt). The clock stops one pulse early and cleanly, so min_pulse passes.
       A runt of 0.1 to 1 ns appears from 0.2 ns of delay.
     - high
     - The port table allows gate_en 0.1 to 3 ns after a clk_ring rise. The run and modes benches
       pass the controller's outputs through d_buffer delays of the deck parameter ctrl_delay,
       and the modes rows run at 0.1 and 3 ns (the architecture, sections 1.1, 4.2 and 4.3).
     - The modes rows at both delays in the sign-off run on the schematic, and the ``[[fault]]``
       entry unlatched_enable in ``signoff/wakeup_clock.toml``, which must fail spec:min_pulse.
       The figures are in "Benches of the wake-up clock", section 4. On this clock gate the
       fault gives a high pulse of 1.17 to 1.20 ns at the stop of each enable that ran, at tt
       and the 0.1 ns delay (min_pulse 5.83 %), unlike the review's finding. The deck's bridge
       ramps gate_en over 0.1 ns, so its midpoint lies 0.05 ns after the delay.
   * - R5
     - The modes figures could not see a re-enable that never starts, or a clk_ready left high
       after an aborted count, so every row would pass.
     - medium
     - The row ready_every takes modes.ready_us over every enable held 1 us or longer, the
       re-enable included, and an enable that never raises clk_ready fails the measure.
       ready_glitches counts every departure from one rise an enable that runs and one fall a
       stop, and a clk_ready high at the end (the architecture, sections 2 and 4.2).
     - The ready_every and ready_glitches rows at every corner and both delays in sign-off, and
       the post script's tests on made-up waveforms in ``tests/test_benches.py``
       (``test_re_enable_that_never_starts_fails`` and ``test_each_ready_departure_counts``,
       which holds a clk_ready left high).
   * - T1
     - The sizer read only the frequency and start-up of the target. The load, the supply with its
       range and the sleep current were constants in the code, so a target that changed them gave
       the 40 MHz design again.
     - high
     - Every target field reaches a row of the sizer, and a field that none reads is refused
       (the architecture, section 3.4). The load sizes the output driver for the edge row and
       loads ``titrate size-check`` and the gate bench, and size-check runs the whole macro.
     - ``tests/test_sizer.py`` with target tables of the project's own in tests/cases
       (``field_*.toml``): ``test_load_sizes_the_driver``, ``test_load_beyond_the_driver_is_refused``,
       ``test_supply_range_reaches_the_rows``, ``test_supply_over_the_tables_is_refused_by_name``,
       ``test_sleep_field_binds_the_sizes``, ``test_sleep_out_of_reach_is_refused`` and
       ``test_short_startup_is_refused``, and ``test_a_field_that_no_row_reads_is_refused``. The
       outcomes are in "Sizer of the wake-up clock", section 3.
   * - T2
     - The device tables were swept at one width and scaled, which gave a 5.085 um by 1 um pmos
       12 % more current than ngspice gives it, and their lengths stopped at 4 um.
     - medium
     - Tables with a width axis (the architecture, section 3.3), and a lookup outside the grid is
       an error. To keep the sweep of all seven corners within 5 core-minutes (row E3), the grid
       holds the devices that the sizer reads, widths of 0.3 to 10 um and the four lengths 0.13,
       0.4, 1 and 2 um. A length is never interpolated, and any other length is refused, because
       interpolation between lengths 1.5 times apart missed ID by up to 14 %. The start-up and
       bias_ok sink devices, the longest of the design, are not read by the sizer and are not in
       the tables.
     - ``test_table_matches_operating_point`` in ``tests/test_tables.py`` compares ID, gm/ID and
       gds/ID at five width and length pairs with widths between grid points with an ngspice
       operating point (within 2 %, 0.4 % at worst in the run of the thinned grid), and
       ``test_point_outside_table_raises`` fails widths of 0.1, 0.299, 10.01 and 12 um and
       lengths of 0.12, 0.45, 1.4, 2.01 and 12 um. ``test_every_device_that_the_sizer_reads_is_swept``
       holds the grid to the sizer's devices.
   * - M1
     - 100 mismatch samples at tt gave a spread of 4.46 % against the 3 % stretch row, and 89 % of
       the variance lay in the reference diode, the nmos mirror input and the pmos diode (0.53 um
       by 1 um).
     - medium
     - The sizer carries a mismatch model (``titrate.mismatch``) whose coefficients are read from
       the kit's mismatch libraries, with each device's gm/ID from the device tables and the
       frequency's sensitivities to the pull-down and pull-up currents measured by ngspice on
       the design being sized, and a spread row of 2.2 %. The reference diode, the mirror input
       and the starving devices share one unit size a device type, two units a stage (the
       architecture, sections 1.3 and 3.4).
     - ``titrate mismatch-check designs/wakeup_40mhz.sized.toml``: 100 samples of the re-sized
       design give 2.21 % (90 % interval 1.98 to 2.50 %) against 2.18 % predicted, and the design
       before the units gave 5.09 % against 5.12 %, with each of 14 groups drawn alone within its
       interval but the inverter pmos ("Sizer of the wake-up clock", section 5).
       ``tests/test_mismatch.py`` (``test_nmos_group_sigma_by_hand``,
       ``test_sensitivity_and_weights_against_ngspice``, the kit-reading and bad-input cases) and
       ``tests/test_sizer.py`` (``test_spread_row_just_inside_and_outside``,
       ``test_spread_on_measured_sensitivities_just_inside_and_outside``,
       ``test_committed_sensitivities_match_a_fresh_measurement``). The spread row in sign-off
       reads 2.23 % over the schematic's 40 samples of the run bench ("Benches of the wake-up
       clock", section 3).
   * - R3
     - Larger mirror units moved the frequency 17 to 22 % at tt, and re-centred they widened the tt
       drift from about 2.5 % to 5.5 %. 3 fF of route on each stage's internal node gave 6.7 %,
       and a read-back of the outputs alone never sees it.
     - medium
     - The spread is sized jointly with the drift and frequency rows, the plate re-centres the
       frequency, and the stage model counts the internal node: the stage tables are swept for
       each plan of units with a second run at each point that adds 3 fF to every internal node,
       and 0.424 fF of a 5 um Metal1 route is added (the architecture, sections 1.5 and 3.4).
     - ``test_internal_node_capacitance_moves_frequency_and_drift_as_the_review_saw`` in
       ``tests/test_sizer.py`` (3 fF on each internal node raises the model's frequency by
       11.6 % and widens its tt drift by 1.8 points, against the review's 8.6 % and 1.2 points),
       and ``titrate size-check`` of the re-sized design, whose simulated drift is 4.0 % at most
       over the seven corners. The read-back of the internal nodes from an extracted ring is not
       built, because the block has no layout yet.

---------------------
3 Smaller corrections
---------------------

The smaller corrections of the design review, with one later finding on the extracted cells, are
listed in the following table, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - leakage table
     - The nmos off currents were up to 2.7 times too high and the minimum-length pmos entry low.
     - low
     - The table gives a range, and a sleep budget is kept (the architecture, section 1.4).
     - Not yet covered. The sleep budget and the sleep bench will cover it.
   * - area budget
     - rppd and cap_cmim were budgeted at 300 and 50 um2 instead of 450 and 100 um2.
     - low
     - Budget raised within the 2500 um2 target (the architecture, section 5).
     - Not yet covered. The area row on the block layout will cover it.
   * - bias current
     - The bias draws 13 to 19 uA once the loop branches count, above its budget.
     - low
     - Budget raised to 19 uA within the 80 uA row (the architecture, section 5).
     - Not yet covered. The supply row of the run bench will cover it.
   * - default PDK
     - The default PDK of the machine is another kit.
     - low
     - titrate.kit sets PDK to ihp-sg13g2 itself (the architecture, section 3).
     - Covered by ``tests/test_kit.py``, which checks that the run environment sets PDK to
       ihp-sg13g2 and that another kit name is refused.
   * - extracted cells
     - With the extracted cells, a re-enable after an unsampled early drop of en fails
       ready_every at ss_hot, and ff with wcs passives at 125 C fails freq_corners.
     - medium
     - Stated in the README and pending list.
     - Not yet covered.

------------------
4 Controller cases
------------------

The cases of the second and third reviews of the architecture concern the controller
(``rtl/wakeup_ctrl.v``). They are listed in the following table with the testbench case of
``tb/wakeup_ctrl_tb.v`` that covers each. Seven planted faults in ``tests/faults/`` must each make
the testbench fail, and they do (``test_fault_is_caught``).

The kill flag also ends every stop, because once ring_en has dropped with busy still set the
flag is set and drops bias_en, so the stop and the early abort share one held clear. The flag is
released only when en is high and the macro is off (bias_ok and clk_ring low, every flop
cleared), because a re-enable during or just after a stop otherwise gives a zero-width low pulse
on bias_en and ring_en and the ring restarts on the old bias_ok. These are rules six and seven of
the architecture, section 1.2. Beyond them, the first clk_ring edge after OFF never stops the
count, because Verilator starts the synchroniser at 0 and gives it no falling edge of busy to set
it by.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Rule for the controller
     - Coverage
   * - S1
     - Without a reset the flops wake in any state at power-up, and a low en clears RUN only through
       the synchroniser on clk_ring. Waking in RUN raises clk_ready and runs clk_out with no
       request. Waking with gate_en and clk_ready high and ring_en low stops clk_ring, so clk_ready
       stays high for good. Verilator starts registers at 0, which hides it in d_cosim.
     - high
     - An active-low asynchronous reset forces OFF. The always-on domain holds it asserted at
       power-up.
     - Covered by ``reset_any_state``, which applies each of the 2048 combinations of the eleven
       register bits, asserts reset_n and checks that OFF is reached.
   * - S2
     - en falling within about 100 ps of the 16th clk_ring edge in COUNT races the asynchronous
       abort against entry to RUN. A shortened clear can reset ring_en and leave gate_en and
       clk_ready set, and RUN waits for en on the stopped clk_ring, so clk_ready and the bias stay
       on. At best clk_ready carries a runt. Zero-delay RTL hides it.
     - medium
     - The first clk_ring edge sets a busy flop that holds bias_en and ring_en. Once busy is set, en
       acts only through the synchroniser, and the count ends in RUN if the synchronised en is high
       and in STOP otherwise.
     - Covered by ``last_edge_abort``, which drops en in 10 ps steps over 500 ps either side of the
       14th and the 16th edge, checks that clk_ready is never high with the ring stopped and that
       the block ends in OFF. The sweep across the 16th edge sees both outcomes, and every drop
       across the 14th edge ends the count in STOP (rule eight, row D1).
   * - S3
     - The clk_ring rise that drops gate_en and clk_ready also makes the last clk_out pulse, because
       the latch is still open. That rise lags by the NAND, inverter and driver (about 0.4 ns at a
       slow corner), while clk_ready can fall in 0.2 ns, so the quiet row fails. A 1 ns controller
       delay in d_cosim hides it.
     - high
     - gate_en falls as planned, but clk_ready stays high until gate_open falls (clk_ready = ready
       OR gate_open, where ready is gate_en sampled on the fall of clk_ring, row E2).
     - Covered by ``slow_gate_ready``, with a 0.4 ns gate model against a 0.2 ns flop, in which
       clk_ready falls only after gate_open.
   * - C1
     - The synchroniser holds 0 from the last stop, so the second edge reads en low and COUNT goes
       to STOP with en still high.
     - high
     - Both synchroniser flops are held at 1 while busy is low.
     - Covered by ``count_en_held``, in which en stays high through the count and STOP is never
       reached, and by the faults sync_reset_zero and busy_removed.
   * - C2
     - en falling just after the first clk_ring edge gives a short asynchronous clear inside the
       removal window of the flops, so ring_en can clear with the state left in COUNT.
     - medium
     - The early abort sets one set-reset kill flag that holds bias_en and ring_en low and the other
       flops cleared, as a level, until OFF.
     - Covered by ``first_edge_abort``, which drops en in 10 ps steps over 500 ps either side of
       the first edge with gate and flop delays in the model, and checks that the block ends in
       OFF and never in COUNT with ring_en low, and by the fault kill_removed.
   * - C3
     - A tap buffer of tap AND ring_en raises clk_ring as soon as ring_en rises, because every odd
       tap is held high, so busy is set before any node moves.
     - medium
     - clk_ring is (NOT tap) AND ring_en.
     - Covered on the schematic by ``tests/test_tap_buffer.py``. With no starving current
       clk_ring stays under 50 mV for 280 ns after ring_en rises, and with the sized current it
       makes its first edge.
   * - C4
     - reset_n falling in RUN cuts a clk_out high phase short.
     - low
     - reset_n is asserted only with en and clk_ready low.
     - Stated in the port table of the README. No bench covers it, and the integration must hold
       to the port table.

------------------------------------------
5 The macro on its schematic, fifth review
------------------------------------------

The fifth review ran the landed macro on its schematic with a drop of en near the end of the
count, at the crossings of the passives against the transistors, and with three faults drawn
from the review list. Its findings that this design answers so far are listed in the following
table. D2, D5, E4 and E5 concern the sizer's centring and the read-back of extracted wiring,
which come with the block's layout, and are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - D1
     - At tt on the schematic, en falling 8, 18 or 28 ns before the 16th clk_ring edge raised
       clk_ready 7.9 to 27.9 ns after en fell, for 30.5 to 50.7 ns, because the synchroniser
       takes two edges. The modes bench dropped en at a fixed 350 ns and never sampled that
       window.
     - high
     - Rule eight of the architecture, section 1.2. A fall of en after busy is set sets the flop
       en_dropped, which only the kill flag clears, and the 16th edge ends the count in STOP
       when it is set, even if en has risen again.
     - The testbench cases ``late_drop_ff_cold``, ``late_drop_ss_hot`` and ``late_drop_28mhz``
       sweep the fall of en from three periods before the 16th edge to 0.3 periods after it in
       tenths of a period, at ring periods of 17.93, 23.61 and 35.71 ns and controller delays of
       0.1 and 3 ns, and the patch ``end_count_on_sync``, which brings back the old end of the
       count, fails them. The modes bench drops en half a period before the
       16th edge, timed from the ring, at every corner and both controller delays, and
       ``test_every_modes_run_drops_en_just_before_the_16th_edge`` checks each of its 14 sign-off
       runs. With the controller before rule eight that drop read ready_glitches of 2 at tt and
       ss_hot ("Benches of the wake-up clock", section 2).
   * - D3
     - A target file with the [target] table alone swept the device tables for 4 minutes and
       stopped with a KeyError traceback, refusals gave their bounds in base units, and
       size-check named a refused file "target".
     - medium
     - The sizer starts from the package's starting sizes (``titrate/starting_sizes.toml``),
       refuses a missing, garbled or out-of-range field by name before any sweep, gives every
       value in the target's units and names a refused file by its path (the architecture,
       section 3.1). The three design targets hold the [target] table alone.
     - ``tests/test_sizer.py``: ``test_target_alone_is_sized_and_runs_at_tt`` sizes the
       [target]-only case ``field_frequency_30mhz.toml`` and runs the sized macro at tt,
       ``test_missing_or_garbled_target_fails_before_a_sweep``,
       ``test_supply_over_the_tables_is_refused_before_a_sweep``,
       ``test_unreachable_target_gives_its_bounds_in_units`` (the 60 MHz refusal in MHz and nA),
       ``test_rows_are_shown_in_their_units`` and
       ``test_size_check_names_a_refused_file_by_its_path``.
   * - D4
     - Of three faults drawn from the review list, R_vt halved was caught (freq_corners fails at
       six corners). The pmos mirror diode with drain and source swapped is the same circuit,
       because the device is symmetric. The tap buffer's first NAND with ring_en tied high leaves
       clk_ring unchanged and moves only the sleep current, from 13.74 to 14.59 nA at ff and
       1.32 V.
     - low
     - None in the plan. A survivor of a draw is listed, never hidden.
     - The rows ``titrate:miss:draw_mirror_diode_swapped`` and
       ``titrate:miss:draw_tap_enable_tied_high`` in ``signoff/pending``, each with what was
       planted and why no row sees it.
   * - E1
     - A sticky flag that only held gate_en low would leave the block in RUN with no clock out
       and no kill if en fell and rose again before the 16th edge. A level read of en at the
       16th edge would instead give a ready withdrawn 37 ns later.
     - high
     - The flag ends the count in STOP, and only the kill flag clears it, so rules six and seven
       restart the new enable from OFF.
     - The testbench cases ``late_pulse_ff_cold``, ``late_pulse_ss_hot`` and ``late_pulse_28mhz``
       drop en for 0.1 to 0.9 of a period at the same positions and raise it again, and check one
       rise of clk_ready after the last rise of en for every drop before the 16th edge, no fall
       of clk_ready before en falls, and the end in OFF. ``count_en_rise`` checks the restart
       from OFF after a drop in the middle of the count.
   * - E2
     - en falling 1 ns after the 16th edge is sampled high by every flop, so a clk_ready that
       never rises while en is low cannot be built, and a clk_ready taken straight from a flop
       that samples an asynchronous flag passes metastability to the system.
     - medium
     - clk_ready = ready OR gate_open, where the flop ready samples gate_en on the fall of
       clk_ring, half a period after the 16th edge. A rise after a fall of en is allowed only when
       en fell after the 16th edge, within t_w (half a ring period plus 3 ns), given in the
       README's controller section as 14.8 ns at ss_hot on the schematic.
     - The testbench cases ``late_drop_*`` and ``late_pulse_*`` check that no rise comes more
       than t_w after a fall of en, and ``off_en_rise`` that clk_ready rises after the fall of
       clk_ring. The modes figure ready_glitches allows such a rise only within t_w, held by
       ``test_ready_just_inside_and_past_the_window_after_a_late_fall`` and
       ``test_ready_after_a_fall_of_en_either_side_of_the_16th_edge`` in
       ``tests/test_benches.py``.
   * - E3
     - The first amendment allowed 100 minutes of CI on 2 cores, and the plan's own figures gave
       about 147 core-minutes once the block is extracted.
     - high
     - The budget is 60 minutes on 2 cores. The frequency rows share the 1.2 V runs of run, the
       stopped row shares the modes runs, the faults ungated_output and unlatched_enable are
       judged on the run bench's rows quiet_run and min_pulse_run, the device tables hold only
       what the sizer reads, and the tests read the sign-off run's tt run instead of simulating it
       again.
     - The time of ``.ci/run`` on a clean clone held to 2 cores, with the core-minutes of the
       tables, the tests and the sign-off run, in "Benches of the wake-up clock", section 5.
