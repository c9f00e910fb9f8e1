Primitives
==========

Every primitive is drawn from a frozen parameter object. The same object is
handed to ``oloprim.spice``, which writes the subcircuit without looking at the
drawing. Parameters are checked when the object is made, and a bad value raises
a ``ValueError`` that names the parameter and the rule, before any file is
written. A value of the wrong type (a list where a number goes, a string, true
or false for a number, nan or inf) is refused in the same way.

Every number also has a largest value, given in the column Largest of each
table. The widths and lengths of the FETs end where the model bins end, and
the counts keep one cell's build within a few seconds. The integrator, the
post-amplifier and the comparator hand each of their sizes to the primitive it
sets, so the same bounds apply to them, and the error names the block's
parameters together with the primitive's.

A cell name and every net name that you give must start with a lower-case
letter and hold only a-z, 0-9 and ``_``, with nothing after the last of them
(a name that ends in a newline is refused). A cell name must not start with
``sky130_``, the prefix of the kit's devices and cells, because the cell's
subcircuit would take the place of the kit's own. A switch or a block must not
be named ``sky130`` either, because its parts are named after it
(``sky130_core``, ``sky130_pair``). A net that you name must differ from every
pin and inner net of its cell, except where the cell joins them on purpose,
which the sections below state.

The cells that ``make`` builds are listed in ``oloprim/cells.toml``. You can
write a parameter file of your own in the same form and build it from any
folder with ``oloprim build --params FILE`` (``make`` installs the command). A
file that a parameter names, such as the integrator's ``sizing`` record, is
read relative to the parameter file's folder.

.. code-block:: toml

   [[cell]]
   name = "nfet_pair_w2_l1"
   kind = "pair"
   device = "nfet_01v8"
   w = 2.0
   l = 1.0

A build writes every file into a hidden folder of the build folder and reads it
back (the GDS must hold the cell as its top cell, the netlist its subcircuit)
before any installed file is replaced. If a check fails or the build is
stopped, the installed files stay as they were. A build that is killed while
it moves its files in leaves the file ``.incomplete`` in the build folder, and
the next build redoes the cells named there, whichever cells you ask for.
Every GDS is written without timestamps, so a rebuild gives the same bytes.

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
can, and it breaks the diffusion (0.27 um gap, difftap.3) where it cannot. The dummies of
a pair therefore sit on their own diffusion, while the dummies of a mirror
share the source diffusion on the rail.

In a pair and in a mirror of two rows, the drains are balanced. The first row
carries its met2 straps in the order rail, first drain, sources, other drains
from the diffusion top down, and the next row has the drains in reverse order,
so each drain lies beside the rail strap in as many rows as the others. The
source spine stands nearer the array than the drain spines, so every drain
strap runs under the rail and source spines alike. A mirror of one row keeps
one order.

Each diffusion between gates is 0.28 um wide, the licon rules alone
(licon.11, licon.1 and licon.11), and carries a column of contacts, an li strap
and a met1 strap over the contacts. Gates shorter than 0.2 um get more
diffusion between them (0.33 um at L = 0.15 um), because their poly contact
pads are wider than the gate and must keep poly.2 to each other. The met1
straps drop onto one horizontal met2 strap for each net of the row, and the
met2 straps end on vertical met3 spines, one spine for each drain and source
net and one for the rail. In a cell of its own the spines stand over the
diffusion, the rail's at its right end. In a stack of arrays (switches and
inverters) they stand at the right of the arrays, where every array can reach
them. Every gate has a poly contact 0.30 um above the row, at a height of its
own for each gate net, and a met1 bus for each gate net runs to a vertical met2
spine at the left. A dummy has its gate tied with li to its outer diffusion,
and its diffusions go to the rail strap, so gate, drain and source of every
dummy sit on the rail. An array without a guard ring has a body tap below its
first row, joined to the rail spine. In a guarded cell of its own the ring is
the body tap, and the rail spine drops onto the ring's bottom side.

The table compares the footprint with Magic's device generator of the kit
(``sky130_fd_pr__nfet_01v8``, 4 fingers of 6.66/0.5 um, the input pair's
device). The area is that of the box around diffusion, poly and their
contacts, divided by the gates under it, so oloprim's two dummies count as
gates. The guarded figure is the whole cell, ring and implants included, and
the drain junction is read from Magic's extraction of both layouts. Magic's
device has no finger wiring, guard or shield, so its figures are bounds rather
than a target. You can make the table again with ``python3 -m
oloprim.measure.footprint``, which runs Magic in batch mode and exits non-zero
when a figure is past its bound.

.. list-table:: nfet_01v8, 4 fingers of 6.66/0.5 um (python3 -m oloprim.measure.footprint on commit a4feb22)
   :header-rows: 1

   * - Figure
     - Magic
     - oloprim
     - Bound
   * - Area a gate, diffusion, poly and contacts
     - 6.50 um²
     - 7.43 um² (``DAAAAD``)
     - 1.25 times Magic's
   * - Cell with guard ring
     - 40.83 um²
     - 78.27 um²
     - 2 times Magic's
   * - Drain junction
     - 3.86 um²
     - 3.73 um²
     - 1.2 times Magic's

.. list-table:: Parameters of every FET array
   :header-rows: 1

   * - Parameter
     - Meaning
     - Rule
     - Largest
   * - ``name``
     - Cell and subcircuit name
     - Lower-case letters, digits and ``_``, not starting with ``sky130_``
     - 
   * - ``device``
     - ``nfet_01v8`` or ``pfet_01v8``
     - Known devices only
     - 
   * - ``w``, ``l``
     - Finger width and length in um
     - At least 0.42 and 0.15 um, on the 5 nm grid
     - 100 um each, the largest W and L of the model bins
   * - ``pattern``
     - Rows of fingers, ``D`` for a dummy
     - Dummies at both ends of every row, equal row lengths, one centroid
     - 200 fingers, dummies included
   * - ``guard``
     - Guard ring around the array (default on)
     - 
     - 
   * - ``kit``
     - Process kit (default ``sky130A``)
     - ``sky130A`` only
     - 

Junctions
~~~~~~~~~

Every FET line of a written netlist carries the junctions of its finger
(``ad`` and ``as`` in um², ``pd`` and ``ps`` in um), so that a simulation of
the schematic sees the drain and source diffusion. The values come from the
same row plan and gate spacing that draw the array, never from the GDS. A
diffusion region is as wide as the drawn space between two gates, or between
the last gate and the island's end, and as tall as its row's fingers. Its
perimeter is the whole outline, the edges along the gates included, which is
what the kit's models take (permod = 1). A region between two gates is split
equally between its two fingers, as Magic's extraction splits it, so a finger
at the end of an island has its outer side whole and its inner side halved.

Magic keeps a device with drain and source on one net as a single terminal.
This applies to every dummy and to Q_D of a compensated switch. It writes one
region's share as that device's drain, the net's whole diffusion as the source
of the first such device, and zero for the others. Such nets are compared as a
whole, and every other finger is compared terminal by terminal. A value more
than 5 % from Magic's fails the test. Magic's extractions of the two cells in
the table are kept as test fixtures. When you change how the diffusion is
drawn, build and extract both cells again and replace the fixtures, whose first
line names the command and the commit.

