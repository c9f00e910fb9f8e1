Primitives
==========

Every primitive is drawn from a frozen parameter object. The same object is
handed to ``oloprim.spice``, which writes the subcircuit without looking at the
drawing. Parameters are checked when the object is made, and a bad value raises
a ``ValueError`` that names the parameter and the rule, before any file is
written.

The cells that ``make`` builds are listed in ``oloprim/cells.toml``. You can
write a parameter file of your own in the same form and build it with
``python3 -m oloprim build --params FILE``.

.. code-block:: toml

   [[cell]]
   name = "nfet_pair_w2_l1"
   kind = "pair"
   device = "nfet_01v8"
   w = 2.0
   l = 1.0

FET array
---------

A FET array is a set of rows of unit fingers, all of one W and L, of
``nfet_01v8`` or ``pfet_01v8``. A pattern string assigns each finger to a
device. Rows are separated by ``/``, each letter is one finger, and ``D`` is a
dummy. Every row must start and end with a dummy, and all devices must share
one centroid over the whole pattern, so ``DABBAD/DBAABD`` is a valid pair and
``DAABD`` is refused.

Within a row, neighbouring fingers share a diffusion wherever the shared side
is one net. The generator turns each finger so that this happens as often as it
can, and it breaks the diffusion (0.30 um gap) where it cannot. The dummies of
a pair therefore sit on their own diffusion, while the dummies of a mirror
share the source diffusion on the rail.

Each diffusion between gates carries a column of contacts, an li strap and a
met1 strap. The met1 straps drop onto one horizontal met2 strap for each net of
the row, and the met2 straps end on vertical met3 spines at the right of the
array, one spine for each drain and source net and one for the rail. Every gate
has a poly contact above the row, at a height of its own for each gate net, and
a met1 bus for each gate net runs to a vertical met2 spine at the left. A dummy
has its gate tied with li to its outer diffusion, and its diffusions go to the
rail strap, so gate, drain and source of every dummy sit on the rail. A body tap
runs below the first row and is joined to the rail spine.

.. list-table:: Parameters of every FET array
   :header-rows: 1

   * - Parameter
     - Meaning
     - Rule
   * - ``name``
     - Cell and subcircuit name
     - Lower-case letters, digits and ``_``
   * - ``device``
     - ``nfet_01v8`` or ``pfet_01v8``
     - Known devices only
   * - ``w``, ``l``
     - Finger width and length in um
     - At least 0.42 and 0.15 um, on the 5 nm grid
   * - ``pattern``
     - Rows of fingers, ``D`` for a dummy
     - Dummies at both ends of every row, equal row lengths, one centroid
   * - ``guard``
     - Guard ring around the array (default on)
     - 
   * - ``kit``
     - Process kit (default ``sky130A``)
     - ``sky130A`` only

Pair
~~~~

``fets.pair`` gives two devices A and B with a common source, in common
centroid over two rows by default (``DABBAD/DBAABD``, four fingers each). Its
dummies sit on the rail, ``vss`` for ``nfet_01v8`` and ``vdd`` for
``pfet_01v8``.

.. list-table:: Pins of a pair
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``da``, ``db``
     - met3
     - Drains of A and B
   * - ``ga``, ``gb``
     - met2
     - Gates of A and B
   * - ``s``
     - met3
     - Common source
   * - ``vss`` or ``vdd``
     - met1
     - Rail: body, dummies and guard ring

Mirror array
~~~~~~~~~~~~

``fets.mirror`` gives N devices with their sources on the rail, with ratios set
by unit counts (``units = [1, 1, 2]``). Each unit is ``fingers`` fingers (two by
default, so that a unit has its drain in the middle and its sources outside).
All gates are on ``g`` unless a device is named in ``separate``, which gives it
its own gate pin (``gc`` for device C). Without a pattern of your own, the
generator places half of the units of every device on each side of the centre
in one row. Where more than one device has an odd unit count, every count is
doubled first, so that all devices keep the centroid.

.. list-table:: Pins of a mirror array
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``da``, ``db``, ...
     - met3
     - Drains of devices A, B and on
   * - ``g`` (and ``gc`` and so on)
     - met2
     - Common gate, and the gates named in ``separate``
   * - ``vss`` or ``vdd``
     - met1
     - Rail: sources, body, dummies and guard ring

Guard rings
-----------

A guard ring is a closed tap ring 0.41 um wide with li, met1 and contacts on
all four sides. A ``ptap`` ring sits in the substrate with p+ implant. An
``ntap`` ring has n+ implant and sits in an n-well that encloses it by 0.18 um.
Every FET cell of the cell list has a ring 0.60 um outside its content, tied to
the rail, with the body tap strap run into it on met1. The pfet arrays sit in
one n-well that reaches out to the ring.

Datasheet
---------

The figures below are from the sign-off run ``signoff run
signoff/oloprim.toml`` (signoff 1.6c) of 2026-12-21, read from its
``spec/values.csv`` and ``report.json``. The benches are ``benches/pair.sp`` and
``benches/mirror.sp``, simulated on the netlists that Magic extracted from the
layouts, with gmin at 1e-15.

The pair bench drives each pair from a 20 uA tail and holds both drains at a
fixed voltage (1.2 V for the nfet pair, 0.3 V for the pfet pair). The offset is
the differential input at which both drain currents are equal, taken over 30
mismatch samples at tt.

.. list-table:: Pairs, 4 + 4 fingers, W = 2 um, L = 1 um
   :header-rows: 1

   * - Cell
     - Offset sigma (mV)
     - Pelgrom estimate (mV)
     - Area (um²)
   * - ``nfet_pair_w2_l1``
     - 2.29
     - 1.98
     - 198
   * - ``pfet_pair_w2_l1``
     - 2.31
     - 2.93
     - 202

The Pelgrom estimate uses the PDK's threshold mismatch parameters
(3.356 mV um for ``nfet_01v8``, 5.856 mV um for ``pfet_01v8``) with the W and
L scaling that the nfet model applies. Each finger has its own sample, so a
device of four 2 x 1 um fingers has a sigma of A / sqrt(8 um²), times the
scaling, and the pair's offset is the difference of two devices.
``python3 -m oloprim.handcalc`` compares every run with these estimates and
fails when the ratio leaves 0.7 to 1.4.

The mirror bench feeds 10 uA into the diode-connected device A and holds the
outputs B and C at half the supply. The error is the output current against
the unit-count ratio (1 for B, 2 for C).

.. list-table:: Mirror arrays 1:1:2, W = 2 um, L = 1 um, error of B and C in %
   :header-rows: 1

   * - Corner
     - nfet B
     - nfet C
     - pfet B
     - pfet C
   * - tt 1.80 V
     - +2.42
     - +2.42
     - -0.67
     - -0.67
   * - ss 1.62 V
     - +1.27
     - +1.27
     - -0.96
     - -0.96
   * - ss 1.98 V
     - +3.04
     - +3.04
     - -0.44
     - -0.44
   * - ff 1.62 V
     - +1.75
     - +1.75
     - -0.93
     - -0.93
   * - ff 1.98 V
     - +3.56
     - +3.56
     - -0.39
     - -0.39

The error comes from the drain voltage of the outputs, which differs from the
diode's, and it is the same for B and C because every unit is alike. The areas
of the mirror cells are 217 um² (nfet) and 221 um² (pfet).
