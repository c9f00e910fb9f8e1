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
mismatch samples.

The figures below are from ``make crossings`` (signoff 1.6c) on 2026-12-21, on
the commit that adds this page. The channel blocks are not built yet, so their crossings are still
open (``build:run:crossings`` in ``signoff/pending``).

Passives
--------

.. list-table:: Figures that move with the passives corner (same at every FET process and supply)
   :header-rows: 1

   * - Figure
     - Low
     - Typical
     - High
   * - C_F of ``mim_ratio_20_1`` (fF)
     - 48.64
     - 56.20
     - 64.50
   * - C1 of ``mim_ratio_20_1`` (fF)
     - 979.2
     - 1130.4
     - 1296.5
   * - C1 / C_F
     - 20.132
     - 20.114
     - 20.099
   * - ``mim_single_45f`` (fF)
     - 39.17
     - 45.48
     - 52.45
   * - ``res_string_1meg`` (kOhm)
     - 849.5 to 849.6
     - 999.4 to 999.5
     - 1149.3 to 1149.4
   * - Vbe of ``pnp_1_8`` at 1 uA (mV)
     - 674.8 to 675.5
     - 679.6
     - 683.0 to 683.7
   * - Delta Vbe of ``pnp_1_8`` (mV)
     - 54.40 to 54.41
     - 54.42
     - 54.43 to 54.45

The ratio of the MiM array moves by 0.16 % from low to high, because the
extracted wiring between the plates does not follow the MiM corner. The taps of
the string stay within 0.0001 of 4/5, 3/5, 2/5 and 1/5 at every crossing.
C_INT sized at the typical corner is 15 % larger at the high corner, which the
channel's conversion time must absorb.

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
     - -0.067
     - -0.483
     - 17.1
     - 568
     - 746
     - +1.27
     - -0.96
   * - ss 1.98 V
     - -0.073
     - -0.731
     - 2.26
     - 2.67
     - 503
     - +3.04
     - -0.44
   * - ff 1.62 V
     - -0.067
     - -0.540
     - 6.48
     - 21.7
     - 462
     - +1.75
     - -0.93
   * - ff 1.98 V
     - -0.059
     - -0.792
     - 1.51
     - 1.64
     - 337
     - +3.56
     - -0.39
   * - tt 1.62 V
     - -0.067
     - -0.510
     - 9.15
     - 78.2
     - 574
     - +1.50
     - -0.95
   * - tt 1.98 V
     - -0.066
     - -0.761
     - 1.78
     - 2.08
     - 403
     - +3.30
     - -0.42

None of these figures moves with the passives corner. Q_D's gate rises after
Q_S's gate falls at every crossing, with at least 337 ps between them.

The plain switch is weak at 1.62 V with its node at 0.8 V: its body sits 0.8 V
below the source, which raises the threshold to 0.89 V (tt) and 0.92 V (ss),
so its on-resistance is 78 kOhm at tt and 568 kOhm at ss. This is no row of the
specification, but note it when you use the plain switch for S3, S4 or the
V_P multiplexer at 0.8 V: 568 kOhm with 45 fF is 26 ns, and with C_F
(about 56 fF) 32 ns. Size those switches with the integrator and the
post-amplifier, or give them a wider device.
