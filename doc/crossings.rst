Crossings
=========

The five corners of the signoff configuration move the FET process and the
supply together and leave the resistors and capacitors at their typical values.
``make crossings`` runs the primitive benches once more, outside CI, at the
crossings that the specification's ranges allow: ss and ff at 1.62 V and
1.98 V, each with the resistors and capacitors both low and both high, and tt
at 1.62 V and 1.98 V, all at 27 °C. The corners are in
``signoff/crossings.toml``, which shares the cells and benches of
``signoff/primitives.toml`` with the signoff configuration. The pair's offset
is a mismatch figure and is left out, because it has no meaning without
mismatch samples, and so are the wiring figures, which come from the extracted
netlist and do not move with any corner.

The figures below are from ``make crossings`` (signoff 1.6c) on 2026-12-21, on
commit 302ee6c, except those of the integrator, which come from its settle
bench alone (``signoff sim signoff/crossings.toml settle``) on the sources of
commit 4fb2bf1, and those of the post-amplifier and the comparator, which come
from their own benches (``signoff sim signoff/crossings.toml BENCH``), for
``postamp_loop`` and ``postamp`` on commit e38d1c1 and for ``comparator_trips``
and ``comparator_loop`` on commit 2e4cdeb. The channel is not built yet, so its crossings are still open
(``build:run:crossings`` in ``signoff/pending``).

Passives
--------

.. list-table:: Figures that move with the passives corner (same at every FET process and supply)
   :header-rows: 1

   * - Figure
     - Low
     - Typical
     - High
   * - C_F of ``mim_ratio_20_1`` (fF)
     - 46.25
     - 53.81
     - 62.11
   * - C1 of ``mim_ratio_20_1`` (fF)
     - 925.1
     - 1076.3
     - 1242.3
   * - C1 / C_F
     - 20.0034
     - 20.0029
     - 20.0025
   * - C1 / C2 of ``mim_ratio_1_1`` and ``mim_ratio_7_2``
     - 1.0002 and 3.5004
     - 1.0002 and 3.5003
     - 1.0001 and 3.5003
   * - ``mim_single_45f`` (fF)
     - 37.76
     - 44.08
     - 51.04
   * - ``res_string_1meg`` (kOhm)
     - 849.5 to 849.6
     - 999.4 to 999.5
     - 1149.3 to 1149.4
   * - Vbe of ``pnp_1_8`` and ``pnp_1_24`` at 1 uA (mV)
     - 674.8 to 675.5
     - 679.6
     - 683.0 to 683.7
   * - Delta Vbe of ``pnp_1_8`` (mV)
     - 54.40 to 54.41
     - 54.42
     - 54.43 to 54.45
   * - Delta Vbe of ``pnp_1_24`` (mV)
     - 83.17 to 83.20
     - 83.22
     - 83.24 to 83.26

The ratios of the MiM arrays move by less than 0.001 % from low to high. The
extracted wiring between the plates does not follow the MiM corner, but every
unit carries the same wiring, so the ratio holds. The top plate of
``mim_ratio_20_1`` keeps 13.19 fF to the shield at every crossing. The taps of
the string stay within 0.0001 of 4/5, 3/5, 2/5 and 1/5 at every crossing.
C_INT sized at the typical corner is 16 % larger at the high corner and 14 %
smaller at the low one, which the channel's conversion time must absorb.

Switches and mirrors
--------------------

.. list-table:: Figures that move with the FET process and the supply
   :header-rows: 1

   * - Corner
     - Charge with dummy (fC)
     - Charge without (fC)
     - Ron with dummy (kOhm)
     - Ron without (kOhm)
     - Q_D gate after Q_S (ps)
     - nfet mirror error (%)
     - pfet mirror error (%)
   * - ss 1.62 V
     - -0.0082
     - -0.487
     - 17.1
     - 568
     - 697
     - +1.27
     - -0.96
   * - ss 1.98 V
     - -0.0026
     - -0.738
     - 2.26
     - 2.67
     - 469
     - +3.04
     - -0.44
   * - ff 1.62 V
     - -0.0076
     - -0.545
     - 6.48
     - 21.7
     - 431
     - +1.75
     - -0.93
   * - ff 1.98 V
     - +0.0142
     - -0.799
     - 1.51
     - 1.64
     - 314
     - +3.56
     - -0.39
   * - tt 1.62 V
     - -0.0086
     - -0.514
     - 9.15
     - 78.2
     - 536
     - +1.50
     - -0.95
   * - tt 1.98 V
     - +0.0058
     - -0.768
     - 1.78
     - 2.08
     - 376
     - +3.30
     - -0.42

