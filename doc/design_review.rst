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
rings, the isolated p-well, the switches, the MiM arrays, the resistor strings
and the PNP arrays are built. The
channel and its benches, the Verilog controller and every other part are not
built yet, so no test or run in the last column exists yet. When you build a
part, the last column tells you which test or run must come with it. Names such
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
     - An Icarus case with ``out`` high at arming, and the convert bench
       comparing code and .meas at 1 pA and 100 pA (counter_error). Comes
       with the controller, its Icarus testbench and the convert bench. Not
       built yet.
   * - 2
     - At zero input, at an input of the wrong sign (even -50 fA, which the
       zero_input limit allows) or above about 450 pA, the first edge never
       comes. The only timeout ran on the code, which starts at the first
       edge, and the channel hangs.
     - Serious
     - A watchdog of 65,535 cycles (1.31 ms) starts at arming. It ends the
       cycle with a timeout flag, or an over-range flag when ``out`` never went
       low, and returns to reset.
     - Icarus cases "no edge" and "``out`` never low". The range bench with
       range_recovery at 0, -1 pA, -100 pA and 1 nA. The zero bench expects
       the timeout flag. Comes with the controller, its Icarus testbench and
       the channel benches. Not built yet.
   * - 3
     - ngspice places its default gmin of 1e-12 S across every junction. An
       off nfet with both diffusions at 0.8 V then draws 1.6 pA (4 fA with
       gmin = 1e-15). On the substrate-body diffusion of S4 at the
       post-amplifier summing node this appears as -36 fA at the input, a
       reading 3.6 % low at 1 pA.
     - Serious
     - gmin = 1e-15 in the [spice] options of the signoff configuration. This
       option is already set.
     - A test that the zero-input ieq moves by less than 5 fA between gmin
       1e-15 and 1e-16. Comes with the channel and its zero bench. Not built
       yet.
   * - 4
     - With the integrator's Miller capacitor removed, the loop has about 5
       degrees of phase margin and rings or oscillates. The reading still
       follows the charge on C_INT. Conversion time, supply current and
       counter_error can all pass, and the cc_removed fault catches nothing.
     - Serious
     - New binding row integrator_overshoot from the settle bench on the
       extracted integrator, in reset and while integrating. The cc_removed
       fault points at this row.
     - The cc_removed fault must fail spec:integrator_overshoot. Comes with
       the integrator, its settle bench and the fault patch. Not built yet.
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
     - The convert bench, the sizing test and the crossings run at the high
       capacitor corner. Come with the sizing code, the channel and its
       benches. Not built yet.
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
     - The CI time in the closing note of the channel's first issue, compared
       with the CI budget (oloprim architecture, CI budget). Comes with the
       channel. Not built yet.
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
     - The post-amplifier datasheet row and the linearity bench
       (corrected_error). Come with the post-amplifier and the channel
       benches. Not built yet.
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
     - Comes with the controller and its Icarus testbench. Not built yet. The
       rule is named in the reason of the open row ``build:rtl:controller``
       in ``signoff/pending``.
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
     - The zero bench (zero_input). Comes with the channel and its zero
       bench. Not built yet. The rule is named in the reason of the open row
       ``oloprim:spec:zero_input`` in ``signoff/pending``.

Several figures of the plan were recomputed and hold. The longest valid pulse
of about 0.74 ms takes 37,000 of the counter's 65,535 codes. At 100 pA one
code is 0.36 % of the reading, about 0.5 % after two-point correction. At ss
1.62 V the tail sources keep 0.13 to 0.17 V of headroom. At 100 pA the
post-amplifier has settled to within about 0.05 mV before the first crossing.
The supply current comes to 26 uA (about 30 uA at ff 1.98 V) against the
60 uA limit, and the area to about 27,000 um² against 40,000 um². The LVS plan
for Q_D and the dummies also holds.
