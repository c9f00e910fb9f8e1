Channel
=======

The channel turns an input current into a pulse width. The input current
leaves the virtual ground of an integrator (pin ``iin``), so the integrator
output ramps up at I/C_INT. A post-amplifier with a gain of 20 and a comparator
with two thresholds follow, and a Verilog controller counts the pulse between
the two crossings. This page describes the integrator, the post-amplifier,
the comparator, the controller and the channel's schematic with its benches.
The channel layout is still open in ``signoff/pending``.

Integrator
----------

The integrator is a two-stage Miller OTA with C_INT in its feedback and a
low-leakage reset, drawn whole from the library's primitives on 1.8 V devices
(cell ``integrator``). An NMOS pair in common centroid drives a PMOS mirror
load. A PMOS common-source stage with an NMOS current sink gives the output,
and C_C with the nulling resistor R_Z compensates the loop. The pair's tail and
the sink are mirrored from the 1 uA ``ibias`` input.

The reset network follows Fig. 4 of "A Wideband Ultra-Low-Current On-Chip
Ammeter" (Section IV.A). S1 joins ``iin`` to node X, S3 joins X to the output
and S2 joins X to vref. S1 is the charge-compensated switch with its half-size
dummy Q_D. S1 and S2 sit in one isolated p-well whose tap ring is tied to vref,
so that no junction on ``iin`` has a voltage across it once S2 has closed. The
well's n-well ring has its own pin (``vwell``). S3 has the substrate as its
body, because the output can fall far below vref with an input of the wrong
sign. Every drain and source on ``iin`` belongs to S1 and Q_D and lies inside
the vref ring.

Schematic
~~~~~~~~~

