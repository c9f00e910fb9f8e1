Design review
=============

The channel integrates the input current on C_INT, amplifies the integrator
output by 20 in a capacitively coupled post-amplifier and compares the result
(V_N) with two thresholds in turn. The time between the two crossings gives the
current as I_IN = 0.05·C_INT·(VthHI − VthLO)/PW (A Wideband Ultra-Low-Current
On-Chip Ammeter, Section III.B, eq. 1). A Verilog controller runs the reset
sequence, switches the thresholds and counts the pulse at 50 MHz. At the design
point C_INT is 45 fF, vcmp is 0.40 V, vth_hi is 0.35 V and vth_lo is 0.10 V, so
a 1 pA input gives a pulse of 562 us. Before any design work the plan (oloprim
architecture) was worked through with concrete cases to find faults of three
kinds: in ordinary operation, at the limits and mode changes, and in the
budgets. The table gives each fault with its failing case, its severity, the
change made to the plan and the test or run that will cover it. Rows 10 and 11
come from a second review of the plan.

At present the FET arrays (common-centroid pairs and mirror arrays), the guard
rings, the isolated p-well, the switches, the MiM arrays, the resistor strings,
the PNP arrays, the sizing code, the integrator, the post-amplifier and the
comparator are built, and so are the Verilog controller and the channel's
schematic with its convert and range benches. The channel layout and its
other benches are not built yet, so some tests and runs in the last column do
not exist yet.
When you build a part, the last column tells you which test or run must come
with it. Names such
as integrator_overshoot are rows of the specification table that signoff
checks.