None of these figures moves with the passives corner. Q_D's gate rises after
Q_S's gate falls at every crossing, with at least 314 ps between them. The
charge that the compensated switch leaves on 45 fF stays within ±0.015 fC. It
is negative at 1.62 V, where Q_S leaves more charge on ``a`` than Q_D takes
back, and positive at 1.98 V at tt and ff. The two-row nfet mirror
(``nfet_mirror_1_1_2_rows2``) gives the same errors as the one-row one at every
crossing, because the bench has no gradient.

With the switch open and ``a`` held 5 mV above or below ``vref``, the current
into ``a`` is +0.538 to +0.540 fA and -0.624 to -0.628 fA at every crossing.
The junction leakage of the n+ on ``a`` sets it, and the bench runs at 27 °C
only.

The plain switch is weak at 1.62 V with its node at 0.8 V: its body sits 0.8 V
below the source, which raises the threshold to 0.89 V (tt) and 0.92 V (ss),
so its on-resistance is 78 kOhm at tt and 568 kOhm at ss. This is no row of the
specification, but note it when you use the plain switch for S3, S4 or the
V_P multiplexer at 0.8 V: 568 kOhm with 45 fF is 26 ns, and with C_F
(about 54 fF) 31 ns. Size those switches with the integrator and the
post-amplifier, or give them a wider device.

Integrator
----------

The settle bench steps vref by 1 mV with the reset closed and while
integrating, with 1.1 pF on the output. The reset state, in which the loop runs
through S1 and S3 near unity feedback, is the one that moves.

.. list-table:: Overshoot of the integrator output (%)
   :header-rows: 1

   * - Crossing
     - Passives low, reset
     - Passives high, reset
     - Integrating, both
   * - ss 1.62 V
     - 10.99
     - 2.14
     - 0
   * - ss 1.98 V
     - 7.72
     - 0
     - 0
   * - ff 1.62 V
     - 7.49
     - 0
     - 0.005 or less
   * - ff 1.98 V
     - 6.59
     - 0
     - 0

At tt the reset overshoot is 2.34 % at 1.62 V and 0.69 % at 1.98 V, and 0 while
integrating. The worst case, 10.99 % at ss 1.62 V with the passives low, where
C_C is smallest, is within the 20 % of integrator_overshoot.

Post-amplifier
--------------

The loop gain is least at the 0.35 V end of the output range at every
crossing, and the follower of auto-zero has least margin with the passives
low, where C_C and C_C,reset are smallest.

.. list-table:: Post-amplifier at the crossings
   :header-rows: 1

   * - Crossing
     - Least loop gain, passives low / high (dB)
     - Follower phase margin, low / high (deg)
     - Reset settling, low / high (us)
     - S4 step, low / high (mV)
   * - ss 1.62 V
     - 67.05 / 67.45
     - 70.0 / 80.9
     - 0.40 / 0.75
     - 18.9 / 14.1
   * - ss 1.98 V
     - 68.00 / 68.41
     - 76.8 / 85.0
     - 0.46 / 0.79
     - 22.4 / 16.0
   * - ff 1.62 V
     - 66.98 / 67.37
     - 74.5 / 83.6
     - 0.43 / 0.77
     - 21.4 / 15.9
   * - ff 1.98 V
     - 67.94 / 68.33
     - 76.7 / 84.9
     - 0.45 / 0.78
     - 26.7 / 19.1

At tt the least loop gain is 67.23 dB at 1.62 V and 68.19 dB at 1.98 V. The
amplifying loop keeps at least 83.7 degrees at 0.25 to 0.30 MHz, and the gain
stays within 0.034 % of C1/C_F of the extracted array (19.76 with the passives
low, 19.82 with them high). Every crossing holds the 60 dB of
postamp_loop_gain with about 7 dB to spare.

Comparator
----------

Without mismatch the comparator trips at every crossing, 0.14 to 0.24 mV
below V_P after auto-zero at the 1 pA ramp, 0.96 to 1.09 us after V_N
crosses V_P.

.. list-table:: Comparator at the crossings
   :header-rows: 1

   * - Crossing
     - Follower phase margin, passives low / high (deg)
     - Step on V_N when S5 and S6 open, low / high (mV)
     - C2 against the rest on V_N, low / high
   * - ss 1.62 V
     - 72.9 / 85.9
     - -0.45 / -0.36
     - 26.1 / 33.4
   * - ss 1.98 V
     - 72.9 / 86.1
     - -0.81 / -0.65
     - 26.8 / 34.4
   * - ff 1.62 V
     - 73.8 / 87.3
     - -0.43 / -0.35
     - 26.7 / 34.2
   * - ff 1.98 V
     - 74.9 / 87.6
     - -1.17 / -0.90
     - 27.1 / 34.8

At tt the follower has 80.8 and 81.7 degrees at 1.62 V and 1.98 V. The supply
current stays between 4.86 and 5.23 uA. The trips row itself is a mismatch
figure at ss 1.62 V and is not run here.