The layout and the netlist are both built from one parameter object
(``oloprim.blocks.integrator.Integrator``). The input pair and C_INT come from the
sizing record ``design/sizing.toml``, and the other sizes are the defaults of
that object. Every device has L and W per finger as listed.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
   * - Input pair M1, M2
     - nfet_01v8, common centroid (DABBAD/DBAABD)
     - 4 fingers of 6.835/0.5 each
     - M1: diode, iin, tail. M2: stage1, vref, tail
   * - Load M3 (diode), M4
     - pfet_01v8, in one two-row array with M6
     - 2 fingers of 2/1 each
     - M3: diode, diode, vdd. M4: stage1, diode, vdd
   * - Second stage M6
     - pfet_01v8
     - 8 fingers of 2/1
     - out, stage1, vdd
   * - Bias diode M7, tail M5, sink M8
     - nfet_01v8, one two-row array
     - 2, 4 and 8 fingers of 2/2
     - M7: ibias, ibias, vss. M5: tail, ibias, vss. M8: out, ibias, vss
   * - C_C
     - cap_mim_m3_1 on a grounded met2 shield
     - 17 x 17 um (588 fF by the model's area term)
     - top plate on zero, bottom plate on out
   * - R_Z
     - res_xhigh_po_0p69
     - 1 segment, l = 20 um (63 kOhm at 2000 Ohm/sq)
     - stage1 to zero
   * - C_INT
     - cap_mim_m3_1 on a grounded met2 shield
     - 4.5 x 4.5 um (43.45 fF by the area and perimeter terms)
     - top plate on iin, bottom plate on out
   * - S1 with Q_D, S2
     - nfet_01v8 in one isolated p-well (cell ``switch_reset_w1``)
     - S1 2 x 0.5/0.15, Q_D 0.5/0.15, S2 1/0.15
     - S1: iin to x. S2: x to vref
   * - S3
     - nfet_01v8 on the substrate (cell ``switch_plain_w4``)
     - 4/0.15
     - x to out

The tail carries 2 uA and the second stage 4 uA. The sink is sized so that M6
runs at the current density of M4 (I_sink / I_load = 8/2 fingers), which keeps
``stage1`` at the level of ``diode`` and the systematic offset near zero. The
switch drivers are inverters of 0.42/0.15 and 0.84/0.15.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - iin
     - Input, the virtual ground at vref, for a source with no capacitance of
       its own
   * - vref
     - Reference of the input pair and of S2, tap ring of the isolated p-well
   * - out
     - Integrator output (``vint`` of the channel)
   * - ibias
     - 1 uA into the bias diode
   * - open1, open3, close2
     - Controls. 1 opens S1, 1 opens S3, 1 closes S2. At 0 (the reset state)
       S1 and S3 are closed and S2 is open
   * - vdd, vss
     - Supply, substrate on vss
   * - vwell
     - n-well and deep n-well ring of the isolated p-well, tied to vdd at the
       channel's edge

The nets ``diode``, ``stage1``, ``tail``, ``zero`` and ``x`` are labelled in
the layout, so that benches can probe them.

The release sequence opens S1, then S3 0.5 us later, then closes S2 0.5 us
after that. Only S1 leaves charge on ``iin``. The charge that S3 puts on X is
removed when S2 closes.

Sizing by capacitive noise matching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sizing`` runs ``python3 -m oloprim size``, which picks C_INT and then
solves C_P = C_INT for the input pair (the ammeter paper, Section IV.B, eq. 2).
C_INT is the largest square MiM unit whose conversion time at 1 pA stays
within 0.85 ms at the kit's high capacitor corner. That time is the 15.44 us of
the sequence up to the end of the blanking, plus the ramp over 0.30 V at the
comparator input with a chain gain of 18 (0.9 of 20) until the channel measures
it. The high corner factor comes from the kit's MiM model, read in the ``hh``
section against ``tt``. It is 1.150 for a 4.5 um unit, because the perimeter
term grows more than the area term (+11.5 %).

C_P is the capacitance at ``iin`` without C_INT. It holds the part of the pair
seen from one input (half the gate-source capacitance, the gate-drain and the
gate-body capacitance of M1, overlaps included, from an ngspice ``.op`` of the
pair device at 1 uA) and the capacitance of the reset switch's node ``a``
(junctions of S1 and Q_D, gate overlap and wiring, from an AC run of the
extracted ``switch_reset_w1`` with S1 open and S2 closed). The pair is solved
for every L of the grid, and the L with the greatest gm is kept.

C_P counts no capacitance of the source. The matching and every figure of
this guide are therefore for a source with no capacitance of its own on
``iin``, such as an on-chip device, the ammeter paper's case. A capacitance of
the source adds to C_P: it raises the noise gain 1 + C_P/C_INT and puts a pole
into the reset loop through S1 and S3. With 1 pF on ``iin`` the overshoot in
the reset state misses integrator_overshoot at ss 1.62 V (a run on the
channel built from the extracted stages, outside the project's benches).

.. list-table:: The sizing record, as written by ``make sizing`` on commit 0e3de6c
   :header-rows: 1

   * - Figure
     - Value
   * - C_INT
     - 43.45 fF (4.50 um square), 848.3 us at the high corner
   * - Next larger unit
     - 44.39 fF (4.55 um), 866.1 us
   * - C_P, pair part
     - 39.40 fF
   * - C_P, reset switch
     - 4.06 fF
   * - Input pair
     - 4 fingers of 6.835/0.5 um (W = 27.34 um), gm 24.74 uS
   * - Hand check of the pair part
     - 0.82 of C'ox·W·L/3 plus the overlaps (test_sizing.py)

Note that the integrator's own wiring adds about 15 fF to ``iin`` beyond the
switch cell's 1.9 fF (row ``integrator_iin_wiring``: 16.9 fF in all, in the CI
run on commit 4fb2bf1), half of it
to vref through the pair's other gate and the track beside ``iin``. The C_P
that the layout gives is therefore about 58 fF, above C_INT. The record keeps
the switch cell's wiring only, so that it does not depend on the integrator's
own layout.

Layout
~~~~~~

The integrator is placed in two rows with routing channels between and above
them (``oloprim.blocks.block``). The upper row holds the pair, C_INT, the reset switch
S1 and S2, and S3, with the pair mirrored so that its ``iin`` gate is on the
side of C_INT. The lower row holds the load, R_Z, C_C and the bias, with the
load under the pair so that ``diode`` and ``stage1`` stay short. Every pin
leaves its part straight up or down to a met4 track of its net. The track of
``iin`` lies next to the upper row, with vref beside it and the switch controls
farthest away. The cell is 120.2 x 92.7 um (11,146 um², signoff's area figure
in the CI run on commit 4fb2bf1).

Figures
~~~~~~~

The figures below come from the whole ``signoff run`` of the CI run on commit
4fb2bf1, on the extracted integrator with 1.1 pF on ``out`` (the
post-amplifier's input) and 1 uA into ``ibias``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - Overshoot, reset closed (%)
     - 0.91
     - 4.53
     - 1.13
     - 1.17
     - 0.23
   * - Overshoot, integrating (%)
     - 0.006
     - 0
     - 0
     - 0
     - 0
   * - Loop gain at 10 Hz, integrating (dB)
     - 75.0
     - 73.3
     - 76.5
     - 72.7
     - 75.9
   * - Unity-gain frequency, integrating (MHz)
     - 2.53
     - 2.49
     - 2.52
     - 2.53
     - 2.56
   * - Phase margin, integrating (deg)
     - 84.8
     - 84.4
     - 84.4
     - 85.3
     - 85.3
   * - Ramp at 1 pA (mV/ms)
     - 22.69
     - 22.73
     - 22.67
     - 22.69
     - 22.68
   * - Ramp against 1 pA / C_INT
     - 0.981
     - 0.983
     - 0.981
     - 0.981
     - 0.981
   * - Release step (mV)
     - -0.50
     - -0.77
     - -0.96
     - -0.57
     - -0.68
   * - Release charge at iin (fC)
     - 0.021
     - 0.033
     - 0.042
     - 0.025
     - 0.029
   * - Equivalent input current at zero input, gmin 1e-15 (fA)
     - 0.00
     - 0.53
     - -0.03
     - 0.05
     - -0.03
   * - Change from gmin 1e-15 to 1e-16 (fA)
     - 0
     - 0
     - 0
     - -0.004
     - 0
   * - Supply current, bias input not included (uA)
     - 6.00
     - 5.98
     - 5.98
     - 6.03
     - 6.04

The overshoot row (integrator_overshoot, at most 20 % in reset and in
integration) is binding. The settle bench steps vref by 1 mV once with the
reset closed and once while integrating, and reads the overshoot against the
mean of the last 2 us of each 20 us window. A response that still rings there
counts its remaining peak-to-peak as overshoot. With the reset closed the loop
runs near unity feedback through S1 and S3, so the reset state is the one that
sets C_C.

The loop gain is measured by ``oloprim.measure.loopgain`` on the extracted netlist. It
moves the bottom plate of C_INT, and the wiring capacitance between ``iin`` and
``out``, onto a new node, and injects a voltage through a probe in series and a
current at the same point in two AC runs. The two are combined by Middlebrook's
formula, so the loading on both sides of the break is kept. A 1e15 H inductor
across C_INT in the bench sets the operating point at DC only.

The ramp is 1.9 % below 1 pA / C_INT. The wiring between ``iin`` and ``out``
(0.84 fF, 1.9 % of C_INT) adds to C_INT. The equivalent input current at zero
input reads the slopes at 0 and 1 pA, as ieq = 1 pA·s0 / (s1 - s0), over a
window of 990 us. It stays within 0.6 fA of zero at every corner. Note that a
change of 1 uV of the output over that window, ngspice's default vntol, is
0.045 fA. The small figure is expected, because every junction on ``iin`` sits
between ``iin`` and vref with almost no voltage across it, and for the same
reason gmin (review row 3) moves it by less than 0.005 fA.

The release leaves 0.02 to 0.04 fC on ``iin``. The switch cell alone leaves
-0.015 to +0.007 fC on 45 fF when S3 holds X (the ``switch_reset_charge`` row),
and the schematic of the integrator leaves -0.007 to +0.003 fC
(``signoff sim signoff/oloprim.toml integrator_release --schematic`` on commit
b5f4ff5), so the rest comes from the integrator's layout. Part of it is the 4.4 aF between ``iin``
and ``close2``, which gives about 0.008 fC when S2 closes. The step happens
before the post-amplifier's auto-zero ends, which stores it on C1, and both
crossings of a conversion move alike, so it does not reach the reading.

At the crossings of process, supply and passives (the settle bench of
``make crossings``, see ``doc/crossings.rst``) the reset-state overshoot is at
most 11.0 %, at ss 1.62 V with the passives low, where C_C is smallest.

The fault ``cc_removed`` removes C_C from the layout and the schematic (patch
``tests/faults/cc_removed.patch``). The settle bench then fails
integrator_overshoot, and signoff's faults check counts the fault as caught.

Post-amplifier
--------------

The post-amplifier inverts the integrator output with a gain of C1/C_F = 20
(cell ``postamp``). C1 runs from ``vin`` (the integrator output) to the summing
node ``sum`` and C_F from ``sum`` to ``out``. Both are units of one MiM ratio
array that share their top plate on ``sum``, so the gain is set by the unit
count. The amplifier is a two-stage Miller OTA like the integrator's: an NMOS
pair with its non-inverting input on ``vcm`` (0.80 V), a PMOS mirror load, a
PMOS common-source second stage and an NMOS sink, all biased from the 1 uA
``ibias`` input.

S4 lies across C_F. While ``open4`` is 0 the amplifier is a follower at vcm
through S4, and C1 stores the integrator level minus vcm and the amplifier's
offset. When ``open4`` rises, S4 opens, and the charge that a change of ``vin``
moves through C1 lands on C_F. The output then falls from about 0.80 V towards
0.35 V as the integrator ramps up.

The loop gain must stay at least 60 dB over the whole 0.35 to 0.80 V output
range at ss 1.62 V (design review row 8). With a feedback factor of about
1/22 this needs an open-loop gain of at least 87 dB, which long channels
give: the pair is 6 um long, the load 2 um and the bias mirror 8 um. The loop
gain is least at the bottom of the range, where the sink M8 has only 0.35 V
across it.

The follower of auto-zero and the amplifier need different compensation. As a
follower the loop has a feedback factor of 1 and drives C1 through S4 besides
the 0.5 pF of the comparator's C2, while amplifying it has a feedback factor
of 1/22. The Miller capacitance is therefore split. C_C (0.4 pF) is always
connected. C_C,reset (1.8 pF) is joined to it through the compensation switch
S_C, which is driven from ``open4`` like S4. With both, the follower has 77
degrees of phase margin at ss 1.62 V. Amplifying, C_C alone gives a loop bandwidth of
about 0.27 MHz, so the lag of the output behind a ramp settles with a time
constant of about 0.6 us. At 100 pA the output ramps at about 44 mV/us, and by
hand about 0.02 mV of that settling is left at the first crossing, 4.3 us
after S4 opens. C_C,reset floats while S_C is open and is reconnected at the
next reset.

Schematic
~~~~~~~~~

The layout and the netlist are built from one parameter object
(``oloprim.blocks.postamp.Postamp``), whose defaults are the sizes below. Every device
has L and W per finger as listed.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
   * - Input pair M1, M2
     - nfet_01v8, common centroid (DABBAD/DBAABD)
     - 4 fingers of 4/6 each
     - M1: diode, sum, tail. M2: stage1, vcm, tail
   * - Load M3 (diode), M4
     - pfet_01v8, in one two-row array with M6
     - 2 fingers of 8/2 each
     - M3: diode, diode, vdd. M4: stage1, diode, vdd
   * - Second stage M6
     - pfet_01v8
     - 8 fingers of 8/2
     - out, stage1, vdd
   * - Bias diode M7, tail M5, sink M8
     - nfet_01v8, one two-row array
     - 2, 4 and 8 fingers of 2/8
     - M7: ibias, ibias, vss. M5: tail, ibias, vss. M8: out, ibias, vss
   * - C1, C_F
     - cap_mim_m3_1, one 20:1 array with a dummy ring on a grounded met2 shield
     - 20 and 1 units of 5 x 5 um (1061 fF and 53 fF by the model's area term)
     - top plates on sum, bottom plates on vin (C1) and out (C_F)
   * - C_C
     - cap_mim_m3_1 on a grounded met2 shield
     - 14 x 14 um (400 fF)
     - top plate on zero, bottom plate on out
   * - C_C,reset
     - cap_mim_m3_1 on a grounded met2 shield
     - 18.5 x 48 um (1796 fF)
     - top plate on zero_reset, bottom plate on out
   * - R_Z
     - res_xhigh_po_0p69
     - 1 segment, l = 15.8 um (50 kOhm at 2000 Ohm/sq)
     - stage1 to zero
   * - S4
     - nfet_01v8 on the substrate, plain switch
     - 4/0.15
     - sum to out
   * - S_C
     - nfet_01v8 on the substrate, plain switch
     - 2/0.15
     - zero to zero_reset

The tail carries 2 uA and the second stage 4 uA. As in the integrator, M6 runs
at the current density of M4, which keeps ``stage1`` at the level of
``diode``. Both switches have their own drivers (inverters of 0.42/0.15 and
0.84/0.15) and close while ``open4`` is 0.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - vin
     - Input, the integrator output (``vint`` of the channel)
   * - vcm
     - Reference of the pair, 0.80 V
   * - out
     - Post-amplifier output (``vpost`` of the channel), loaded by C2
   * - ibias
     - 1 uA into the bias diode
   * - open4
     - Control. At 0 (the reset state) S4 and S_C are closed, at 1 both are open
   * - vdd, vss
     - Supply, substrate on vss

The nets ``sum``, ``stage1``, ``diode``, ``tail`` and ``zero`` are labelled in
the layout, so that benches can probe them.

Layout
~~~~~~

The cell is placed in three rows (``oloprim.blocks.block``). The bias mirror and R_Z
form the lowest row. S4, the pair, the load and S_C form the middle row, and
the C1/C_F array, C_C and C_C,reset the top row. The array is mirrored so that
the pin of its shared top plate faces the middle row. S4 and the pair's gates
sit right under that pin, so the ``sum`` track is only 11 um long. Every pin
enters one of the two channels between the rows, except the bottom plates of
C_F, C_C and C_C,reset, which share one ``out`` track above the top row. The
parts of a row are 0.5 um apart and S_C is 1.3 um from the load, for the n-well
spacing. The three MiM cells abut, because their shields are all on vss.

In the channel under the array, ``sum`` is the track next to the array, with
the ``vss`` track between it and the array's own top-plate bus, and ``zero`` is
the track furthest from it. Coupling from ``zero`` (which follows ``stage1``
below the loop bandwidth) into ``sum`` feeds the first stage back on itself. In
a first layout, 6.9 fF between the two nets gave that local loop a gain above 1
at low frequency. The row ``postamp_sum_zero`` now reads 0.27 fF.

Coupling from ``open4`` into ``sum`` moves the output when S4 opens, because
the charge it brings lands on C_F. That charge has the opposite sign to the
channel charge that S4 leaves on ``sum``, so ``open4`` is placed two tracks
below ``sum`` on purpose. Its 0.62 fF to ``sum`` lowers the S4 step at tt from
45.3 mV to 17.8 mV. In trial arrangements of this layout, ``open4`` in the
other channel (no coupling) gave 45.3 mV and ``open4`` beside the array's
top-plate bus (1.28 fF) gave -13.7 mV (whole signoff runs on commits 6c6f7ae
and 87ed310). A change of ``open4`` while the stage amplifies reaches the output
scaled by 0.62 fF over C_F, about 1.1 %.

The cell is 117.2 x 120.6 um (14,137 um²).

Figures
~~~~~~~

The figures below come from the whole ``signoff run signoff/oloprim.toml`` on
commit 9470f92, on the extracted cell with 0.5 pF on ``out`` and 1 uA into
``ibias``. The bench is the command ``python3 -m oloprim.measure.postgain``, which runs
``benches/postamp.sp`` and reads C1 and C_F from the extracted array: the MiM
units through the kit's model at each corner, plus the wiring between ``sum``
and ``vin`` or ``out``. The loop figures come from ``python3 -m oloprim.measure.loopgain
--cell postamp`` in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - Closed-loop gain, 20 mV ramp on vin
     - 19.791
     - 19.790
     - 19.791
     - 19.790
     - 19.791
   * - C1/C_F of the extracted array
     - 19.797
     - 19.797
     - 19.797
     - 19.797
     - 19.797
   * - Gain over C1/C_F
     - 0.99970
     - 0.99968
     - 0.99972
     - 0.99967
     - 0.99972
   * - Least loop gain, 0.35 to 0.80 V (dB)
     - 67.9
     - 67.3
     - 68.2
     - 67.2
     - 68.2
   * - Loop bandwidth, amplifying (MHz)
     - 0.278
     - 0.275
     - 0.275
     - 0.280
     - 0.279
   * - Phase margin, amplifying (deg)
     - 85.0
     - 84.9
     - 85.0
     - 85.0
     - 85.0
   * - Unity-gain frequency, follower (MHz)
     - 1.91
     - 1.73
     - 1.90
     - 1.88
     - 1.93
   * - Phase margin, follower (deg)
     - 83.2
     - 77.0
     - 83.6
     - 81.4
     - 83.5
   * - S4 step (mV)
     - 17.8
     - 16.3
     - 18.8
     - 18.4
     - 22.5
   * - Reset settling to 1 mV (us)
     - 0.62
     - 0.57
     - 0.62
     - 0.60
     - 0.62
   * - Supply current, bias input not included (uA)
     - 5.96
     - 5.95
     - 5.95
     - 5.97
     - 5.97

The loop gain is least at 0.35 V at every corner, where the sink M8 has the
least drain-source voltage. C1 is 1076.3 fF and C_F 54.37 fF, of which 15.4 fF
and 1.3 fF are wiring. The gain falls short of C1/C_F by 0.03 %, as a loop
gain of 70 dB gives. The bench reads the gain 56 us after the ramp, so the
settling of the amplifying loop does not enter it.

The S4 step is the output after S4 and S_C open minus the output in
auto-zero, read 17 us later. Both switches put channel charge on high-impedance
nodes, S4 on ``sum`` and S_C on ``zero``. The step on ``sum`` stays, because
C1 and C_F hold it, while the loop removes the one on ``zero``. The coupling
from ``open4`` takes back part of the step on ``sum`` (see Layout). By hand,
S4's channel and overlap charge with the 0.62 fF from ``open4`` (row
``postamp_sum_open4``) gives 14.7 mV at tt against the 17.8 mV simulated
(``oloprim.measure.handcalc``). The output starts its window higher by the rest. The step happens before the
comparator's auto-zero ends, so the comparator absorbs it on C2.

The reset settling is the time from S4 closing, with ``vin`` back at vcm,
until ``out`` stays within 1 mV of its follower level. It starts from 0.26 to
0.27 V, the bottom of the output range, and ends far inside the 10 us of
reset. The supply
current is the larger of auto-zero and amplifying.

At the crossings of ``signoff/crossings.toml`` (ss, ff and tt at both supply
ends, passives low and high) the least loop gain is 67.0 dB (ff 1.62 V,
passives low), the follower keeps at least 70.0 degrees (ss 1.62 V, passives
low), the reset settles within 0.79 us and the S4 step lies between 14.1 and
26.7 mV. These come from ``signoff sim signoff/crossings.toml postamp`` and
``signoff sim signoff/crossings.toml postamp_loop`` on commit 9470f92.

The fault ``postamp_low_gain`` draws the pair and the load at the minimum
length of 0.15 um (patch ``tests/faults/postamp_low_gain.patch``). The loop
gain then falls to about 14 dB at ss 1.62 V, and signoff's faults check counts
the fault as caught by postamp_loop_gain.

Comparator
----------

The comparator is a two-stage OTA with auto-zero, a few millivolts of
hysteresis and a buffered output, drawn from the library's primitives on 1.8 V
devices (cell ``comparator``). A PMOS pair with its n-well on the common
source drives an NMOS mirror load. An NMOS common-source stage with a PMOS
current source gives ``stage2``, and two inverters take it to ``out``. The
pair's tail, the second stage's source and the hysteresis current are all
mirrored from the 1 uA ``ibias`` input, through an NMOS diode and a PMOS diode.
V_N (probe ``vn``) is the gate on the diode side of the mirror, so ``out``
rises when V_N falls through V_P (probe ``vp``), and S5 from ``stage2`` to V_N
closes a negative feedback loop.

C2 couples the post-amplifier output (pin ``vin``) to V_N, with its top plate
on V_N. During auto-zero (``open5`` = 0) S5 makes the comparator a follower at
V_P = ``vcmp``, and C2 stores the post-amplifier level together with the
comparator's offset. S6 connects the compensation network (R_Z and C_C,
Miller from ``stage1`` to ``stage2``) in this state only. When ``open5``
rises, S5 and S6 open and the comparator runs open loop without compensation.
Because V_N keeps the stored offset, the comparator trips when V_N has moved
from its auto-zero level by as much as V_P has, and the trip points below are
given in that sense.

The hysteresis comes from a current of about 26 nA that an NMOS pair steers
between the two first-stage nodes, with ``outb`` and ``out`` on its gates.
While ``out`` is low the current is drawn from the diode side. Auto-zero
happens in this state, so the first rising crossing after it trips at V_P. Once
``out`` is high the current is drawn from ``stage1``, which holds ``out`` high
until V_N has risen by the hysteresis. Both crossings of a conversion are
rising ones, so the hysteresis does not enter the reading. The steering gates
swing rail to rail, and each node also carries a shorted dummy on the other
gate, so that the edges of ``out`` do not kick ``stage1`` back across its trip
level. In schematic simulations a steering pair of two fingers each without
the dummies made ``out`` chatter at ff 1.98 V. The follower is not bistable, because the steering current only
moves the trip point.

The V_P multiplexer connects ``vth_hi`` to V_P when ``sel_hi`` is 1 and
``vth_lo`` when ``sel_lo`` is 1. These two switches are plain switches with
``closes_at = 1`` (a second inverter ahead of the gate). ``vcmp`` reaches V_P
through two plain switches in series, one opened by ``sel_hi`` and one by
``sel_lo``, so it is connected only while both are 0. Both controls at 1 is
never driven by the controller. It would join ``vth_hi`` and ``vth_lo`` through
their switches.

Schematic
~~~~~~~~~

The layout and the netlist are both built from one parameter object
(``oloprim.blocks.comparator.Comparator``), with the defaults listed here. Sizes are
W/L per finger in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Nets
   * - Input pair
     - pfet_01v8, n-well on the source, common centroid (DABBAD/DBAABD)
     - 4 fingers of 4/1 each
     - V_N on the diode side, V_P on the stage1 side, tail
   * - Load and second stage
     - nfet_01v8, one mirror array
     - diode and mirror 2 fingers of 0.5/1, second stage 4 fingers
     - diode, stage1; stage2 with its gate on stage1
   * - Bias diode and feed
     - nfet_01v8 mirror in two rows
     - 4 and 4 fingers of 2/2
     - ibias; pdiode
   * - PMOS diode, tail, source
     - pfet_01v8 mirror
     - 1, 2 and 2 fingers of 2/2 (1, 2 and 2 uA)
     - pdiode; tail; stage2
   * - Hysteresis sink
     - nfet_01v8
     - 0.42/4 on the bias gate
     - hsink
   * - Hysteresis pair with dummies
     - nfet_01v8
     - 1 finger of 0.42/0.15 each
     - diode (gate outb), stage1 (gate out), dummies on the other gate
   * - Inverters
     - nfet_01v8 and pfet_01v8, in one stack
     - nfet 2 fingers of 0.42/2, pfet 2 fingers of 0.84/0.15 each
     - stage2 to outb, outb to out
   * - C2
     - cap_mim_m3_1 on a grounded met2 shield
     - 16 x 16 um (522 fF by the model's area term)
     - top plate on vn, bottom plate on vin
   * - C_C
     - cap_mim_m3_1 on a grounded met2 shield
     - 18 x 18 um (659 fF)
     - top plate on zero, bottom plate on stage2
   * - R_Z
     - res_xhigh_po_0p35
     - 1 segment, l = 10 um (about 57 kOhm)
     - comp to zero
   * - S5, S6
     - plain nfet_01v8 switches on the substrate
     - 0.42/0.15 and 2/0.15
     - S5 stage2 to vn, S6 stage1 to comp
   * - V_P multiplexer
     - plain nfet_01v8 switches on the substrate
     - 0.84/0.15 each
     - vcmp to vmid (sel_hi), vmid to vp (sel_lo), vth_hi to vp and vth_lo
       to vp (closed by 1)

The long nfet of the first inverter keeps its current small while
``stage2`` sits near 0.4 V during auto-zero. S6 sits on ``stage1`` so that the
open comparator's first stage does not carry C_C. It is 2 um wide because
``stage1`` sits near 0.7 V, where the body effect leaves a minimum switch with
a large on-resistance at ss 1.62 V, and that resistance in series with R_Z cost
20 degrees of phase margin.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - vin
     - Post-amplifier output, bottom plate of C2
   * - vcmp, vth_hi, vth_lo
     - References for V_P (0.40, 0.35 and 0.10 V in the plan)
   * - sel_hi, sel_lo
     - V_P select, see the table below
   * - open5
     - 1 opens S5 and S6 (comparing), 0 closes them (auto-zero)
   * - ibias
     - 1 uA into the bias diode
   * - out
     - Comparator output, rises when V_N falls through V_P
   * - vdd, vss
     - Supply, substrate on vss

.. list-table:: V_P select
   :header-rows: 1

   * - sel_hi
     - sel_lo
     - V_P
   * - 0
     - 0
     - vcmp
   * - 1
     - 0
     - vth_hi
   * - 0
     - 1
     - vth_lo
   * - 1
     - 1
     - never driven (vth_hi and vth_lo joined)

The nets ``vn``, ``vp``, ``stage1``, ``stage2``, ``diode``, ``tail`` and
``outb`` are labelled in the layout, so that benches can probe them.

Layout
~~~~~~

The comparator is placed in three rows with routing channels between them
(``oloprim.blocks.block``). The lowest row holds the short parts: the hysteresis pair,
the load, the hysteresis sink and the PMOS bias. The middle row holds the
inverters over the hysteresis pair, S6, R_Z, S5, the input pair and the NMOS
bias. The top row holds C_C, the four multiplexer switches and C2, with C2 at
its right end above the pair and S5, so that V_N stays short. The nets of the two lower rows meet in the
channel between them, and those of the switches in the channel above the
middle row. S5 is mirrored top to bottom, so that its V_N stub leaves the
switch at the top and does not pass over the switch's own gate drive, whose
falling edge would otherwise step V_N when S5 opens.

The channels are drawn tighter than those of the integrator: 1.1 um track
pitch, 0.5 um from the rows to the first track, 1.0 um trunk pitch and 1.5 um
between parts. Tracks of different nets whose spans do not meet share a lane of
their channel (block option ``share_lanes``). The cell is 116.6 x 73.6 um
(8,588 um², signoff's area figure in the run on commit a40a529).

Figures
~~~~~~~

The figures below come from the whole ``signoff run signoff/oloprim.toml`` on
commit a40a529, on the extracted comparator with 1 uA into ``ibias``. The
slow ramp is 0.44 mV/us at V_N (1 pA at the input), the fast one 44 mV/us
(100 pA). Trip points are V_N minus V_P, each taken against its level at the
end of auto-zero, at the moment ``out`` crosses half the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - Trip after auto-zero at 0.44 mV/us, V_N against V_P (mV)
     - -0.19
     - -0.21
     - -0.18
     - -0.20
     - -0.16
   * - Delay at 0.44 mV/us (us)
     - 1.02
     - 0.98
     - 1.07
     - 0.97
     - 1.06
   * - Delay at 44 mV/us (ns)
     - 377
     - 376
     - 375
     - 376
     - 379
   * - Trip with sel_lo = 1 against vth_lo at 44 mV/us (mV)
     - -13.21
     - -13.02
     - -13.09
     - -13.17
     - -13.40
   * - Trip at vth_lo minus trip at vth_hi at 44 mV/us (mV)
     - 2.70
     - 2.90
     - 2.80
     - 2.82
     - 2.52
   * - out falling after V_P steps to vth_lo (ns)
     - 35
     - 36
     - 38
     - 33
     - 32
   * - Hysteresis (mV)
     - 4.46
     - 3.87
     - 3.66
     - 5.46
     - 5.16
   * - Step on V_N when S5 and S6 open (mV)
     - -0.53
     - -0.40
     - -0.73
     - -0.39
     - -1.00
   * - Supply current in auto-zero, bias input not included (uA)
     - 5.04
     - 4.86
     - 5.14
     - 4.92
     - 5.21
   * - Supply current comparing (uA)
     - 5.04
     - 4.87
     - 5.15
     - 4.94
     - 5.23
   * - Phase margin, follower (deg)
     - 81.1
     - 80.4
     - 80.6
     - 81.6
     - 82.6
   * - Unity-gain frequency, follower (MHz)
     - 4.28
     - 4.04
     - 4.37
     - 4.15
     - 4.56
   * - Loop gain at 1 kHz (dB)
     - 70.1
     - 66.9
     - 70.6
     - 66.8
     - 70.6
   * - C2 against the rest of the capacitance on V_N
     - 30.5
     - 29.7
     - 30.5
     - 30.3
     - 30.8

The binding row comparator_trips holds over 30 mismatch samples at ss 1.62 V,
the corner of least headroom. The trips bench auto-zeroes with V_P = ``vcmp``
and ``vin`` at 0.8 V, opens S5 and S6, sets V_P to ``vth_hi`` 0.2 us later and
then ramps ``vin`` down so that V_N falls at 0.44 mV/us. A sample reads 1 only
when ``out`` is low from 1 us after arming while V_N is more than 5 mV above
V_P, and high once V_N is more than 5 mV below V_P. A comparator stuck high or
low, one that trips outside that window and one that falls back after its trip
all read 0. Every sample read 1, and the residual offset has a sigma of
0.02 mV (row comparator_offset). Note that V_N itself carries the offset that
auto-zero stored, from -15 to +26 mV in these samples, so a trip point taken
against V_P without the auto-zero levels would read that offset.

The hysteresis bench holds V_N with a source on the probe ``vn`` and ramps it
down and up through ``vth_hi`` at 0.044 mV/us, so that the delay adds about
0.3 mV and the edges of ``out`` do not move V_N. In normal operation
``stage2`` couples back to V_N only through S5 and 0.15 fF of wiring (row
comparator_vn_stage2, against about 0.54 pF on V_N), and the compensation node
``comp`` has no wiring to V_N. V_N is therefore hardly held back while
``stage2`` rises, and the delay at the slow ramp is about 1 us at every
corner. Both crossings of a conversion see the same delay, so it cancels in
the pulse width. At the fast ramp the two crossings differ by 2.5 to 2.9 mV
(row comparator_window_error, about 1.1 % of the 0.25 V window), which the
two-point correction of the channel removes with the gain.

At the fast ramp the delay follows from the first stage alone. Near the
crossing the pair's differential current grows as gm1 times the ramp times the
time, and it discharges ``stage1`` from its clamp near the tail (about 1.25 V)
to the level where ``stage2`` rises (about 0.6 V). With gm1 = I/(n U_T) =
28 uS at 1 uA and n = 1.4, about 70 fF on ``stage1`` (40.7 fF of wiring from
the extraction, the second stage's gate and the junctions) and 44 mV/us, the
time is sqrt(2 C dV / (gm1 s)) = 0.27 us. The second stage and the inverters
add the rest of the 0.38 us simulated at tt. The estimate does not hold at the
slow ramp, where the first stage leaves its clamp well before V_N reaches V_P,
so that the delay is set by the gain rather than by the slewing of
``stage1``.

The C2 ratio is read from the share of the ``vin`` ramp that reaches V_N, so
it holds the pair's gate, the switches and the 21 fF of wiring on V_N (row
comparator_vn_wiring). The loop gain of the follower is taken as
T = H / (1 - H) from H = V_N / V_P, because S5 closes the loop from
``stage2`` to V_N and V_P enters only through the pair.

The decks' measurements were checked on a stand-in comparator of ideal
elements with a known offset, delay and hysteresis (``tests/test_comparator.py``
with ``tests/cases/comparator_standin.spice``). The trips deck reads the known
delay and C2 ratio, reads 0 for a stand-in stuck high or low, and for trips
0.2 mV inside and outside its 5 mV window and above V_P. The fast deck reads
the known delay at both thresholds, and the hysteresis deck reads 2 and 5 mV
within 0.4 mV. The loop deck reads the unity-gain frequency and phase margin of
a two-pole stand-in within 2 % and 1 degree of the values worked out by hand
(``tests/cases/comparator_loop_standin.spice``).

The fault ``comparator_never_trips`` exchanges the gates of the input pair in
the layout and the schematic (patch
``tests/faults/comparator_never_trips.patch``). The follower then latches
during auto-zero, every sample of the trips bench reads 0, and signoff's
faults check counts the fault as caught. The later fault comparator_dead of
the zero bench can use the same patch.

Controller
----------

The controller (``rtl/channel_ctrl.v``) runs the channel's sequence from a
50 MHz clock, switches V_P between the two thresholds and counts the pulse
between the two crossings, as the two-threshold scheme of "A Wideband
Ultra-Low-Current On-Chip Ammeter" (Section III.B) does. Every step length is a
parameter in clock cycles. The comparator output passes a two-stage
synchroniser, whose latency is the same at both edges of a pulse, so a pulse of
N clock periods gives the code N. The counter and the state stay inside the
controller, and its outputs change only at sequence steps and once when a code
is latched.

Sequence
~~~~~~~~

Every control output is 0 in step 0, which is the reset state of the channel
(S1, S3, S4, S5 and S6 closed, S2 open, V_P at vcmp). The lengths are those of
the design at 50 MHz.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Step
     - Length
     - At its end
   * - 0
     - 500 cycles (10 us)
     - ``open1`` rises, S1 opens
   * - 1
     - 25 cycles (0.5 us)
     - ``open3`` rises, S3 opens
   * - 2
     - 25 cycles (0.5 us)
     - ``close2`` rises, S2 closes
   * - 3
     - 50 cycles (1 us)
     - ``open4`` rises, S4 opens. In a check cycle ``open5`` and ``sel_lo``
       rise on the same edge and step 9 follows
   * - 4
     - 150 cycles (3 us)
     - ``open5`` rises, S5 and S6 open
   * - 5
     - 10 cycles (0.2 us)
     - ``sel_hi`` rises (V_P = vth_hi). The channel is armed and the watchdog
       starts
   * - 6
     - Until the first edge
     - ``out`` is ignored for 10 cycles, must then be low for 2 cycles, and
       its next rising edge moves V_P to vth_lo (``sel_hi`` falls, ``sel_lo``
       rises) and starts the count
   * - 7
     - Until the second edge
     - The second rising edge latches the code, raises ``valid`` and returns
       to step 0
   * - 9
     - 1,000 cycles (20 us)
     - Railed-chain check, see below. Returns to step 0 with its flag

Step 0 is 10 us from every cycle end, so the channel is armed 15.2 us after a
cycle starts. A cycle ends without a reading in three ways:

* The watchdog reaches 100,000 cycles (2.0 ms) after arming and ``out`` was
  never seen low after the blanking. The cycle ends at once with the
  over-range flag.
* The watchdog reaches 100,000 cycles and ``out`` was seen low, or the count
  reaches 65,535 without a second edge. The next cycle is a railed-chain
  check.
* A second edge on the watchdog's last cycle still gives a reading.

The check runs steps 0 to 3 as usual, so the integrator is reset and the
comparator auto-zeroes at vcmp. Then S4 and S5 open and V_P moves to vth_lo on
one clock edge. A chain whose integrator or post-amplifier has railed, or whose
input is fast, crosses vth_lo within a few microseconds, while a zero input
moves V_N 35 to 54 mV away from vth_lo (design review, row F2). The check ends
with the over-range flag when ``out`` rises inside the 20 us after the 10
blanking cycles and 2 low cycles, or when it is high on the last cycle.
Otherwise it ends with the timeout flag, or with the overflow flag and the code
65,535 where the count saturated. Note that V_P must move on the same edge as
S5. One clock later, or with V_P held at vth_lo through the auto-zero, a zero
input trips the check (design review, row 24).

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 50 MHz clock
   * - reset
     - input
     - Synchronous, active high. Starts step 0 and clears the code and the flags
   * - out
     - input
     - Comparator output, through the two-stage synchroniser
   * - open1, open3, open4, open5, close2
     - output
     - Switch controls of the channel (see Pins)
   * - sel_hi, sel_lo
     - output
     - V_P select of the comparator, never both 1
   * - code[15:0]
     - output
     - Latched count of the last cycle, 65,535 after a saturated count and 0
       after any other cycle without a reading
   * - ready
     - output
     - High for one clock cycle when a cycle ends and its flag is set
   * - valid, overflow, timeout, overrange
     - output
     - The outcome of the last cycle, held until the next cycle ends. Exactly
       one is high after the first cycle

.. list-table:: Flags
   :header-rows: 1
   :widths: 18 42 40

   * - Flag
     - Set when
     - Input that gives it
   * - valid
     - The second rising edge comes before the count saturates and before the
       watchdog ends
     - 1 pA to 200 pA
   * - timeout
     - The check cycle sees no crossing and the count did not saturate
     - Zero input, an input of the wrong sign
   * - overflow
     - The check cycle sees no crossing after a saturated count
     - A pulse longer than 1.31 ms from a slow chain
   * - overrange
     - ``out`` never low after the blanking, or a crossing in the check
     - Above 200 pA, up to about 17 nA (see Channel)

On the channel built from the three extracted stages, an input of 250 pA at
tt, and of 300 pA at every corner, gives no reading: its cycle runs to the
watchdog and ends with the over-range flag (runs outside the project's
benches; their decks are not kept).

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Use
   * - RESET_CYCLES
     - 500
     - Length of step 0
   * - S1_CYCLES, S3_CYCLES, S2_CYCLES
     - 25, 25, 50
     - Lengths of steps 1, 2 and 3
   * - S4_CYCLES, S5_CYCLES
     - 150, 10
     - Lengths of steps 4 and 5
   * - BLANK_CYCLES
     - 10
     - Cycles after arming, and after the check's switching edge, in which
       ``out`` is ignored
   * - LOW_CYCLES
     - 2
     - Low cycles of ``out`` needed before a rising edge counts
   * - WATCHDOG_CYCLES
     - 100,000
     - Longest cycle from arming
   * - CHECK_CYCLES
     - 1,000
     - Length of the check window

The watchdog is a 17-bit count of its own, not the code range, so that a
channel with C_INT doubled (about 1.3 ms from arming at 1 pA) still completes
its conversion and reports a figure. A length that leaves a step or a window
empty (a step of 0 cycles, or a watchdog or check window no longer than the
blanking and the low cycles) stops the simulation with a message that names
the parameter.

Testbench
~~~~~~~~~

``make test-rtl`` runs each case of the Icarus testbench
``tb/channel_ctrl_tb.v`` in its own simulation (``tb/run``). A model of the
comparator drives ``out`` so that the controller sees each edge on a chosen
clock cycle. On every clock cycle each case also checks that the control
outputs change only to the next step of the sequence or all to 0 (so
``sel_hi`` and ``sel_lo`` are never both 1), that the flags and the code
change only with ``ready``, and that exactly one flag is set after the first
cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What it checks
   * - width_2, width_281, width_28125
     - Pulses of 2, 281 and 28,125 cycles give exactly those codes
   * - high_at_arming
     - ``out`` high at arming, falling later, then a pulse: the code counts
       from the edge after the low cycles
   * - glitch_in_blanking
     - A low glitch of ``out`` inside the blanking is not taken as low
   * - short_dip
     - A dip of one cycle after the blanking is not two low cycles
   * - no_edge
     - ``out`` low to the watchdog, then a quiet check: timeout
   * - never_low, never_low_then_conversion
     - ``out`` high to the watchdog: over-range without a check, and the next
       cycle converts
   * - crossing_in_check
     - ``out`` low to the watchdog, then a crossing in the check: over-range
   * - high_through_check
     - ``out`` high through the whole check window: over-range
   * - first_edge_only, first_edge_late
     - A first edge with no second edge, then the check: over-range
   * - check_sequence
     - Steps 0 to 3 in the check, then ``open4``, ``open5`` and ``sel_lo`` on
       one clock edge
   * - no_edge_twice, back_to_back
     - Consecutive cycles each end with their own flag and code
   * - width_65534, width_65535
     - The longest codes without saturation
   * - width_65536, width_65536_railed
     - A saturated count: code 65,535 with the overflow flag after a quiet
       check, and with the over-range flag after a crossing in the check
   * - second_edge_99999, second_edge_100000, second_edge_100001
     - A second edge just inside, on and just past the watchdog's last cycle
   * - step_lengths
     - Every step length of the table above
   * - reset_mid_conversion, reset_in_check
     - ``reset`` inside a count and inside a check starts step 0 and clears the
       flags

Model in ngspice
~~~~~~~~~~~~~~~~

``make`` builds a Verilator model of the controller (``build/channel_ctrl.so``)
with ``ngspice vlnggen``, after a Verilator lint. The benches load it as a
d_cosim instance with an absolute path. Its ports follow Verilator's headers:
the inputs clk, reset and out, then open1, open3, open4, open5, close2, sel_hi,
sel_lo, ready, valid, overflow, timeout, overrange and code15 down to code0.
A model that fails to load leaves ngspice's exit status at 0, so every bench
fails when no conversion completes. ``tests/test_controller.py`` runs one
conversion of the model in a short deck (``tests/cases/ctrl_cosim.cir``).

The clock is a d_osc source inside ngspice. The comparator output reaches the
model through an adc_bridge, which samples only at analog time points, so the
benches include ``benches/controller.inc``. It forces an analog time point on
every rising clock edge while the controller's outputs can change, that is
from the end of a cycle through arming, and while V_N moves towards its trip
level and is within 2 mV of it, plus what it moves in 1.5 us. Elsewhere the
steps grow to 1 us. A V_N that parks at its trip level with a railed chain
(740 pA at 1.62 V) drifts at less than 0.3 V/s, so the forced points also
need a V_N that moves at 5 V/s or more (50 fA moves it at about 22 V/s).
Without that rule a 2 ms cycle took about 500,000 points.

Note that d_cosim cannot step the model back. When ngspice rejects an analog
step across a clock edge that the model has already seen, the model sees that
stretch of clock edges again, and the log reports "XSPICE time is behind
vtime". In the convert bench every replay was shorter than a quarter of a
clock cycle. In the range bench two were 18 and 30 cycles long, at the end of
a check cycle, whose last step came inside a long analog step, and they
shortened the next step 0 by as much. A replay inside a count would add its
cycles to the code, so the convert bench compares every code with its
``.meas`` pulse width (counter_error). Both decks set
``abstol=1e-15`` and ``vntol=1e-7``. With Newton's default current tolerance of
1 pA, the size of the input, a step could settle on a false state of a
floating node (V_N at -0.6 V, the integrator output at 2.7 V).

Channel
-------

The channel subcircuit (cell ``channel``) joins the integrator, the
post-amplifier and the comparator, each built from the same parameter objects
as its own cell, and mirrors the 1 uA ``ibias`` input to each of them. The
input sets an NMOS diode, whose twin loads a PMOS diode, and a PMOS mirror of
four units gives each stage 1 uA into its own bias diode. Both mirrors are
2 um by 2 um per finger. The integrator output is the net ``vint`` and the
post-amplifier output the net ``vpost``. The isolated well's n-well ring of
the integrator is tied to vdda. The channel has a schematic only. Its layout,
with the clamp on ``iin``, comes later, and its drc, lvs, pex and area rows
stand in ``signoff/pending``.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Use
   * - vdda, vssa
     - Supply of 1.62 to 1.98 V, substrate on vssa
   * - iin
     - Current input, the virtual ground at vref, for a source with no
       capacitance of its own
   * - vref, vcm
     - References of the integrator and the post-amplifier (0.80 V each)
   * - vcmp, vth_hi, vth_lo
     - Comparator references (0.40, 0.35 and 0.10 V)
   * - ibias
     - 1 uA into the bias diode
   * - open1, open3, close2
     - 1 opens S1, 1 opens S3, 1 closes S2
   * - open4
     - 1 opens S4 and S_C
   * - open5
     - 1 opens S5 and S6
   * - sel_hi, sel_lo
     - V_P select (vcmp when both are 0)
   * - out
     - Comparator output

Benches
~~~~~~~

Both channel benches run the controller's Verilator model at 50 MHz inside
ngspice (see Controller), with 1 uA into ``ibias`` drawn from vdda and the
references of the Pins table.

The convert bench (``benches/convert.sp``) runs for 1.8 ms. Its input is
1 pA until the first code is latched, then 100 pA until a code below 8,192 is
latched, then 0. Each step of the input comes with the reset of the next cycle,
while S1 holds ``iin``. A conversion ends when ``sel_lo`` falls, and the bench
reads the code 10 ns later. The pulse width is measured with ``.meas`` from
the first to the second rising edge of ``out`` after arming (``sel_hi``
rising), and counter_error is the larger difference between a code and its
pulse width in clock periods. The conversion time is the time from the start
of the run to the latch of the 1 pA code, and the supply current is the mean
current of vdda over each cycle, the larger of the two. A run in which either
conversion is missing fails.

The range bench (``benches/range.sp``) runs one 2.08 ms transient for each
input. The input holds its value until the cycle ends with a flag, then steps
to 100 pA, and to 0 once that reading is latched. The flag is read 10 ns after
it is set. ``recovered`` is 1 only when every input ends in its own flag
(timeout at 0, -1 pA, -100 pA and -1 nA, over-range at 740 pA, 1 nA and 10 nA)
and the next cycle gives a valid reading within 20 % of 100 pA. A reading is
taken from the code with the design C_INT and a chain gain of 20, as
I = 0.05·C_INT·0.25 V/PW. The bench also prints the peak of ``iin`` in each
case, the flag at 30 nA, and a reading at 200 pA from a run of its own.

Figures
~~~~~~~

The figures below come from the whole ``signoff run signoff/oloprim.toml``
of the CI run on commit cef8ced, on the channel schematic.

.. list-table:: Convert bench
   :header-rows: 1

   * - Figure
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - Code at 1 pA
     - 27,143
     - 27,149
     - 27,143
     - 27,143
     - 27,138
   * - Code at 100 pA
     - 271
     - 270
     - 271
     - 271
     - 270
   * - Pulse width at 1 pA (us)
     - 542.85
     - 542.97
     - 542.84
     - 542.85
     - 542.76
   * - Pulse width at 100 pA (us)
     - 5.408
     - 5.407
     - 5.408
     - 5.408
     - 5.409
   * - Arming to first edge at 1 pA (us)
     - 107.49
     - 107.95
     - 107.26
     - 107.58
     - 106.80
   * - Code against pulse width, worse of the two (LSB), at most 1
     - 0.74
     - 0.64
     - 0.81
     - 0.60
     - 0.45
   * - Conversion time at 1 pA (us), at most 1,000
     - 665.6
     - 666.2
     - 665.4
     - 665.7
     - 664.8
   * - Supply current, vdda with ibias (uA), at most 60
     - 22.6
     - 21.7
     - 23.1
     - 22.0
     - 23.4

The conversion time is the 15.2 us from the start of the cycle to arming, the
time to the first edge and the pulse width. The time to the first edge
follows from the ramp at V_N. At 1 pA V_N falls 0.25 V in 542.8 us, so the
50 mV from vcmp to vth_hi take 108.6 us, against 107.5 us simulated at tt.
The code is the number of clock edges between the two synchronised edges, so
it differs from the pulse width in clock periods by less than one LSB however
exactly both are taken. The counter_error limit of 1 LSB therefore leaves no
room for a replay of the model inside a count (see Controller).

.. list-table:: Range bench, flag of each case (T timeout, O over-range) and the reading of the next cycle (pA)
   :header-rows: 1

   * - Input
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - 0
     - T, 100.2
     - T, 100.6
     - T, 100.2
     - T, 100.2
     - T, 100.6
   * - -1 pA
     - T, 100.2
     - T, 100.6
     - T, 100.6
     - T, 100.2
     - T, 100.6
   * - -100 pA
     - T, 100.2
     - T, 100.6
     - T, 100.6
     - T, 100.2
     - T, 100.6
   * - -1 nA
     - T, 100.2
     - T, 100.6
     - T, 100.6
     - T, 100.2
     - T, 100.6
   * - 740 pA
     - O, 100.2
     - O, 100.6
     - O, 100.6
     - O, 100.2
     - O, 100.6
   * - 1 nA
     - O, 100.2
     - O, 100.6
     - O, 100.2
     - O, 100.2
     - O, 100.6
   * - 10 nA
     - O, 100.2
     - O, 100.6
     - O, 100.2
     - O, 100.2
     - O, 100.6
   * - 30 nA (not in ``recovered``)
     - T
     - T
     - T
     - T
     - T
   * - 200 pA, its own run (pA)
     - 201.2
     - 201.2
     - 201.2
     - 201.2
     - 201.2

``recovered`` (row range_recovery) is 1 at every corner. The readings after
the flags are codes of 270 and 271, one LSB apart.

.. list-table:: Peak of ``iin`` over each case (V)
   :header-rows: 1

   * - Input
     - tt 1.80 V
     - ss 1.62 V
     - ss 1.98 V
     - ff 1.62 V
     - ff 1.98 V
   * - 0
     - 0.87
     - 0.84
     - 0.86
     - 0.86
     - 0.87
   * - -1 pA
     - 0.93
     - 0.84
     - 0.91
     - 0.87
     - 0.94
   * - -100 pA
     - 2.21
     - 2.10
     - 2.34
     - 2.09
     - 2.33
   * - -1 nA
     - 13.2
     - 13.1
     - 13.4
     - 13.1
     - 13.3
   * - 740 pA
     - 1.22
     - 1.00
     - 1.33
     - 1.08
     - 1.45
   * - 10 nA
     - 1.21
     - 0.99
     - 1.32
     - 1.08
     - 1.42

An input of the wrong sign rails the integrator output low, about 290 us after
the release at -100 pA by the plan's estimate (oloprim architecture,
Sequence), and from then on nothing holds ``iin``. At -100 pA it
reaches 2.1 to 2.4 V by the end of the 2 ms watchdog, above the 1.98 V rating
of M1's gate and S1, and at -1 nA the schematic gives 13 V, because its
devices have no junction that breaks down. The clamp on ``iin`` and the row
iin_peak come with the integrator's floorplan, so these peaks stand as a known
miss until then. The positive inputs also take ``iin`` 0.2 to 0.6 V above
vref at some point of their cycles. The bench gives only the peak, not when
it occurs.

The 30 nA case is a known miss (design review, row F1). From about 25 nA at
tt (17 nA at ss 1.62 V) the integrator rails before S4 opens, so the
post-amplifier auto-zeroes on the railed level, V_N does not move in the
check and the cycle ends in the timeout flag, as at zero input.

The fault ``cint_doubled`` draws C_INT twice as long in the layout and the
schematic (patch ``tests/faults/cint_doubled.patch``), with the sizing record
unchanged. Both the dead time and the pulse width double, and the 1 pA
conversion still completes, with codes of 53,402 to 53,431. signoff's faults
check counts the fault as caught by conversion_time on the schematic, with
1,293 to 1,296 us against the 1,000 us limit at the five corners.

Each range case is one transient of 2.08 ms from the operating point. The
convert bench simulates 1.8 ms. On this machine both cost about 52 core-seconds
per simulated millisecond on the schematic (``signoff sim signoff/oloprim.toml
convert --schematic``: 454 core-s for 5 runs of 1.8 ms; ``range``: 4,557 core-s
for 5 runs of 16.7 ms). About 40 % of that time is a second thread of the
Verilator model. Most of the analog points lie in the 15.2 us from each cycle
start to arming, where every clock edge takes about four points.