.. list-table::
   :header-rows: 1
   :widths: 3 36 8 27 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 1
     - At 100 pA, V_N drops 22 mV in the 0.5 us from S5 opening (V_P still at
       vcmp) to arming, so ``out`` rises before the channel is armed. A counter
       or .meas that takes this edge as the first crossing counts from vcmp
       instead of vth_hi and reads low by the dead-time margin over the window
       (24 % at the margin the plan had before row 5, about 17 % at 0.05 V).
       The error appears above about 20 pA.
     - Serious
     - Arming follows S5 by 0.2 us. The first edge counts only after ``out``
       has been seen low after arming. Every pulse-width .meas starts after
       arming.
     - Icarus case ``high_at_arming``. The convert bench compares the code
       with a .meas of the pulse width that starts after arming, at 1 pA and
       100 pA (row counter_error): at most 0.72 LSB at the five corners on
       the channel schematic (the whole signoff run (make signoff) on commit f81e72e). On the extracted channel it comes
       with the channel layout. Not built yet.
   * - 2
     - At zero input, at an input of the wrong sign (even -50 fA, which the
       zero_input limit allows) or above about 450 pA, the first edge never
       comes. The only timeout ran on the code, which starts at the first
       edge, and the channel hangs.
     - Serious
     - A watchdog of 65,535 cycles (1.31 ms) starts at arming. It ends the
       cycle with a timeout flag, or an over-range flag when ``out`` never went
       low, and returns to reset.
     - Icarus cases ``no_edge``, ``never_low`` and
       ``never_low_then_conversion``. The range bench (row range_recovery)
       ends in the timeout flag at 0, -1 pA, -100 pA and -1 nA and converts
       100 pA in the next cycle, at the five corners on the channel schematic
       (the whole signoff run (make signoff) on commit f81e72e). The watchdog is now 100,000 cycles (row 16 of the plan
       review). The range bench on the extracted channel comes with the
       channel layout. Not built yet.
   * - 3
     - ngspice places its default gmin of 1e-12 S across every junction. An
       off nfet with both diffusions at 0.8 V then draws 1.6 pA (4 fA with
       gmin = 1e-15). On the substrate-body diffusion of S4 at the
       post-amplifier summing node this appears as -36 fA at the input, a
       reading 3.6 % low at 1 pA.
     - Serious
     - gmin = 1e-15 in the [spice] options of the signoff configuration. This
       option is already set.
     - For the integrator, the row ``integrator_ieq_gmin`` (bench
       ``integrator_zero``): ieq at zero input moves by at most 0.005 fA
       between gmin 1e-15 and 1e-16 at the five corners (CI run on commit
       4fb2bf1). The same test on
       the channel, where S4 sits, comes with the channel and its zero bench.
       Not built yet.
   * - 4
     - With the integrator's Miller capacitor removed, the loop has about 5
       degrees of phase margin and rings or oscillates. The reading still
       follows the charge on C_INT. Conversion time, supply current and
       counter_error can all pass, and the cc_removed fault catches nothing.
     - Serious
     - New binding row integrator_overshoot from the settle bench on the
       extracted integrator, in reset and while integrating. The cc_removed
       fault points at this row.
     - The fault ``cc_removed`` (patch ``tests/faults/cc_removed.patch``)
       fails spec:integrator_overshoot, and signoff's faults check passes on
       it. Without the fault the row passes at the five corners, at most
       4.53 % (ss 1.62 V, CI run on commit 4fb2bf1).
   * - 5
     - C_INT was sized for 0.9 ms at the high MiM corner with the chain gain
       taken as 20. The C2 divider and wiring give 0.85 to 0.92 of that gain,
       and the 1 pA conversion takes 0.97 to 1.05 ms. The convert bench
       stopped at 0.9 ms, which left a good channel without a figure and let
       cint_doubled fail only for the missing figure.
     - Serious
     - Dead-time margin cut to 0.05 V. C_INT sized for 0.85 ms at the high
       MiM corner, with the chain gain measured on the extracted channel. C2
       at least 20 times the capacitance on V_N. The convert bench runs for
       1.8 ms.
     - The sizing code picks C_INT for 0.85 ms at the kit's high capacitor
       corner with the chain gain taken as 18 (tests
       ``test_unit_just_inside_and_just_past_the_limit``,
       ``test_largest_unit_in_either_order`` and ``test_plan_point``). C2
       is 29.7 to 30.8 times the other capacitance on V_N at the five
       corners (row ``comparator_c2_ratio``, CI run on commit 3d8cecf). The
       measured chain gain, the convert bench and the crossings run of the
       channel come with the channel and its benches. Not built yet.
   * - 6
     - The CI estimate broke the hour on two cores. It ran 400 Monte Carlo
       samples on every landing, costed the zero bench at the 50 MHz rate and
       took the extracted channel as only four times a small OTA.
     - Serious
     - The counter stays inside the d_cosim model, whose outputs change only
       at sequence steps (0.1 s against 5.5 s per simulated ms). The
       400-sample row moves to the yield configuration, run by ``make yield``
       outside CI. The channel's cost per simulated ms is measured in its
       first issue.
     - The counter stays inside the model. On the channel schematic the
       convert and range benches cost about 52 core-seconds per simulated ms
       (``signoff sim ... --schematic`` on commit c685474). The whole sign-off
       run took 25 minutes and 8,020 core-seconds on 8 cores (make signoff on
       commit f81e72e). The rate on the extracted channel comes with the
       channel layout. Not measured yet.
   * - 7
     - At 50 fA the dead-time margin that still fits 0.5 ms is 0.77 mV, below
       the comparator hysteresis. A slow bench clock also stretches the fixed
       steps. The spread comes to 14 to 17 %.
     - Moderate
     - Every bench runs at 50 MHz. The fifty bench keeps at least 5 mV of
       dead-time margin. The 14 % stretch row is expected to be missed and is
       printed with its figure. The limit stays.
     - The fifty bench, with its stretch rows printed. Comes with the channel
       benches. Not built yet.
   * - 8
     - The ramp absorbed between S4 and S5 moves the post-amplifier output
       window 0.15 V lower at 100 pA than at 1 pA. A loop gain whose error
       grows from 1 % to 5 % between 0.7 V and 0.3 V leaves about 1.3 % after
       gain and offset correction.
     - Moderate
     - Post-amplifier loop gain of at least 60 dB over 0.35 to 0.80 V at ss
       1.62 V.
     - The project's binding row ``postamp_loop_gain`` (bench
       ``postamp_loop``) holds the least loop gain over output levels of
       0.35 to 0.80 V at ss 1.62 V to at least 60 dB. It reads 67.3 dB,
       least at 0.35 V, and 67.2 to 68.2 dB at the five corners (CI run on
       commit 3d8cecf). The fault ``postamp_low_gain`` (the pair and the
       load at L = 0.15 um) fails this row. The linearity bench
       (corrected_error) comes with the channel benches. Not built yet.
   * - 9
     - An input of the wrong sign drives the integrator output to about
       0.15 V. This forward-biases the n+ of S3 inside the vref well, next to
       the ``iin`` diffusion.
     - Moderate
     - S3 is placed on the substrate body. Only S1 and S2 stay in the
       isolated well.
     - The range bench at -100 pA and the guard-ring layout check. The
       substrate-body switch is built (``switch_plain_w1``). The range bench
       and the guard-ring check come with the channel. Not built yet.
   * - 10
     - At 1 pA the charge from S5 opening pulls V_N a few millivolts below
       vcmp, and ``out`` starts a slow rise. V_P steps to vth_hi 0.2 us later.
       If ``out`` crosses the logic threshold just after that step, before the
       comparator turns back, the controller takes it as the first edge. The
       two low cycles it relied on came through the synchroniser from 20 ns
       before arming and from arming itself, and say nothing about the armed
       state. The count then spans 0.40 to 0.10 V instead of 0.35 to 0.10 V
       (about 674 us against 562 us), a reading 17 % low with no flag. It
       depends on comparator delay and mismatch, and nominal corner runs can
       miss it.
     - Serious
     - After arming, the controller ignores the synchronised ``out`` for the
       synchroniser latency plus the slowest comparator recovery (about 10
       cycles). Only then does it look for two low cycles and the first edge.
       Adopted into the plan as a rule for the controller.
     - The controller ignores ``out`` for 10 cycles after arming and needs 2
       low cycles after that. Icarus cases ``glitch_in_blanking``,
       ``short_dip`` and ``high_at_arming``.
   * - 11
     - The zero bench is the only channel bench with mismatch. It takes ieq
       from slopes at vn, ahead of the comparator, and its 1 pA run lasts
       0.3 ms while a conversion needs 0.69 ms. A sample at ss 1.62 V whose
       mismatch uses up the comparator's 20 mV of headroom (vcmp 0.40 V
       against a 0.42 V limit) keeps ``out`` low. Its vn slopes are still right
       and its zero-input run ends in the timeout flag as the bench expects,
       and ieq_ok is 1. All 40 samples could fail to convert while
       zero_input reports 40 of 40.
     - Serious
     - Every Monte Carlo sample runs the 1 pA conversion to its end. ieq_ok
       is 0 unless both edges occur and the reading lies within the ±20 % of
       formula_error. Adopted into the plan as a rule for the zero bench.
     - At the block, the project's binding row ``comparator_trips``: in 30
       mismatch samples at ss 1.62 V, every comparator trips within 5 mV of
       V_P when V_N ramps down at the 1 pA rate after auto-zero (30 of 30,
       residual offset sigma 0.019 mV, CI run on commit 3d8cecf). The fault
       ``comparator_never_trips`` (the pair's gates exchanged) fails this
       row. In the channel, the zero bench (zero_input) with the fault
       ``comparator_dead``. Both come with the channel and its zero bench.
       Not built yet. The rule is named in the reason of the open row
       ``oloprim:spec:zero_input`` in ``signoff/pending``.

Several figures of the plan were recomputed and hold. The longest valid pulse
of about 0.74 ms takes 37,000 of the counter's 65,535 codes. At 100 pA one
code is 0.36 % of the reading, about 0.5 % after two-point correction. At ss
1.62 V the tail sources keep 0.13 to 0.17 V of headroom. At 100 pA the
post-amplifier has settled to within about 0.05 mV before the first crossing.
The supply current comes to 26 uA (about 30 uA at ff 1.98 V) against the
60 uA limit, and the area to about 27,000 um² against 40,000 um². The LVS plan
for Q_D and the dummies also holds.

Channel stages
--------------

The post-amplifier and the comparator were simulated on their schematics and
after extraction while they were designed. The cases below failed and were
mended, or are left to the channel with the figure that shows them. Unless a
row says otherwise, the figures come from the whole ``signoff run`` of the CI
run on commit 3d8cecf, after the layouts of both stages were compacted.

.. list-table::
   :header-rows: 1
   :widths: 3 36 8 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, row or cell that covers it
   * - 1
     - With one Miller capacitor sized for the follower of auto-zero, the
       amplifying loop of the post-amplifier ran at 59 kHz (``signoff sim
       ... postamp_loop`` at ss 1.62 V on commit 609bb6f). Its output then
       lags a ramp with a time constant of 2.7 us, and at 100 pA
       (44 mV/us) about 24 mV of the settling is left at the first crossing,
       4.3 us after S4 opens. The reading would be about 8 % off at 100 pA
       against the plan's 0.05 mV.
     - Serious
     - The Miller capacitance is split. C_C (0.4 pF) stays connected, and
       C_C,reset (1.8 pF) joins it through the switch S_C while ``open4`` is
       0. The amplifying loop runs at 0.28 MHz with 85 degrees, the follower
       at 1.7 to 1.9 MHz with 77 to 84 degrees.
     - Rows ``postamp_ugf``, ``postamp_phase_margin`` and
       ``postamp_follower_phase_margin``. The linearity bench of the channel
       (corrected_error) will show any lag that is left. Not built yet.
   * - 2
     - In the first post-amplifier layout (commit bc337c1) the summing node
       ``sum`` had 6.87 fF to ``zero``, the node between R_Z and C_C. Through
       it the first stage fed back on itself, and the loop gain read as
       positive feedback at DC.
     - Serious
     - The track of ``sum`` lies next to the capacitor array with a
       ``vss`` track beside it, and ``zero`` is the track furthest from it.
       0.27 fF is left.
     - Rows ``postamp_sum_zero`` and ``postamp_sum_stage1``.
   * - 3
     - After auto-zero V_N carries the comparator's offset, up to 26 mV in
       the 30 samples. A trip point read as V_N against V_P would report that
       offset, and a bench that judged the trip that way would fail good
       samples and could pass a bad one.
     - Moderate
     - The trips bench takes V_N and V_P against their levels at the end of
       auto-zero. A sample reads 1 only when ``out`` stays low while V_N is
       more than 5 mV above V_P and is high once V_N is more than 5 mV below.
     - Row ``comparator_trips``. Tests in ``tests/test_comparator.py`` on
       stand-in comparators: a trip just inside and just past the window,
       an early trip, stuck high and stuck low.
   * - 4
     - In schematic runs a hysteresis pair of two fingers each without
       dummies made ``out`` chatter at ff 1.98 V: the edges of ``out`` kicked
       ``stage1`` back across its trip level.
     - Moderate
     - Each steering device has a shorted dummy on the other gate, so that
       both first-stage nodes see both edges alike.
     - Rows ``comparator_hysteresis`` (3.7 to 5.5 mV) and
       ``comparator_trips``, at every corner.
   * - 5
     - In the first comparator layout (CI run on commit f5851a5) ``stage2``
       coupled back onto V_N through S5 and the wiring (1.30 fF, row
       ``comparator_vn_stage2``). At the 1 pA ramp this held V_N back and
       stretched the delay to 6.0 to 12.3 us.
     - Moderate
     - In the compacted layout S5 is turned and V_N keeps away from
       ``stage2``. 0.15 fF is left, and the delay at the 1 pA ramp is 0.97
       to 1.07 us. At 100 pA the crossing at vth_lo still lies 2.5 to
       2.9 mV away from the one at vth_hi, about 1 % of the 0.25 V window.
       Both crossings of a conversion are rising ones, and a window error
       that is the same at every current is removed by the two-point
       correction, so this is left to the channel.
     - Rows ``comparator_vn_stage2``, ``comparator_delay_1pa`` and
       ``comparator_window_error``. The linearity bench of the channel. Not
       built yet.
   * - 6
     - The binding rows at ss 1.62 V (``postamp_loop_gain``,
       ``comparator_trips``) named a corner that the crossings configuration
       does not have, and ``signoff sim signoff/crossings.toml`` stopped with
       SIGNOFF ERROR.
     - Minor
     - Rows bound to one corner, and their faults, stand in
       ``signoff/oloprim.toml``. ``signoff/channel.toml`` keeps the benches
       and the rows of every corner.
     - ``signoff validate signoff/crossings.toml`` in the crossings run.
   * - 7
     - The first layouts of the three stages took 11,146, 15,663 and
       14,983 um² (CI run on commit f5851a5), 41,792 um² in all, above the
       channel's limit of 40,000 um² before any channel routing.
     - Serious
     - The layouts of the post-amplifier and the comparator are compacted,
       to 14,137 and 8,588 um². The stages now take 33,871 um², which leaves
       6,129 um² for the bias distribution and the routing of the channel.
       The post-amplifier is held at about 14,000 um² by the placer, whose
       tracks run in channels between the rows.
     - Rows ``integrator_area``, ``postamp_area`` and ``comparator_area``.
       The channel's binding area row comes with the channel layout. Not
       built yet.

Primitives
----------

Every cell of the cell list was extracted and read against its datasheet, and
parameter sets drawn at random inside the documented ranges were built and run
through signoff's drc and lvs. The cases below failed and were mended before
the integrator uses the primitives. Their figures come from ``signoff run`` of
commits b02b92a and 3cc9387, whose cells are the same, read with ``python3 -m
oloprim.measure.wiring`` where they are wiring, and for case 10 from the drawn gate
centres. The refused ratios of case 5 and the 0.675 um centroid shift of
case 6 are given as the issue reported them and were not run again. Rows and cells in the last column are
checked by every ``signoff run``, and tests by every ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 3 36 8 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, row or cell that covers it
   * - 1
     - In ``switch_compensated_w1`` the wiring coupled ``a`` to Q_S's gate
       ``gs`` by 53 aF and to Q_D's gate ``gd`` by 11 aF, so most of the
       -0.074 fC left on 45 fF came from the wiring and not from the split of
       the channel charge.
     - Serious
     - A met1 line on the rail runs between the diffusion and the gate
       contacts. Q_D's gate takes the first contact level and Q_S's the
       second. The drivers start 3 um above the core, out of reach of Magic's
       8 um coupling halo.
     - Rows ``switch_a_gs``, ``switch_a_gd`` and
       ``switch_compensated_charge``. Tests
       ``test_shield_lies_between_a_and_the_gate_contacts``,
       ``test_core_order_and_shield`` and ``test_drivers_keep_their_distance``.
   * - 2
     - The met2 strap of ``a`` ran 9.9 um beside the strap of ``b`` and under
       the ``b`` and ``vref`` spines: 1.21 fF from ``a`` to ``b``, so a 0.1 V
       step on node X put 0.12 fC on ``a``.
     - Serious
     - The track of ``a`` is the top one, inside the diffusion height, the
       rail's track lies between it and the track of ``b``, and the spine of
       ``a`` stands nearest the array. Every track starts at its first strap.
     - Row ``switch_a_b``. Tests ``test_a_keeps_away_from_b``,
       ``test_a_met1_stays_on_its_diffusions``,
       ``test_net_order_sets_tracks_and_spines`` and
       ``test_tracks_start_at_their_first_strap``.
   * - 3
     - The isolated well's n-well ring shared the drivers' ``vdd`` and coupled
       22 fF into the ``vref`` well.
     - Moderate
     - The ring has a pin of its own, ``well`` (parameter ``well_net``).
     - LVS of ``switch_compensated_w1``. Tests
       ``test_well_ring_has_its_own_pin``, ``test_port_order`` and
       ``test_well_net_on_another_pin``.
   * - 4
     - No figure gave the leakage into ``a`` while the switch is open.
     - Moderate
     - The bench ``switch_leakage`` holds ``a`` 5 mV above and below
       ``vref``. ``oloprim.measure.handcalc`` compares it at tt with the diode of the
       extracted junction, from the PDK's junction parameters.
     - Rows ``switch_leakage_plus`` and ``switch_leakage_minus``. Tests
       ``test_leakage_by_hand`` and ``test_leakage_window``.
   * - 5
     - ``mim.ratio_array`` refused most whole-unit ratios (1:1, 1:4, 7:2 and
       15:2 among them) in its own router.
     - Serious
     - Each column of the array holds the units of one capacitor and
       dummies, and every count is doubled when more than one is odd. Every
       whole-unit ratio is drawn.
     - Tests ``test_every_whole_unit_ratio_is_accepted``,
       ``test_every_whole_unit_ratio_is_drawn`` and
       ``test_small_units_are_drawn_and_shielded``. Cells ``mim_ratio_1_1``
       and ``mim_ratio_7_2``.
   * - 6
     - In ``mim_ratio_20_1`` the wiring added 3.48 fF to each unit of C1 and
       3.16 fF to C_F's, so the ratio was 0.57 % high, eight times its
       mismatch sigma, and the strap column moved C1's centroid 0.675 um.
     - Serious
     - Every unit has one met3 tab and one met4 tab to tracks in the gaps
       beside it, and every gap has the same width.
     - Rows ``mim_ratio``, ``mim_error_20_1``, ``mim_error_1_1`` and
       ``mim_error_7_2``. Tests ``test_capacitors_share_a_drawn_centroid``
       and ``test_every_unit_has_the_same_tabs``.
   * - 7
     - The shared top plate of ``mim_ratio_20_1`` had 10.3 fF to the shield,
       18 % of C_F, and no bench reported it.
     - Moderate
     - The bench prints it for every ratio cell. The met4 on each capm is a
       square of at most 1 x 1 um that only holds the via3. It stays above
       10.3 fF, because the equal wiring of case 6 runs a met4 track for the
       top plates over the shield in every other gap.
     - Rows ``mim_shield_20_1``, ``mim_shield_1_1`` and ``mim_shield_7_2``.
       Test ``test_top_plate_met4_holds_the_via3``.
   * - 8
     - In ``mim_single_45f`` the ``top`` and ``bot`` pins were one box, so a
       via3 dropped on it shorted C_INT.
     - Moderate
     - The pins stand apart, both on met4.
     - Test ``test_single_pins_apart``.
   * - 9
     - In the pairs ``da`` lay beside the rail strap in both rows: 4.54 fF to
       the rail against 2.82 fF for ``db``.
     - Moderate
     - The drain tracks change order from row to row, and the source spine
       stands nearer the array than the drain spines.
     - Rows ``pair_da_wiring_n``, ``pair_db_wiring_n`` and their pfet
       twins, held within 5 % of each other by ``oloprim.measure.handcalc``. Tests
       ``test_pair_tracks_alternate_between_rows`` and
       ``test_drawn_pair_drain_tracks_alternate``.
   * - 10
     - Mirrors were one row, so only a gradient along the row cancelled, with
       the reference 7.5 um from the centre.
     - Moderate
     - ``mirror(rows=2)`` draws a two-row common-centroid mirror.
     - Cell ``nfet_mirror_1_1_2_rows2``. Tests
       ``test_two_row_mirror_pattern`` and
       ``test_two_row_mirror_reference_nearer_centre``.
   * - 11
     - A pfet pair's n-well was fixed at ``vdd``.
     - Moderate
     - ``pair(body="source")`` puts the well, the ring and the dummies on
       ``s``.
     - Cell ``pfet_pair_w2_l1_body_s``. Test ``test_pair_body_on_source``.
   * - 12
     - Every PNP array larger than 3 x 3 failed LVS: the inner units'
       emitters floated.
     - Serious
     - Every row of ``en`` units inside the loop gets a met2 rung.
     - Cell ``pnp_1_24``. Tests ``test_every_en_emitter_reaches_the_pin`` and
       ``test_en_wiring_centred_on_e1``.
   * - 13
     - An error raised while drawing named a parameter that the user never
       gave and did not name the cell.
     - Minor
     - A MiM array refuses a pattern it cannot wire when it is made, under
       the parameter the user gave, and the build names the cell of any
       error raised while drawing.
     - Tests ``test_ratio_error_names_the_ratio``,
       ``test_column_with_two_capacitors`` and
       ``test_drawing_error_names_the_cell``.
   * - 14
     - The user guide had no parameter tables for resistor strings and PNP
       arrays and did not give the mirror letters, the smallest switch
       without a dummy or the defaults.
     - Minor
     - The tables and defaults are in the user guide.
     - None (text only).

Primitives, second review
-------------------------

A second review read the primitives against the kit's own Magic generator for
the same devices, drew parameter sets at random inside the documented ranges,
and ran a mutation draw over the measurement code. The Magic figures come from
``python3 -m oloprim.measure.footprint`` on commit a4feb22, which draws and
extracts both layouts, and the other figures from ``make signoff`` on commit
0e3de6c.

.. list-table::
   :header-rows: 1
   :widths: 3 36 8 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, row or cell that covers it
   * - 1
     - An nfet_01v8 of 4 fingers of 6.66/0.5 um took about 10.1 um² of
       diffusion, poly and contacts a gate against Magic's 6.5, the cell with
       its guard ring 158.9 um² against 40.8, and 6.66 um² of drain junction
       against 3.86. The three stages took 33,871 um² of the channel's
       40,000 um².
     - Serious
     - The diffusion between gates comes from the licon rules alone (0.28 um,
       0.33 um at L = 0.15 um), the gate contacts sit closer to the
       diffusion, a lone array's guard ring is its tap. Now 7.43 um² a gate,
       78.3 um² with the ring and 3.73 um² of drain. The stages take 9,100,
       12,926 and 8,440 um² (30,466 um² in all).
     - ``python3 -m oloprim.measure.footprint`` fails past 1.25, 2 and 1.2
       times Magic's figures (``tests/test_footprint.py``). Tests
       ``test_gate_space_from_the_licon_rules``,
       ``test_gate_space_keeps_poly_pads_apart`` and
       ``test_lone_array_with_its_guard_has_no_inner_tap``. Rows
       ``integrator_area``, ``postamp_area`` and ``comparator_area``.
   * - 2
     - The written netlists gave no drain and source junctions, so a
       schematic simulation saw none.
     - Moderate
     - Every FET line carries ad, as, pd and ps from the geometry that draws
       it, split between fingers as Magic splits them.
     - ``tests/test_junctions.py``: the written values against Magic's
       extraction of ``nfet_pair_w2_l1`` and ``switch_compensated_w1``
       (fixtures in ``tests/fixtures/``), equal within 5 % per device, or
       per net where Magic merges the fingers.
   * - 3
     - The 4.5 um MiM cell's box was 125.4 um² with its shield, four times
       its capacitor, and ``mim.py`` gave 43.25 fF by the area term alone
       against 43.45 fF by the kit's ngspice card.
     - Moderate
     - Plates overhang the capm by the rule's minimum, the gaps of the ratio
       arrays alternate between track widths, and the capacitance takes the
       area and perimeter terms. The single cell is 73.4 um², the ratio
       arrays 8 to 23 % smaller. The sizing record follows (C_INT 43.45 fF,
       pair fingers of 6.835/0.5 um).
     - Tests ``test_single_cell_within_twice_its_shield_outline``,
       ``test_unit_capacitance_of_the_45_um_cell`` and
       ``test_unit_capacitance_follows_the_kit_model_card``. Rows
       ``mim_error_20_1``, ``mim_error_1_1``, ``mim_error_7_2`` and
       ``mim_shield_20_1``. The shield check on every MiM cell.
   * - 4
     - Every res_xhigh_po string of 0.35 um with met1 links failed m1.2: the
       tap pad left 0.08 um beside each head's via met1.
     - Moderate
     - The tap pad of a met1 link is narrowed to keep m1.2 beside the vias.
     - Case ``tests/cases/res_narrow_met1.toml`` and
       ``test_narrow_met1_links_meet_m1_2``,
       ``test_met1_spacing_at_every_width`` and ``test_tap_pad_across``.
   * - 5
     - ``cells.py`` and ``spice.py`` imported the three blocks, which
       imported them back.
     - Minor
     - The package is in floors: primitives, blocks and measurements each in
       a folder of its own. The move left every layout and netlist
       byte-identical.
     - ``tests/test_floors.py``: no import runs upwards and none closes a
       circle, with a planted upward import and a planted circle that must
       be found.
   * - 6
     - ``Switch`` was to refuse a body or well net equal to one of its inner
       nets, as ``ResetSwitch`` does. It already did.
     - Minor
     - None needed.
     - ``tests/test_switch_nets.py``: every inner net of every variant, read
       from the written subcircuit, is refused as ``body_net`` and as
       ``well_net``.
   * - 7
     - Six mutants of the measurement code survived every test: the
       follower's unity-gain frequency from the phase margin field, swapped
       arguments in ``--cell postamp``, a sizing deck that draws one finger
       more than it reads, a flat step of C_P that passes as growth, a kit
       section without a MiM parameter, and an unescaped double quote in
       the sizing record.
     - Moderate
     - The sizing deck draws and reads one list of fingers. The rest needed
       tests only.
     - Tests ``test_least_gain_and_margin_in_both_orders``,
       ``test_postamp_command_against_hand_calculation``,
       ``test_deck_reads_back_every_finger_it_draws``,
       ``test_capacitance_that_stays_flat_fails``,
       ``test_section_without_a_mim_parameter_names_it`` and
       ``test_record_with_a_quote_in_a_recorded_path_reads_back``. Each was
       run once against its mutant and failed.

Controller and channel
----------------------

The rows below are those of the plan's later reviews that the controller and
the channel schematic cover, numbered as in the plan review (oloprim design
review, Review of the built stages and Review of the revised controller
plan), followed by the findings of a fresh review of the revised sequence and
those found while the channel benches were brought up. Unless a row says
otherwise, bench figures come from the whole signoff run (make signoff) on commit f81e72e on the channel schematic at the five
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 26 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, row or run that covers it
   * - 15
     - Above about 660 pA the post-amplifier output rails before S5 opens, so
       ``out`` stays low after arming and the cycle ended in the timeout flag,
       as at zero input.
     - Serious
     - The railed-chain check (step 9) follows every cycle that ends without
       a reading.
     - Icarus cases ``crossing_in_check`` and ``high_through_check``. The
       range bench ends in the over-range flag at 1 nA and 10 nA and in the
       timeout flag at 0 (row range_recovery).
   * - 16
     - With C_INT doubled the second crossing came after the 65,535-cycle
       watchdog, so cint_doubled would have failed only through a missing
       reading.
     - Serious
     - A watchdog of 100,000 cycles of its own. The 16-bit code saturates
       with the overflow flag.
     - Icarus cases ``width_65534``, ``width_65535``, ``width_65536``,
       ``width_65536_railed``, ``second_edge_99999``,
       ``second_edge_100000`` and ``second_edge_100001``. The fault
       ``cint_doubled`` completes its conversion and fails conversion_time
       with a figure (1,293 to 1,296 us against at most 1,000 us, codes of 53,409 to 53,432 at 1 pA).
   * - 18
     - An input of the wrong sign rails the integrator output low, after
       which ``iin`` climbs at I/(C_INT + C_P).
     - Moderate
     - The range bench runs -1 nA and prints the peak of ``iin``. The clamp
       comes with the integrator's floorplan.
     - Range bench rows ``range_iin_peak_minus_100p`` and
       ``range_iin_peak_minus_1n`` (printed). 2.11 to 2.36 V at -100 pA and 13.3 to 13.6 V at -1 nA. The clamp and the
       binding row iin_peak are not built yet.
   * - 23
     - Around 720 to 760 pA a first edge comes after the blanking and no
       second edge follows, so the cycle ended in the timeout or overflow
       flag.
     - Serious
     - The check follows every cycle that ends without a reading.
     - Icarus cases ``first_edge_only`` and ``first_edge_late``. The range
       bench ends in the over-range flag at 740 pA.
   * - 24
     - The check tripped at zero input when V_P reached vth_lo one clock
       after S5 opened, and a railed integrator without a reset did not move.
       ``out`` is high at arming in every normal cycle.
     - Serious
     - The check runs steps 0 to 3, then ``open4``, ``open5`` and ``sel_lo``
       rise on one clock edge. "Seen low" is judged after the blanking.
     - Icarus cases ``check_sequence`` and ``high_at_arming``. The range
       bench ends in the timeout flag at 0 and in the over-range flag at
       1 nA.
   * - 26
     - The CI budget priced the channel at 6.7 to 22.7 s per simulated ms,
       left out the fault comparator_dead and ran a 2 ms timeout in every zero
       sample.
     - Serious
     - The zero-input timeout is checked once per corner in the range bench.
       Every row is priced again at one measured rate.
     - The cost of the convert and range benches on the schematic, about 52
       core-seconds per simulated ms, and every row of the plan's CI budget
       priced at that rate in the closing note of the channel's first issue.
       The rate on the extracted channel is not measured yet.
   * - F1
     - Fresh review of the revised sequence: above about 25 nA at tt (17 nA
       at ss 1.62 V with the MiM low) the integrator rails before S4 opens.
       The post-amplifier then auto-zeroes on a railed input, V_N does not
       move in the check, and the cycle ends in the timeout flag, as at zero
       input.
     - Moderate
     - Not mended. A shorter release in the check (5, 5 and 10 cycles for
       steps 1 to 3) was proposed and needs a review of its own before it
       lands.
     - Stretch row ``range_flag_30na`` (30 nA, expected over-range), a
       listed miss: it reads 2 (timeout) at the five corners.
   * - F2
     - Fresh review: the plan's figures for the check do not hold. A zero
       input moves V_N 35 to 54 mV away from vth_lo, not by about 1 mV, and
       the check sees inputs above about 40 pA only. A 330 pA input crosses
       2.9 us after the switching edge.
     - Minor
     - The check keeps its 20 us window. The figures above replace the
       plan's.
     - The fresh review's own schematic runs, whose decks were not kept. The
       range bench's zero and 740 pA cases.
   * - F3
     - In the range bench a V_N parked at its trip level with a railed chain
       (740 pA at ss 1.62 V) kept the analog steps at every clock edge for
       the whole 2 ms cycle, and a case took over 15 minutes. The slope from
       ``ddt()`` also carried its state from one tran to the next.
     - Minor
     - The forced time points need V_N to move at 5 V/s or more, and the
       slope comes from a high-pass of 1 us.
     - The range bench's run time (about 52 core-seconds per simulated ms).
   * - F4
     - d_cosim cannot step the model back. A rejected analog step replays
       clock edges that the model has counted, up to 30 cycles at the ends of
       the range bench's cycles.
     - Moderate
     - Not mended in the benches. The convert bench compares every code with
       its ``.meas`` pulse width.
     - Row counter_error.
   * - F5
     - Extracted stages: 250 pA (tt) and 300 pA end in over-range; source
       capacitance on ``iin`` adds to C_P.
     - Minor
     - Guide: valid to 200 pA; figures for a source without capacitance.
     - None: runs outside the benches.