.. list-table:: Written junctions against Magic's (signoff extract signoff/oloprim.toml CELL on commit a73e807)
   :header-rows: 1

   * - Cell
     - Values compared
     - Nets compared whole
     - Largest difference
   * - ``nfet_pair_w2_l1``
     - 34
     - vss
     - 0 %
   * - ``switch_compensated_w1``
     - 80
     - a, vref, vss, vdd
     - 0 %

Pair
~~~~

``fets.pair`` gives two devices A and B with a common source, in common
centroid over two rows by default (``DABBAD/DBAABD``, four fingers each). Its
dummies sit on the rail, ``vss`` for ``nfet_01v8`` and ``vdd`` for
``pfet_01v8``.

With ``body = "source"``, a pfet pair has its n-well, body tap, guard ring and
dummies on ``s``, and it has no ``vdd`` pin. The input devices then have no
body effect, and the n-well's capacitance to the substrate loads ``s``. The
dummies sit on ``s`` and not on ``vdd``, because ``s`` lies a Vsg below
``vdd`` and p+ diffusions on ``vdd`` would be forward-biased into the n-well.
With gate, drain and source on ``s`` they are off and never float. An
``nfet_01v8`` pair refuses ``body = "source"``, because its body is the
substrate.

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
     - Common source, with ``body = "source"`` also the body, dummies and guard ring
   * - ``vss`` or ``vdd``
     - met1
     - Rail: body, dummies and guard ring (absent with ``body = "source"``)

Mirror array
~~~~~~~~~~~~

``fets.mirror`` gives N devices with their sources on the rail, with ratios set
by unit counts (``units = [1, 1, 2]``). Each unit is ``fingers`` fingers (two by
default, so that a unit has its drain in the middle and its sources outside).
A device holds at most 64 units and a unit at most 16 fingers, and the whole
pattern must stay within the 200 fingers of a FET array.
All gates are on ``g`` unless a device is named in ``separate``, which gives it
its own gate pin (``gc`` for device C). Without a pattern of your own, the
generator places half of the units of every device on each side of the centre
in one row. Where more than one device has an odd unit count, every count is
doubled first, so that all devices keep the centroid.

With ``rows = 2``, half of every device's units go in each of two rows, and the
second row is the first one turned end for end. Every device's centroid is
then the centre point of the array, so linear gradients cancel along both
axes, and devices of equal unit count lie at equal distances from the centre.
Where any count is odd, every count is doubled first. For 1:1:2 the pattern is
``DCCAABBCCD/DCCBBAACCD``. A pattern of your own sets its own rows and cannot be
combined with ``rows = 2``.

The devices are lettered A, B, C, E and on. D is left out because it marks a
dummy, so a fourth device has the pins ``de`` and ``ge``.

.. list-table:: Pins of a mirror array
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``da``, ``db``, ``dc``, ``de``, ...
     - met3
     - Drains of devices A, B, C, E and on (no D)
   * - ``g`` (and ``gc`` and so on)
     - met2
     - Common gate, and the gates named in ``separate``
   * - ``vss`` or ``vdd``
     - met1
     - Rail: sources, body, dummies and guard ring

An entry of the cell list with only ``name`` and ``kind`` gets these
defaults.

.. list-table:: Defaults of a pair and a mirror
   :header-rows: 1

   * - Parameter
     - Pair
     - Mirror
   * - ``device``
     - ``nfet_01v8``
     - ``nfet_01v8``
   * - ``w``, ``l``
     - 2.0 and 1.0 um
     - 2.0 and 1.0 um
   * - ``pattern``
     - ``DABBAD/DBAABD``
     - Generated from ``units``, ``fingers`` and ``rows``
   * - ``units``
     - 
     - ``[1, 1, 2]``
   * - ``fingers``
     - 
     - 2
   * - ``rows``
     - 
     - 1
   * - ``separate``
     - 
     - None, every gate on ``g``
   * - ``body``
     - ``rail``
     - 
   * - ``guard``
     - On
     - On
   * - ``kit``
     - ``sky130A``
     - ``sky130A``

Guard rings
-----------

A guard ring is a closed tap ring 0.41 um wide with li, met1 and contacts on
all four sides. A ``ptap`` ring sits in the substrate with p+ implant. An
``ntap`` ring has n+ implant and sits in an n-well that encloses it by 0.18 um.
Every FET cell of the cell list has a ring tied to the rail. A FET cell of its
own has its ring 0.27 um (difftap.3) outside its content, with no body tap
inside. The arrays of a stack keep a ring 0.60 um outside their content, with
the body tap strap run into it on met1. The pfet arrays sit in
one n-well that reaches out to the ring.

Isolated p-well
~~~~~~~~~~~~~~~

An nfet array with ``isolated = true`` sits in a p-well of its own. Its p-tap
ring is the body tap and carries the rail (``vref`` for S1), so the ring is a
guard at the potential of the devices inside it. A deep n-well lies under the
ring and reaches 1.03 um under an n-well ring 1.43 um wide, which overhangs the
deep n-well by 0.4 um (nwell.5a). The n-well ring carries an n-tap ring of its
own, tied to the port ``well_net`` (the switch's own ``well`` pin). Keep other
n-wells 4.5 um from the deep n-well (nwell.7); the switch stack does this for
you.

Switch
------

``switch.Switch`` is an ``nfet_01v8`` switch Q_S from ``a`` to ``b`` with its
drivers, as in Fig. 4(c) of "A Wideband Ultra-Low-Current On-Chip Ammeter"
(Section IV.A). With the dummy, Q_S is two fingers of w/2 and the dummy Q_D is
one finger of w/2 whose drain and source both sit on ``a``, the switched node.
When Q_S turns off, half its channel charge goes to ``a``, and Q_D takes the
same charge back as it turns on, because its channel is half as large. An
inverter drives Q_S's gate from ``ctl``, and three more inverters give Q_D the
complement of that gate, so Q_D's gate rises after Q_S's gate falls. The
control pin closes the switch at 0, which is the state of every d_cosim output
at the operating point.

The core and its two driver arrays (nfet and pfet, dummies at both ends) are
stacked, each in its own guard ring, and every net runs on one met2 or met3
spine through the stack. A net that is a gate in one array and a drain in
another is joined by a met4 strap above the stack. With ``body =
"isolated"`` the core sits in an isolated p-well whose tap ring is tied to
``body_net``, and its n-well ring goes to a pin of its own (``well_net``), so
that the drivers' supply does not couple into the well through the 23 fF
between the well and its ring (``signoff extract`` of ``switch_compensated_w1``
at commit c95b265). Tie ``well`` to the analog supply at the edge
of the block. With ``body = "substrate"`` the core's body is ``vss``.

The core is drawn to keep ``a`` quiet:

* The met2 track of ``a`` is the top one, inside the height of the diffusion,
  so the met1 of ``a`` stays on its own diffusions. The rail's track runs
  between it and the track of ``b``, and the spine of ``a`` stands nearest the
  array. One strap of ``b`` passes under the track of ``a``.
* A met1 line on the rail runs across the row between the diffusion and the
  gate contacts, and the contacts are lifted above it. Q_D's gate takes the
  first contact level and Q_S's the second: the single Q_D contact sits closer
  to ``a``, and the bus of Q_S's two fingers runs over more of it, so ``a``
  sees ``gs`` and ``gd`` alike and the charge that the two gate edges couple
  onto it cancels.
* The drivers start 3 um above the core. Magic couples nets up to 8 um apart,
  and at 1.5 um the nfet driver's ``gd`` track added 17 aF to ``a`` (``signoff
  extract`` of the core as drawn before commit c95b265, with the drivers 1.5 um
  and 2 um above it).

