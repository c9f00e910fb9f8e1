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
commit 4fb2bf1. The post-amplifier and the comparator are not built yet, so
their crossings are still open (``build:run:crossings`` in
``signoff/pending``).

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