.. list-table:: Parameters of a switch
   :header-rows: 1

   * - Parameter
     - Meaning
     - Rule
     - Largest
   * - ``w``, ``l``
     - Width and length of Q_S in um (1.0 and 0.15)
     - L at least 0.15 um. With the dummy, w at least 0.84 um and w/2 on the
       5 nm grid; without it, w at least 0.42 um
     - w 200 um with the dummy (two fingers of w/2) and 100 um without it, L 100 um
   * - ``dummy``
     - Half-size dummy Q_D on ``a`` (on)
     - 
     - 
   * - ``dummy_ratio``
     - Size of Q_D against Q_S (0.5)
     - 0.5 only
     - 
   * - ``body``
     - ``isolated`` or ``substrate`` (``isolated``)
     - 
     - 
   * - ``body_net``
     - Port of the isolated p-well's tap ring (``vref``)
     - Needed with ``isolated``, not a pin name of the switch nor one of its
       inner nets (``gs``, with the dummy ``gd``, ``n2`` and ``n3``, with
       ``closes_at = 1`` also ``ctl_n``)
     - 
   * - ``well_net``
     - Port of the isolated p-well's n-well ring (``well``)
     - Needed with ``isolated``, not a pin name of the switch, not
       ``body_net``, not an inner net
     - 
   * - ``driver_wn``, ``driver_wp``, ``driver_l``
     - Finger sizes of the driver inverters (0.42, 0.84 and 0.15 um)
     - Model minimums
     - 100 um each
   * - ``closes_at``
     - Level of ``ctl`` that closes the switch (0). At 1 a further inverter
       stands between ``ctl`` and the gate of Q_S
     - 0 or 1
     - 

The values in parentheses are what an entry with only ``name`` and ``kind =
"switch"`` gets: the compensated switch of ``switch_compensated_w1``.

.. list-table:: Pins of a switch
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``a``
     - met3
     - Switched node, where Q_D sits (``iin`` for S1)
   * - ``b``
     - met3
     - Other side of Q_S (node X for S1)
   * - ``ctl``
     - met2
     - Control, 0 closes the switch (1 with ``closes_at = 1``)
   * - ``vdd``, ``vss``
     - met3
     - Driver supplies
   * - ``vref`` (``body_net``)
     - met3
     - Body and guard ring of an isolated switch
   * - ``well`` (``well_net``)
     - met3
     - N-well and deep n-well ring of an isolated switch

The nets ``gs`` and ``gd`` (the gates of Q_S and Q_D) carry text labels so that
a testbench can probe them as ``v(xdut.gs)`` and ``v(xdut.gd)``.

Reset switch
------------

``switch.ResetSwitch`` holds S1 and S2 of the integrator's reset network
(Fig. 4 of "A Wideband Ultra-Low-Current On-Chip Ammeter") in one isolated
p-well. S1 is the compensated switch from ``a`` (``iin``) to ``b`` (node X),
and S2 is an ``nfet_01v8`` of width ``w2`` from ``b`` to ``body_net``. The
well's tap ring is tied to ``body_net`` (vref) and its n-well ring to
``well_net``. S3, from node X to the integrator output, is a plain switch with
its body on the substrate in a cell of its own (``switch_plain_w4``), because
the output can fall well below vref and would then forward-bias an n+ diffusion
inside the vref well.

Every control is 0 in the reset state, which closes S1 and leaves S2 open.
``ctl`` at 1 opens S1 exactly as in ``switch.Switch``. ``close`` at 1 closes S2,
whose gate ``g2`` follows ``close`` through two inverters. The release opens
S1, then S3, then closes S2.

S2 takes a second row of the core, above S1's gate contacts, with a finger
width of its own. The row of S1 is drawn exactly as in ``switch_compensated_w1``,
so ``a`` keeps its own track, its shield and its balance between ``gs`` and
``gd``. Nothing of S2 lies between ``a`` and the gate buses of S1, and its
diffusions and its gate lie further from ``a`` than the bus of ``gs``. In S2's
row the rail's met2 track runs under the track of ``b``, between ``b`` and the
track of ``a``. Magic couples a met2 edge to the nearest edge facing it, and
with the track of ``b`` lowest, ``a`` coupled 296 aF to ``b`` against 124 aF
(``signoff extract`` of both drawings of ``switch_reset_w1``, before commit
ce933ed). The two inverters of S2 sit at the right end of the driver arrays.

``switch.arrays(params)`` returns the core and the two driver arrays of a reset
switch. A generator that places the reset switch inside a block of its own can
list every device with ``spice.fet_lines(array, prefix)`` on each of them, as
the subcircuit writer does with the prefixes ``XS``, ``XN`` and ``XP``.

.. list-table:: Parameters of a reset switch
   :header-rows: 1

   * - Parameter
     - Meaning
     - Rule
     - Largest
   * - ``w``, ``l``
     - Width and length of S1's Q_S in um (1.0 and 0.15)
     - w at least 0.84 um with w/2 on the 5 nm grid, L at least 0.15 um
     - w 200 um (two fingers of w/2), L 100 um
   * - ``w2``
     - Width of S2 in um, one finger of length ``l`` (1.0)
     - At least 0.42 um, on the 5 nm grid
     - 100 um
   * - ``body_net``
     - Port of the tap ring and S2's source (``vref``)
     - Not a pin name of the reset switch nor one of its inner nets
     - 
   * - ``well_net``
     - Port of the n-well ring (``well``)
     - Not a pin name, not ``body_net``, not an inner net
     - 
   * - ``driver_wn``, ``driver_wp``, ``driver_l``
     - Finger sizes of the driver inverters (0.42, 0.84 and 0.15 um)
     - Model minimums
     - 100 um each

The inner nets are ``gs``, ``gd``, ``g2``, ``n2``, ``n3`` and ``close_n``. The
values in parentheses are what an entry with only ``name`` and ``kind =
"reset_switch"`` gets, which is ``switch_reset_w1``.

.. list-table:: Pins of a reset switch, in subcircuit order
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``a``
     - met3
     - ``iin``, where Q_D sits
   * - ``b``
     - met3
     - Node X, shared by S1, S2 and S3
   * - ``ctl``
     - met2
     - 1 opens S1
   * - ``close``
     - met2
     - 1 closes S2
   * - ``vdd``, ``vss``
     - met3
     - Driver supplies
   * - ``vref`` (``body_net``)
     - met3
     - Tap ring of the well and S2's source
   * - ``well`` (``well_net``)
     - met3
     - N-well and deep n-well ring

The gates ``gs``, ``gd`` and ``g2`` carry text labels for testbenches.

MiM array
---------

``mim.MimArray`` is an array of ``cap_mim_m3_1`` units of one size. Each unit
is a capm top plate on a met3 bottom plate that overhangs it by 0.14 um
(capm.3). The capm is reached through via3 from a met4 square of at most 1 x 1 um in its
middle (0.3 um inside the capm edge on a smaller unit), because a met4 as large
as the capm added 7.6 fF from the top plate of ``mim_ratio_20_1`` to the shield
(20.80 fF in the ``signoff run`` of commit 33c1837 against 13.19 fF in that of
commit 302ee6c).
A pattern assigns the units to named capacitors (rows separated by ``/``,
one letter a unit, ``D`` for a dummy), and all capacitors must share one
centroid. Each capacitor names its top and bottom net. With ``dummies`` on, a
ring of dummy units surrounds the pattern. Every dummy has both plates on the
shield net. A met2 plate under the whole array is the shield, tied to the
``shield`` port and overhanging every met3 plate and track by ``overhang``
(1 um by default, which is also the least). Where the shield is the edge of the
cell, it reaches at least 1.4 um past every capm, so that a part placed against
the cell keeps Magic's capm.11 (1.34 um from a capm to other met3).

Every unit is wired alike. Its bottom plate has a met3 tab 0.5 um wide to a
met3 track 1.2 um from the plate, on one side of its column, and its top plate
has a met4 tab to a met4 track 0.6 um from the plate on the other side.
Columns alternate in direction, so a gap between columns holds either two met3
tracks (3.5 um) or the met4 tracks (1.2 um, the plate spacing), and rows are
1.2 um apart with nothing between them. The narrow gaps lie mirrored about the
middle of the array, which keeps the common centroid. With an odd number of
columns this cannot hold everywhere, so the middle column turns its met4 side
to the right, into a gap that also holds the next column's met3 track. That gap
and its mirror are 8 um wide. At 3.5 um the top track lay 1.15 um from the
other capacitor's bottom track, and the 7:2 ratio moved from +0.009 % to
-0.21 % (``signoff sim signoff/oloprim.toml mim_ratio`` on commit 54499a5). The met3 tracks run down to one met4 bus for each bottom
net below the array, and the met4 tracks run up to the top-plate bus above the
shield. No unit has a bridge to a neighbour, and no top-plate wire runs over or
beside a bottom-plate wire. Each column therefore holds the units of one
capacitor (and dummies), and a pattern with two capacitors in one column is
refused with a ``ValueError`` that names the column. Dummies are tied to the
shield by via3 and via2 in a stub on their met3 side.

``mim.ratio_array`` builds the pattern for a whole-unit ratio, and every such
ratio is drawn. Only one capacitor can hold an odd number of units, because
that capacitor takes the centre column. Where two or more counts are odd, every
count is doubled (1:1 is drawn as 2 + 2 units, 7:3 as 14 + 6). Each other
column has a point mirror of the same capacitor, and each column's units sit
in its middle rows, with dummies in the rows left over. Of the row counts that
give such a grid, the one with the shortest longer side is used, then the one
with the fewest dummies. The capacitors share their top plate, which takes the
sensitive node (the post-amplifier's summing node for C1 and C_F). Each
bottom plate named in ``names`` must differ from the others, from ``top`` and
from ``shield``. ``mim.single`` is one unit without dummies.

A single unit without dummies is drawn without tracks. Its bottom plate
reaches a met4 bus through a via3 beside the capm, 0.14 um from it (capm.5),
and its top plate reaches the bus above the shield through a met4 strip 0.3 um
wide, straight up from its contact. Both pads lie 0.5 um left of the shield.
The box of ``mim_single_45f`` is compared below with the generator cell that
Magic draws for the same unit and with the shield outline (the 4.5 um plate
with 1 um of shield on each side).

.. list-table:: Box of the 4.5 x 4.5 um single capacitor
   :header-rows: 1

   * - Layout
     - Box
   * - Magic's generator cell, no shield (issue 19, not rerun here)
     - 31.2 um²
   * - Shield outline, 6.5 x 6.5 um
     - 42.25 um²
   * - ``mim_single_45f``, 8.80 x 8.34 um
     - 73.39 um²
   * - ``mim_single_45f`` on commit 23887fa
     - 125.4 um²

The figure on commit ac5bf3e is ``mim_single_45f.area_um2`` of ``signoff run
signoff/oloprim.toml --only drc,lvs,pex``, and the one on commit 23887fa is the
bounding box of the cell that ``python3 -m oloprim build`` wrote there.
``tests/test_mim.py`` holds the box within twice the shield outline.

.. list-table:: Parameters of a MiM array
   :header-rows: 1

   * - Parameter
     - Meaning
     - Rule
     - Largest
   * - ``unit_w``, ``unit_l``
     - capm size of a unit in um
     - At least 1 um (capm.1), on the 5 nm grid
     - 100 um each (20 pF in one unit)
   * - ``pattern``
     - Rows of capacitor letters, ``D`` for a dummy
     - One centroid, equal row lengths, one capacitor in each column
     - 400 units, its own dummies included and the dummy ring not counted
   * - ``capacitors``
     - Letter, top net and bottom net of each capacitor
     - No two capacitors on the same two nets
     - 
   * - ``ratio``
     - Unit counts the pattern must give (``ratio_array``: the ratio itself)
     - Whole units only; every whole-unit ratio is drawn
     - 400 units for one capacitor, within the bound of the pattern
   * - ``shield``
     - Net of the met2 shield and the dummies (default ``vss``)
     - Not a plate of a capacitor
     - 
   * - ``dummies``
     - Ring of dummy units (``ratio_array``: on, ``single``: off)
     - 
     - 
   * - ``overhang``
     - Shield past every met3 plate in um
     - At least 1 um
     - 10 um

.. list-table:: Pins of a ratio array (``mim_ratio_20_1``)
   :header-rows: 1

   * - Pin
     - Layer
     - Place
     - Use
   * - ``top``
     - met4
     - Left end of the bus above the shield
     - Shared top plate of the capacitors
   * - ``names`` (``c1``, ``cf``)
     - met4
     - Left of the shield, one bus each below the array
     - Bottom plates of C1 (20 units) and C_F (1 unit)
   * - ``vss``
     - met2
     - Lower left corner of the shield
     - Shield and dummies

``mim_single_45f`` has the same pins, with ``bot`` for the bottom plate. Its
``top`` pin lies left of the shield at the height of the bus above it, and its
``bot`` pin left of the shield level with the foot of the unit, more than 1 um
apart, and no metal of another net lies over or under either pin
(a via3 dropped on one of them cannot reach the other plate).

The shield is checked by ``python3 -m oloprim check-layout build/gds/CELL.gds
[--shield NAME]``. It fails unless every capm shape lies over a met2 polygon
that carries the shield's label (``vss`` by default) and covers the met3 under
that capm grown by 1 um. ``make test`` runs it on every MiM cell, and the fault
``shield_deleted`` removes the shield from ``mim_ratio_20_1`` and expects the
check to fail.

Resistor string
---------------

``resistor.ResistorString`` is a string of straight ``res_xhigh_po`` segments
of one of the PDK's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um), each with the
body length ``length`` (the model's l). A segment is a poly strip with a head
2.16 um long at each end, holding a 0.19 x 2.0 um contact under li. The body is
marked by the poly resistor layer (66/13), and the whole string lies in one box
of urpm, p+ implant and npc. Segments stand 0.6 um apart and are linked head to
head, alternately at the top and the bottom, on li (``link = "li"``) or on met1.
Each tap has a met1 pad 0.5 um square at the middle of its link. With met1 links
the pad is taller than the link and leaves a notch beside the via met1 on each
head, so on a 0.35 um string the pad is narrowed to 0.38 um, which keeps the
notch at the 0.14 um of m1.2. A dummy segment at each end has both heads on the rail, and a p-tap guard ring
on the rail surrounds the string. The substrate terminal of every segment is
the rail.

.. list-table:: Parameters of a resistor string
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
     - Rule
     - Largest
   * - ``name``
     - Cell and subcircuit name
     - 
     - Lower-case letters, digits and ``_``, not starting with ``sky130_``
     - 
   * - ``width``
     - Segment width in um, which selects the model
     - 0.69
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - 
   * - ``length``
     - Body length of each segment in um (the model's l)
     - 63.4
     - At least 0.5 um (the model's smallest), on the 5 nm grid
     - 1000 um
   * - ``segments``
     - Segments in series from ``a`` to ``b``
     - 5
     - A whole number, at least 1
     - 100
   * - ``link``
     - Layer of the links between heads
     - ``li``
     - ``li`` or ``met1``
     - 
   * - ``dummies``
     - Dummy segment at each end
     - true
     - true or false
     - 
   * - ``rail``
     - Net of the guard ring, the dummies and the substrate terminal
     - ``vss``
     - Lower-case letters, digits and ``_``, not ``a``, ``b`` nor a tap
     - 
   * - ``kit``
     - Process kit
     - ``sky130A``
     - ``sky130A`` only
     - 

An entry with only ``name`` and ``kind = "resistor"`` gets the defaults, which
give the string of ``res_string_1meg``.

.. list-table:: Pins of a resistor string
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``a``, ``b``
     - met1
     - Ends of the string
   * - ``t1`` ... ``t(n-1)``
     - met1
     - Taps between the segments, from ``a``
   * - ``vss`` (``rail``)
     - met1
     - Guard ring, dummy segments and the substrate terminal

PNP array
---------

``pnp.PnpArray`` is a square array of ``pnp_05v5`` units (``W3p40L3p40`` or
``W0p68L0p68``) with the unit ``e1`` in the centre and the N units around it on
``en``, for a ratio of 1:8 in a 3 x 3 array, 1:24 in a 5 x 5 array and so on. A
ring of dummy units surrounds it. Each emitter sits in its own cell of an n-tap
mesh, which is the common base ``b`` in one n-well, and the collectors are the
substrate, tapped by a p-tap ring on the rail. Each emitter has a pnp mark
(82/44) of its own, so that the extraction finds one device per emitter. A
dummy has its emitter tied to the base, so it is off and never floats.

The outer units of ``en`` are joined by a met2 loop through their emitters. A
met2 rung runs along every row inside the loop from one side of the loop to the
other, and in the centre row it is broken around ``e1``. Every ``en`` emitter
has a via onto the loop or a rung, and the wiring is symmetric about ``e1``.
``en`` leaves the upper left corner of the loop on met2 to its pad above the
array, and ``e1`` leaves the centre on met3.

.. list-table:: Parameters of a PNP array
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
     - Rule
     - Largest
   * - ``name``
     - Cell and subcircuit name
     - 
     - Lower-case letters, digits and ``_``, not starting with ``sky130_``
     - 
   * - ``unit``
     - Emitter size of every unit
     - ``W3p40L3p40``
     - ``W3p40L3p40`` or ``W0p68L0p68``
     - 
   * - ``rows``, ``columns``
     - Size of the 1:N group, dummies not counted
     - 3, 3
     - Equal and odd, with rows x columns = 1 + N
     - 15 each, so N is at most 224
   * - ``ratio``
     - ``[1, N]``, ``e1`` against ``en``
     - ``[1, 8]``
     - First entry 1, N a whole number of at least 1
     - 
   * - ``dummies``
     - Ring of dummy units
     - true
     - true or false
     - 
   * - ``rail``
     - Net of the collector ring (substrate)
     - ``vss``
     - Lower-case letters, digits and ``_``, not ``b``, ``e1`` or ``en``
     - 
   * - ``kit``
     - Process kit
     - ``sky130A``
     - ``sky130A`` only
     - 

An entry with only ``name`` and ``kind = "pnp"`` gets the defaults, which give
the array of ``pnp_1_8``. The rule on ``rows``, ``columns`` and ``ratio`` allows
1:8 in 3 x 3, 1:24 in 5 x 5, 1:48 in 7 x 7 and so on. Any other combination,
such as 1:24 in 3 x 3, is refused with a ``ValueError`` that names ``rows,
columns`` and the rule.

Only ``pnp_1_8`` and ``pnp_1_24`` are in the cell list and signed off in CI.
Arrays of 3 x 3, 5 x 5 and 7 x 7 of both units, with and without dummies, passed
signoff's drc, lvs and pex once, outside CI, on commit aa80aef.

.. list-table:: Pins of a PNP array
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - ``e1``
     - met3
     - Emitter of the centre unit
   * - ``en``
     - met2
     - Emitters of the units around it
   * - ``b``
     - met1
     - Common base (n-well mesh), and the dummies' emitters
   * - ``vss`` (``rail``)
     - met1
     - Collector ring (substrate)

Datasheet
---------

Every figure below is from ``signoff run signoff/oloprim.toml`` (signoff 1.6c)
on commit 302ee6c on 2026-12-21, read from its ``spec/values.csv`` and
``report.json``. The areas are the figures ``CELL.area_um2`` of
``report.json``. Every bench in ``benches/`` runs on the netlists that Magic
extracted from the layouts, with gmin at 1e-15, and every bench that reads
wiring takes the same netlists.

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
     - 199
   * - ``pfet_pair_w2_l1``
     - 2.31
     - 2.93
     - 203
   * - ``pfet_pair_w2_l1_body_s``
     - 3.07
     - 2.93
     - 193

The Pelgrom estimate uses the PDK's threshold mismatch parameters
(3.356 mV um for ``nfet_01v8``, 5.856 mV um for ``pfet_01v8``) with the W and
L scaling that the nfet model applies. Each finger has its own sample, so a
device of four 2 x 1 um fingers has a sigma of A / sqrt(8 um²), times the
scaling, and the pair's offset is the difference of two devices.
``python3 -m oloprim.measure.handcalc`` compares every run with these estimates and
fails when the ratio leaves 0.7 to 1.4. The pair with its body on the source
has an offset 1.05 times the Pelgrom estimate, and the pair with its body on
``vdd`` 0.79 times, both within what 30 samples can tell apart.

The benches ``pair_wiring_n`` and ``pair_wiring_p`` read the wiring
capacitance of each drain from the extracted netlist with
``python3 -m oloprim.measure.wiring``. The total counts every other net, and the parts
count the rail, the source and the other drain alone. The parts to ``s`` and to
the other drain are not rows of the run. They are taken from the output of the
same benches, and ``python3 -m oloprim.measure.wiring`` gives the same figures again
from the run's netlists. The extraction does not change with the corner, so
each figure is the same at all five.

.. list-table:: Drain wiring of the pairs in fF
   :header-rows: 1

   * - Cell
     - ``da`` total
     - ``db`` total
     - ``da`` to rail
     - ``db`` to rail
     - ``da`` to ``s``
     - ``db`` to ``s``
     - ``da`` to ``db``
   * - ``nfet_pair_w2_l1``
     - 6.84
     - 7.06
     - 2.63
     - 3.21
     - 2.96
     - 2.61
     - 0.65
   * - ``pfet_pair_w2_l1``
     - 6.94
     - 7.16
     - 2.73
     - 2.92
     - 2.96
     - 2.61
     - 0.65

The total of ``db`` is 3.2 % above that of ``da`` in the nfet pair and 3.1 %
in the pfet pair. What remains comes from the drain spine of ``db``, which
stands outermost, next to the guard ring. It gives ``db`` 0.58 fF more to the
rail of the nfet pair, where the rail is the substrate too, while ``da`` has
0.35 fF more to ``s``. In the pfet pair ``db`` also has 0.39 fF of fringe to
the substrate outside the n-well (read from the run's netlist with
``python3 -m oloprim.measure.wiring``). ``python3 -m oloprim.measure.handcalc`` fails when
the totals differ by more than 5 %.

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
     - nfet two rows B
     - nfet two rows C
   * - tt 1.80 V
     - +2.42
     - +2.42
     - -0.67
     - -0.67
     - +2.42
     - +2.42
   * - ss 1.62 V
     - +1.27
     - +1.27
     - -0.96
     - -0.96
     - +1.27
     - +1.27
   * - ss 1.98 V
     - +3.04
     - +3.04
     - -0.44
     - -0.44
     - +3.04
     - +3.04
   * - ff 1.62 V
     - +1.75
     - +1.75
     - -0.93
     - -0.93
     - +1.75
     - +1.75
   * - ff 1.98 V
     - +3.56
     - +3.56
     - -0.39
     - -0.39
     - +3.56
     - +3.56

The error comes from the drain voltage of the outputs, which differs from the
diode's, and it is the same for B and C because every unit is alike. The areas
of the mirror cells are 219 um² (nfet) and 223 um² (pfet), and 213 um² for
``nfet_mirror_1_1_2_rows2``.

The simulation has no gradient across the die, so the mirror in two rows shows
the same error as the one in one row. What it changes is the placement. Every
device's centroid is the array centre in both, but in one row the fingers of A
lie 7.5 um from the centre on average and those of B 4.5 um, so a gradient
that is not linear reaches A and B differently. In two rows, A and B both lie
2.3 um from the centre and C 4.8 um (gate centres in the drawn layout).

The switch benches hold ``b`` at 0.8 V and put 45 fF on ``a``, as at the
integrator's input. ``ctl`` rises at 2 ns with 100 ps edges. The charge is
45 fF times the step on ``a`` after the switch has opened. A second, closed
instance carries 1 uA from ``a`` to ``b`` for the on-resistance.
``switch_compensated_w1`` has the dummy and its body in an isolated p-well at
vref, and ``switch_plain_w1`` has no dummy and its body on vss. Both have
W = 1 um and L = 0.15 um.

.. list-table:: Charge left on 45 fF at 0.8 V, in fC
   :header-rows: 1

   * - Corner
     - With dummy
     - Without dummy
     - Q_D gate after Q_S gate (ps)
   * - tt 1.80 V
     - -0.0091
     - -0.640
     - 439
   * - ss 1.62 V
     - -0.0082
     - -0.487
     - 697
   * - ss 1.98 V
     - -0.0026
     - -0.738
     - 469
   * - ff 1.62 V
     - -0.0076
     - -0.545
     - 431
   * - ff 1.98 V
     - +0.0142
     - -0.799
     - 314

The dummy cuts the charge by a factor of 56 to 284 over the five corners. The
bench ``switch_wiring`` reads the wiring and the junction of ``a`` from the
extracted netlist with ``python3 -m oloprim.measure.wiring``, so these figures are the
same at every corner.

.. list-table:: Wiring and junction of ``a`` in ``switch_compensated_w1``, extracted
   :header-rows: 1

   * - Figure
     - Value
   * - ``a`` to Q_S's gate ``gs``
     - 17.84 aF
   * - ``a`` to Q_D's gate ``gd``
     - 18.52 aF
   * - ``a`` to ``b``
     - 123 aF
   * - All wiring on ``a``
     - 1.48 fF
   * - Junction area of ``a``
     - 0.875 um²
   * - Junction perimeter of ``a``, gate edges included
     - 7 um

In the layout of commit 3cc9387, the wiring coupled ``a`` to ``gs`` by 53.1 aF
and to ``gd`` by 11.4 aF. Both gates swing by the supply in opposite
directions, so the wiring put (11.4 aF - 53.1 aF) x 1.8 V = -0.075 fC on ``a``
at tt, and that was most of the charge left then (-0.074 fC at tt, -0.059 to
-0.074 fC over the five corners). It also coupled ``a`` to ``b`` by 1211 aF,
so a step of 0.1 V on ``b`` put 0.12 fC on ``a``. The core now shields ``a``
from the gate contacts with a met1 line on the rail, and Q_D's gate takes the
first contact level (see Switch). The two gate couplings now differ by
0.68 aF, which puts +0.001 fC on ``a`` at tt, and the same step on ``b`` puts
0.012 fC on ``a``. Of the 1.48 fF of wiring on ``a``, 1.18 fF goes to
``vref``, which ``switch_wiring`` prints as well. What is left of the charge
is the uneven split of Q_S's channel charge between ``a`` and ``b``, and it
changes sign between the corners.

Without the dummy, the hand calculation gives -0.474 fC at tt: half the
channel charge, W Leff Cox (VDD - 0.8 V - Vth) / 2 = 0.061 fC with
Vth = 0.887 V at a body bias of 0.8 V, plus the overlap of the gate with ``a``
over the rest of the gate swing, W Cgso (0.8 V + Vth) = 0.413 fC. The
simulated figure is 1.35 times that, which leaves 0.17 fC for the extracted
wiring between ``a`` and the gate net and for the uneven split.
``python3 -m oloprim.measure.handcalc`` fails when the ratio leaves 0.7 to 1.4, so a
charge of the wrong sign or twice the size is caught. The row
``switch_gd_after_gs`` is binding in the project's configuration, and the
fault ``dummy_edge_swapped`` shows that it fails when the edges are swapped.

At ss 1.62 V with the node at 0.8 V, the on-resistance is 17.1 kOhm for
``switch_compensated_w1`` and 568 kOhm for ``switch_plain_w1``. The plain
switch's body sits 0.8 V below its source, which raises its threshold to
0.92 V there, above the 0.82 V from its gate to its source, so it conducts in
weak inversion only. The bench drives 1 uA, so 568 kOhm is the mean over a
drop of 0.57 V. Note this when you use the plain switch at 0.8 V at the low
supply: 568 kOhm with 45 fF is a time constant of 26 ns. The areas are
876 um² (compensated) and 284 um² (plain).

The leakage bench ``switch_leakage`` holds ``switch_compensated_w1`` open
(``ctl`` high) with ``b`` at vref, as S1 is while the channel integrates. One
instance holds ``a`` 5 mV above vref and the other 5 mV below, about two sigma
of the pair's offset. Each figure is the current into ``a``.

.. list-table:: Leakage into ``a`` of the open ``switch_compensated_w1``, in fA
   :header-rows: 1

   * - Corner
     - ``a`` 5 mV above vref
     - ``a`` 5 mV below vref
   * - tt 1.80 V
     - +0.539
     - -0.628
   * - ss 1.62 V
     - +0.538
     - -0.628
   * - ss 1.98 V
     - +0.539
     - -0.625
   * - ff 1.62 V
     - +0.539
     - -0.628
   * - ff 1.98 V
     - +0.539
     - -0.628

The leakage is the diode from the n+ of ``a`` to the p-well at vref. The hand
figure takes the PDK's junction parameters of ``nfet_01v8`` (jss
2.75e-3 A/m², jsws 6e-10 A/m, njs 1.2928 and xtis 2 at a tnom of 30 °C). The
model has perMod 1, so each drain and source perimeter loses its gate edge.
With the extracted junction of ``a``, ``python3 -m oloprim.measure.handcalc`` gives
0.519 fA and -0.603 fA at tt, and the simulated figures are 1.04 times that.
It fails when the ratio leaves 0.7 to 1.4.

The extraction gives ``a`` 0.875 um² and 7 um of junction, 2 um of it gate
edge, against 0.5 um² and 2 um of perimeter off the gate in the layout drawn
before commit 57c5777. That commit narrows the diffusion between gates of
L = 0.15 um from 0.50 to 0.33 um, so ``a`` now has 0.33 um² and 1.32 um off the
gate drawn, and the figures of this section have not been run again since.
Q_D has its drain and source both on ``a``, and Magic gives its source the
whole node again. With the drawn junction, the same formula gives 0.247 fA and
-0.287 fA. The simulated leakage and the junction capacitance of ``a`` are
therefore about twice what is drawn (1.75 times the area and 2.5 times the
perimeter off the gate).

The figures of ``switch_reset_w1`` and ``switch_plain_w4`` are from ``signoff
run signoff/oloprim.toml`` on commit ce933ed on 2026-12-21. The bench
``switch_reset`` puts 45 fF on ``a`` and runs the release of the integrator's
reset. In the reset state, ``switch_plain_w4`` (S3) holds node X at vref, which
stands for the OTA output. ``ctl`` rises at 2 ns, S3's control at 10 ns and
``close`` at 12 ns, each with 100 ps edges, and the charge is 45 fF times the
step on ``a`` at 40 ns. A second instance has ``b`` on vref itself, as in the
bench of ``switch_compensated_w1``.

.. list-table:: Charge left on 45 fF at 0.8 V after the release, in fC
   :header-rows: 1

   * - Corner
     - With S3
     - ``b`` on vref
     - ``switch_compensated_w1``, ``b`` on vref
     - Q_D gate after Q_S gate (ps)
     - Lowest X (V)
   * - tt 1.80 V
     - -0.0137
     - -0.0019
     - -0.0091
     - 529
     - 0.619
   * - ss 1.62 V
     - +0.0072
     - -0.0034
     - -0.0082
     - 840
     - 0.656
   * - ss 1.98 V
     - -0.0148
     - +0.0070
     - -0.0026
     - 566
     - 0.619
   * - ff 1.62 V
     - +0.0002
     - -0.0034
     - -0.0076
     - 519
     - 0.625
   * - ff 1.98 V
     - -0.0076
     - +0.0226
     - +0.0142
     - 378
     - 0.596

With S3 in place, the reset switch leaves at most 0.015 fC on ``a`` over the
five corners (0.33 mV on 45 fF), about as much as ``switch_compensated_w1``
leaves in its own bench. The charge depends on what holds ``b`` while S1 opens. With
``b`` on vref, the b side of Q_S's channel charge leaves at once, and through
S3 (0.36 to 12.6 kOhm) more of it stays on ``a``. Closing S2 adds nothing
that a bench can see. In the comparison of S3 widths below, the charge after S1
opens and after the whole release differ by less than 0.00001 fC.

With ``b`` on vref, the reset switch leaves up to 0.008 fC more than
``switch_compensated_w1``. Its row of S1 is the same, but its gate nets carry
more wiring. The met2 spine of ``g2`` runs beside that of ``gs`` (4.70 fF) and
the met3 spine of ``close_n`` beside that of ``gd`` (4.63 fF), so ``gs`` has
27.2 fF and ``gd`` 21.5 fF of wiring against 21.4 fF and 16.0 fF, and the
lead of Q_D's gate grows by 90 ps at tt. The row ``switch_reset_gd_after_gs`` is binding,
and the fault ``dummy_edge_swapped`` swaps the edges of both switches.

When S3 opens, its charge pulls node X down by up to 0.20 V until S2 closes.
Node X is an n+ diffusion in the vref well, so the dip forward-biases its
junction. The PDK's junction parameters give about 2 pA for the extracted
junction of ``b`` (1 um² and 7 um) at 0.20 V, which is about 0.001 fC over
the 0.5 us between S3 and S2 in the release. This is a hand estimate. The bench
holds X for 2 ns only.

.. list-table:: Wiring of ``a`` in ``switch_reset_w1``, extracted
   :header-rows: 1

   * - Figure
     - ``switch_reset_w1``
     - ``switch_compensated_w1``
   * - ``a`` to ``gs``
     - 17.48 aF
     - 17.84 aF
   * - ``a`` to ``gd``
     - 18.46 aF
     - 18.52 aF
   * - ``a`` to S2's gate ``g2``
     - None in the netlist
     - 
   * - ``a`` to ``b``
     - 124 aF
     - 123 aF
   * - ``a`` to vref
     - 1.73 fF
     - 1.18 fF
   * - All wiring on ``a``
     - 1.92 fF
     - 1.48 fF

The wiring on ``a`` grows by 0.43 fF and adds to the capacitance at ``iin``.
Its part to vref grows by 0.55 fF, because S2's row puts the met2 track of vref
2.2 um above the track of ``a``, while its parts to vss and to the well
shrink. The leakage into ``a`` with S1 open and S2 closed
is +0.540 fA and -0.624 fA at tt (+0.539 to +0.541 fA and -0.623 to -0.626 fA
over the corners), the same as that of ``switch_compensated_w1``, because
``a`` has the same junction and S2 holds ``b`` at vref. The reset switch is
32.23 x 42.31 um (1364 um²).

S3 is in the integrator's unity-gain loop with S1 during reset, with the OTA
output at about 0.8 V, where ``switch_plain_w1`` conducts in weak inversion
only at ss 1.62 V. The table compares plain switches of other widths. Its
figures are from ``signoff sim`` at commit ce933ed with a configuration of
its own that is not kept. The cells were built from that commit and extracted,
and the on-resistance is measured as in ``switch_plain``. The other columns
are from the release above with each width as S3.

.. list-table:: Plain switch as S3, at 0.8 V
   :header-rows: 1

   * - W (um)
     - On-resistance at ss 1.62 V, 1 uA
     - Same at 10 nA
     - Lowest X over the corners (V)
     - Charge on ``a`` over the corners (fC)
   * - 1
     - 568 kOhm
     - 83.8 kOhm
     - 0.717
     - -0.0495 to +0.0130
   * - 2
     - 40.1 kOhm
     - 27.0 kOhm
     - 0.666
     - -0.0271 to +0.0105
   * - 4
     - 12.6 kOhm
     - 11.3 kOhm
     - 0.596
     - -0.0147 to +0.0072
   * - 8
     - 4.07 kOhm
     - 3.94 kOhm
     - 0.526
     - -0.0095 to +0.0073
   * - 16
     - 1.95 kOhm
     - 1.92 kOhm
     - 0.458
     - -0.0064 to +0.0145

``switch_plain_w4`` is the recommended S3. At ss 1.62 V it has 12.6 kOhm,
below S1's 17.1 kOhm, so S1 and S3 together have 29.7 kOhm in the loop, and it
is nearly linear there (11.3 kOhm at 10 nA). A wider S3 lowers the resistance
further, but its charge pulls X further below vref. The same junction estimate
gives 0.007 to 0.009 fC at W = 8 um (0.27 V) and about 0.06 fC at W = 16 um
(0.34 V), which is as much as or more than the charge that S1 leaves. The cell is 13.08 x 24.51 um (321 um²).

.. list-table:: On-resistance of ``switch_plain_w4`` at 0.8 V, 1 uA
   :header-rows: 1

   * - Corner
     - On-resistance
   * - tt 1.80 V
     - 883 Ohm
   * - ss 1.62 V
     - 12.6 kOhm
   * - ss 1.98 V
     - 531 Ohm
   * - ff 1.62 V
     - 3.21 kOhm
   * - ff 1.98 V
     - 364 Ohm

The MiM benches hold the top plate at the supply with 1 V of AC at 1 MHz and
measure the current into each bottom plate and into the shield, all held at
ground. The ratio bench holds every ratio cell. A lone ``cap_mim_m3_1`` of the
unit size in the same deck gives the model's value, so the difference is what
the extraction adds between the plates. The five corners of the configuration
set the FET process and the supply only, so the MiM figures are the same at all
five. The MiM's own corners (about ±11.5 %) are in Crossings.

.. list-table:: MiM cells, extracted (make signoff on commit 0e3de6c)
   :header-rows: 1

   * - Figure
     - Value
     - By hand
   * - C1 of ``mim_ratio_20_1``
     - 1078.4 fF
     - 1065.6 fF
   * - C_F of ``mim_ratio_20_1``
     - 53.91 fF
     - 53.28 fF
   * - C1 / C_F
     - 20.0036 (+0.018 %)
     - 20
   * - Sigma of C1 / C_F, 30 samples at tt
     - 0.0173
     - 0.0194
   * - Added by the extraction, C1 and C_F
     - 1.65 % and 1.63 %
     - 
   * - Top plate to shield, ``mim_ratio_20_1``
     - 9.41 fF
     - 
   * - C1 / C2 of ``mim_ratio_1_1`` (2 + 2 units)
     - 1.0002 (+0.021 %)
     - 1
   * - Top plate to shield, ``mim_ratio_1_1``
     - 3.22 fF
     - 
   * - C1 / C2 of ``mim_ratio_7_2`` (7 + 2 units)
     - 3.49966 (-0.010 %)
     - 3.5
   * - Top plate to shield, ``mim_ratio_7_2``
     - 7.83 fF
     - 
   * - ``mim_single_45f`` (4.5 x 4.5 um)
     - 43.90 fF
     - 43.45 fF
   * - Added by the extraction, single
     - 1.52 %
     - 
   * - Wiring between the plates of ``mim_single_45f``
     - 0.659 fF
     - 
   * - Area of ``mim_ratio_20_1``, ``mim_ratio_1_1``, ``mim_ratio_7_2`` and ``mim_single_45f``
     - 3284, 1148, 2427 and 73.4 um²
     - 

The hand figures take the kit's area and perimeter terms of the ngspice card of
``sky130_fd_pr__cap_mim_m3_1`` (``mim.unit_capacitance_ff``): 53.28 fF for a
5 um unit and 43.45 fF for a 4.5 um unit. The benches simulate the kit's
combined model, whose lone 4.5 um unit gives 43.25 fF by an area term alone,
and the extracted figures above stay within 1.3 % of the hand figures. The
extraction adds about 1.6 % between the plates of every 5 um unit, C1's and
C_F's alike, because every unit has the same tabs and tracks beside it. The
ratios therefore stay within 0.03 % of the unit count, below the ratio's
mismatch sigma (0.1 % for 20:1). The ratio's hand sigma takes the model's
0.47 % over the square root of the unit area for each unit.
``python3 -m oloprim.measure.handcalc`` fails when a capacitance leaves 0.9 to 1.15 of
its hand figure, when a ratio is more than 5 % from the unit count, or when
the sigma leaves 0.7 to 1.4 of its hand figure.

The bench ``mim_single_wiring`` reads the wiring between the plates of
``mim_single_45f`` from the extracted netlist with
``python3 -m oloprim.measure.wiring``. ``python3 -m oloprim.measure.handcalc`` compares it at
every corner with the AC bench's capacitance less the lone unit, and fails
when the ratio leaves 0.95 to 1.05 (0.659 fF both ways in this run). This is
the one comparison of the wiring reader with a second simulation.

On commit 3cc9387 the 20:1 ratio was 20.114 (+0.57 %), with 10.30 fF from the
top plate to the shield. The unit tabs and tracks brought it to 20.0029 with
13.19 fF, and the tighter pitch of the arrays (commit 54499a5) to 20.0036 with
9.41 fF. The met4 of each unit is a square of at most 1 x 1 um (see MiM
array), which brought the figure down from 20.80 fF on commit 33c1837.

The top plate's capacitance to the shield adds to the summing node. About
0.25 fF of it comes from each unit's own edge, and most of the rest from the
met4 tracks and tabs over the shield (about 0.05 to 0.07 fF for each um of
track).
The top-plate bus lies beyond the shield, and the top plate of
``mim_ratio_20_1`` has 6.25 fF to the substrate (read from the run's netlist
with ``python3 -m oloprim.measure.wiring``). Note that for a ratio of 20, the two raise
the noise gain of a charge amplifier by only (13.19 fF + 6.25 fF) / 1076 fF,
about 1.8 %, because C1 lies in parallel with them (figures of the drawing
before commit 54499a5, not read again).

The resistor bench puts the supply across ``res_string_1meg`` (5 segments of
``res_xhigh_po_0p69`` with l = 63.4 um) and reads the current and the taps. The
PNP bench holds ``pnp_1_8`` and ``pnp_1_24`` (3 x 3 and 5 x 5 units of
``W3p40L3p40``, each in a ring of dummies) and feeds 1 uA into ``e1`` and 1 uA
into ``en`` of each, a current density ratio of 8 or 24, with base and
collector at ground. Both benches run at 27 °C.

.. list-table:: Resistor string and PNP arrays, extracted
   :header-rows: 1

   * - Figure
     - tt 1.80 V
     - Other corners
     - By hand
   * - Total resistance
     - 999.5 kOhm
     - 999.4 to 999.5 kOhm
     - 918.8 kOhm
   * - Taps t1, t2, t3, t4 against the voltage across
     - 0.8001, 0.6001, 0.4001, 0.2001
     - within 0.0001
     - 0.8, 0.6, 0.4, 0.2
   * - Vbe of the unit of ``pnp_1_8`` at 1 uA
     - 679.6 mV
     - 679.2 to 679.9 mV
     - 
   * - Delta Vbe, 1:8
     - 54.42 mV
     - 54.42 to 54.43 mV
     - 53.78 mV
   * - Vbe of the unit of ``pnp_1_24`` at 1 uA
     - 679.6 mV
     - 679.2 to 679.9 mV
     - 
   * - Delta Vbe, 1:24
     - 83.22 mV
     - 83.21 to 83.23 mV
     - 82.20 mV
   * - Area of ``res_string_1meg`` and ``pnp_1_8``
     - 864 um² and 840 um²
     - 
     - 
   * - Area of ``pnp_1_24``
     - 1522 um²
     - 
     - 

The hand figure of the string is the PDK's 2000 Ohm/sq over the drawn squares,
5 x 63.4 / 0.69. The model narrows each segment by 0.056 um and adds about
92 Ohm for each head, so the extracted string is 8.8 % higher. The five corners
set the FET process and the supply only, so the resistor and the PNP move by
less than 0.1 %. Their own corners are in Crossings. Delta Vbe is 1.2 % above
kT/q ln 8 and kT/q ln 24 at 27 °C. ``python3 -m oloprim.measure.handcalc`` fails when
the resistance leaves 0.7 to 1.4 of its hand figure, when a tap is more than
2 % from its segment count, or when Delta Vbe is more than 10 % from
kT/q ln N.
