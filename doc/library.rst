Library
=======

aarcell builds SKY130 cells from two views written by Python. A Jinja2
template in aarcell/templates/ or a cell's own templates folder gives the
SPICE subcircuit, and a ``Layout`` object collects the cell's geometry and
writes it as a Magic Tcl script that Magic runs in batch to write the GDS.
Units are micrometres on the 5 nm grid.

Templates
---------

``aarcell.render(template, folders, **parameters)`` renders a template with
strict parameters, so a parameter that the template uses and the caller does
not give fails with the template's name. The filter ``spice`` writes a number
with its SPICE suffix (``2.03e-3`` becomes ``2.03m``). logic.sp.j2 holds a macro for
each logic gate, and inverter.sp.j2 passes its inverter on to the templates
that import it from there, such as weight_hold's.

Every transistor line that a template writes takes its sizes from the filter
``mosfet``, which writes w and l and the junction areas of the drain and
source, ``{{ size | mosfet }}`` for a size with model, w, l and optionally
nf. The areas follow the kit's xschem symbols, with a diffusion stripe
0.29 µm long beside each gate and the inner stripes shared between fingers.

.. list-table:: Junction areas of a device of total width W in nf fingers
   :header-rows: 1

   * - Parameter
     - Value (µm² or µm)
   * - ad
     - ⌊(nf + 1)/2⌋ × 0.29 W/nf
   * - as
     - ⌊(nf + 2)/2⌋ × 0.29 W/nf
   * - pd
     - 2 ⌊(nf + 1)/2⌋ (W/nf + 0.29)
   * - ps
     - 2 ⌊(nf + 2)/2⌋ (W/nf + 0.29)

With one finger ad = as = 0.29 W and pd = ps = 2 (W + 0.29). Without these
areas an internal node of a device stack has no junction to clamp it and a
held node sees no junction leakage, so a schematic run misses what the
extracted cell will do (findings D22 and D27 of the design review). The
extracted weight_hold carries the same areas on its devices, for example
0.1595 µm² and 1.68 µm on each side of its 0.55 µm capacitor-side nfet. A
missing or non-positive width, a finger count that is not a whole number of
at least one, and a capacitor given to the filter raise ``ParameterError``
or an undefined-parameter error. netgen drops the four parameters in LVS.
tests/test_junctions.py checks one and several fingers against hand values
and every transistor of every rendered cell against the formula.

Layout writer
-------------

.. list-table::
   :header-rows: 1

   * - Method
     - Draws
   * - ``mosfet(name, model, w, l, x, y)``
     - one device from Magic's generator with its own ring off, channel
       centred on x with its lower edge at y, gate contact on top; returns the
       device with the met1 boxes of its left, right and gate terminals
   * - ``capacitor(name, model, w, l, x, y)``
     - one cap_mim_m3_1 with its lower-left corner at x, y; returns its
       bottom and top plate boxes
   * - ``rect``, ``wire``
     - a box, or a wire along one axis, on a named layer
   * - ``via1``, ``via2``, ``via3``, ``stack``
     - one via with its landing pads, or a stack of them
   * - ``label(text, layer, box, port)``
     - a label on metal, made a port when a port index is given
   * - ``build(folder, gds)``
     - writes the script into its own run folder, runs Magic there and checks
       that the GDS holds the cell

Supported devices are nfet_01v8, nfet_01v8_lvt and pfet_01v8 (W at least
0.42 µm, L at least 0.15 µm) and cap_mim_m3_1 (each side from 2 to 30 µm).
An nfet_01v8 or pfet_01v8 narrower than 0.55 µm may be at most 18 µm long,
because the ss model of that bin has a negative Pclm from 19 µm (nfet) and
20 µm (pfet) and ngspice stops on it (finding D11). No device may be longer
than 20.2 µm, because every transistor bin of the kit's combined models ends
there and a longer device finds no model in the benches or in sign-off.

The lvt devices need no narrow rule, because their longest bin, 8 to
20.2 µm, keeps Pclm positive to its end. One operating-point deck per
device, process and temperature, holding nfet_01v8_lvt or pfet_01v8_lvt at
W of 0.42, 0.5, 0.54, 0.7 and 0.99 µm and every L from 8 to 20.2 µm in
0.1 µm steps, ran with the combined models at tt, ss, ff, sf and fs, at
−40 °C and 125 °C, without a model message. The same deck with one
nfet_01v8 at 0.42/19 µm in it stops at ss. The library draws only
nfet_01v8_lvt, but both lvt devices were swept. tests/test_operating_points.py
holds each of them at 0.42/20 µm to an operating point at ss, and at
0.42/21 µm to the missing model. The kit's corner library in
libs.tech/ngspice has bins past 20.2 µm, and with it both lvt devices at
0.42/21 and 0.42/30 µm ran at ss and ff, 125 °C.

A width or length outside these limits, an unknown device, layer or tap kind, or
a kit other than sky130 raises ``ParameterError`` naming the parameter before
anything is written. A Magic run that fails, a missing magic or PDK, and a
GDS that is missing, empty, unreadable or lacks the cell raise
``BuildError``.

guard_ring
----------

``GuardRing(kind, inner, supply, width)`` draws a closed ring around the box
``inner``. A ptap ring is p+ tap, an ntap ring n+ tap inside an n-well that
overlaps the ring by 0.2 µm. Each side carries tap, li and met1 over its full
width, with a line of tap contacts and a line of li-to-met1 contacts down its
middle, stopped 0.6 µm short of the corners. The ring is at least 0.5 µm wide
and encloses at least 1 µm on a side. ``label`` puts the supply name on the
met1 of the south side.

mirror
------

``Mirror(device, w, l, ratios, fingers, name)`` is a current mirror of one
device type. ``ratios`` gives the reference first and then each output in
units, and each unit is ``fingers`` repeated devices of ``w``/``l``, so the
1:4 mirror with two fingers has two reference and eight output devices. The
netlist repeats the devices and never uses ``m``. The reference is
diode-connected, and every source and bulk is on the rail, VSS for an nfet
mirror and VDD for a pfet mirror.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - reference current in (nfet) or out (pfet), drains and gates of the reference devices
   * - OUT1 to OUTn
     - output drains, one port for each output ratio
   * - VSS or VDD
     - sources, bulk and guard ring

All devices stand in one row at one pitch, with a dummy of the same size at
each end whose gate, source and drain are tied to the rail. The order of the
row is mirrored about its middle whenever at most one group has an odd number
of devices, so every group then shares the row's centroid. The 1:4 mirror with
one finger is laid out as O O R O O, with R for the reference and O for OUT1.
With more than one odd group the groups are only spread evenly and do not
share a centroid, so the 1:1:1:1 mirror with one finger is laid out as R A B C
(R for the reference, A to C for OUT1 to OUT3), and two fingers give the
common-centroid R A B C C B A R. Every source goes down on met1 to the ring,
every drain down to a met2 track of its group, and one met1 bar joins all
gates and drops to the IN track beside the first reference device. The tracks
cross the ring to the ports at the right-hand edge. A ptap ring on VSS
encloses an nfet mirror and an ntap ring on VDD a pfet mirror. A row holds at
most 64 devices.

The instances in primitives/cells.py are signed off by signoff/primitives.toml,
each through DRC, LVS and extraction.

.. list-table:: Mirror instances
   :header-rows: 1

   * - Cell
     - Device
     - W/L (µm)
     - Ratios
     - Fingers
     - Devices and dummies
     - Area (µm²)
   * - mirror_nfet_1_4
     - nfet_01v8
     - 1.0/20
     - 1:4
     - 1
     - 5 and 2
     - 819.0
   * - mirror_pfet_1_1_1_1
     - pfet_01v8
     - 2.0/1.0
     - 1:1:1:1
     - 1
     - 4 and 2
     - 144.3
   * - mirror_lvt_1_2
     - nfet_01v8_lvt
     - 1.0/1.0
     - 1:2
     - 2
     - 6 and 2
     - 128.1
   * - mirror_long_1_1
     - nfet_01v8
     - 0.42/18
     - 1:1
     - 1
     - 2 and 2
     - 385.0

Each instance has a ratio bench, which feeds 1 µA into IN (out of IN for the
pfet mirror), holds each output at the voltage of IN with an ideal follower
and prints the output current over the reference current, relative to the
drawn ratio, as ratio_error_pct. The bench is an operating point, so no time
step or period applies. Because every output sees the drain voltage of the
reference, the figure is the ratio that the layout draws, without channel
length modulation, and with mismatch it is the mismatch alone. The project's
rows mirror_ratio, mirror_pfet_ratio, mirror_lvt_ratio and mirror_long_ratio
hold each extracted instance within ±0.1 % at tt, ss_hot and ff_cold.

Mirror matching
~~~~~~~~~~~~~~~

The locked stretch row mirror_ratio_sigma holds the sigma of the 1:4 nfet
mirror's ratio error over 30 mismatch samples at tt to 0.5 %. At a fixed
current the Vt mismatch that sets it falls with gate area while the
sensitivity to it rises with the gate overdrive that a wider device loses, so
in strong inversion the sigma depends on the length and hardly on the width
or the number of fingers. Runs of ``signoff sim signoff/primitives.toml
mirror --schematic --samples 300`` at 1 µA gave these sigmas:

.. list-table:: Ratio error sigma of the 1:4 nfet mirror on the schematic, 300 samples
   :header-rows: 1

   * - W/L (µm)
     - Fingers
     - Sigma (%)
   * - 1.0/16
     - 1
     - 0.598
   * - 1.0/16
     - 2
     - 0.600
   * - 1.0/16
     - 4
     - 0.599
   * - 1.0/16
     - 8
     - 0.557
   * - 0.55/20
     - 1
     - 0.554
   * - 1.0/20
     - 1
     - 0.478
   * - 1.0/20
     - 2
     - 0.478

The instance uses 1.0/20 with one finger, 20 µm being the top of the length
bins of the kit's nfet_01v8 model. On the extracted cell, the two-core ``signoff run
signoff/primitives.toml`` of the neuron datasheet (section Sign-off run time),
with its 30 fixed seeds, reads a sigma of 0.433 %, which meets the stretch
row. The
300-sample figure of the schematic, 0.478 %, is the better estimate of the
true sigma and leaves 4 % of margin.

Logic gates
-----------

``Inverter``, ``Nand2``, ``Nor2``, ``TransmissionGate`` and ``Latch`` in
aarcell/logic.py are static CMOS gates of nfet_01v8 and pfet_01v8. Each takes
``n`` and ``p`` as (w, l) in µm, 0.42/0.35 and 0.42/0.5 unless given, and a
``name`` for its subcircuit. Every pfet is at least 0.35 µm long (finding D4
of the design review), so a shorter pfet raises ``ParameterError`` like any
size outside the device limits. Every nfet bulk is on VSS and every pfet bulk
on VDD. ``netlist()`` renders the gate's macro from
aarcell/templates/logic.sp.j2, ``transistors()`` lists its devices as
``Transistor`` records on the gate's own nets, and ``build(folder, gds)``
lays the gate out alone.

.. list-table:: Ports
   :header-rows: 1

   * - Gate
     - Ports
     - Function
   * - Inverter
     - A Y VDD VSS
     - Y is the complement of A
   * - Nand2
     - A B Y VDD VSS
     - Y is low while A and B are high
   * - Nor2
     - A B Y VDD VSS
     - Y is high while A and B are low
   * - TransmissionGate
     - A B EN ENB VDD VSS
     - joins A and B while EN is high and ENB is low
   * - Latch
     - D EN Q QB VDD VSS
     - Q follows D while EN is high and holds while EN is low, QB is the
       complement of Q

.. list-table:: Devices as drain, gate and source
   :header-rows: 1

   * - Gate
     - pfets
     - nfets
   * - Inverter
     - P Y A VDD
     - N Y A VSS
   * - Nand2
     - P1 Y A VDD, P2 Y B VDD
     - N1 Y A X, N2 X B VSS
   * - Nor2
     - P1 X A VDD, P2 Y B X
     - N1 Y A VSS, N2 Y B VSS
   * - TransmissionGate
     - P A ENB B
     - N A EN B
   * - Latch
     - PENABLE ENB EN VDD, PDATA P1 D VDD, PPASS QB ENB P1, PKEEP P3 Q VDD,
       PHOLD QB EN P3, POUT Q QB VDD
     - NENABLE ENB EN VSS, NPASS QB EN N2, NDATA N2 D VSS, NHOLD QB ENB N4,
       NKEEP N4 Q VSS, NOUT Q QB VSS

The latch is built from clocked inverters. An inverter makes ENB from EN.
While EN is high the input stage (PDATA, PPASS, NPASS, NDATA) drives QB with
the complement of D, and while EN is low the feedback stage (PKEEP, PHOLD,
NHOLD, NKEEP) drives QB with the complement of Q. POUT and NOUT make Q from
QB. The latch has 12 devices.

``LogicCell(name, ports, instances, devices)`` joins gates into one cell. An
instance is a name, a gate and a map from every gate port but VDD and VSS to
a net of the cell. ``devices`` adds single ``Transistor`` records on the
cell's nets, for example a MOS load capacitor with its gate on a node and its
drain, source and bulk on VSS. The netlist holds one subcircuit for each
distinct gate and then the cell's own, with an X line for each instance and a
device line for each extra device. Two different gates of one name, a gate
with the name of the cell, a map that misses or adds a port, a name used
twice, a port on no device, a bulk off its supply, and an nfet terminal on
VDD or a pfet terminal on VSS raise ``ParameterError``.

The nfets stand in one row inside a ptap ring on VSS, and the pfets in one row
above it inside an ntap ring on VDD. Each instance is a column, with its nfets
under its pfets and the shorter of the two blocks padded, and the extra
devices are columns of their own. The columns keep the devices of each
instance together, but not the instance order. A column moves, alone or with
up to three neighbours, while that lowers the largest number of nets that
cross one place of the cell and then their total length, a port counting as a
net that runs to the nearer edge.

Within a gate the devices take one of the orders and orientations that share
the most diffusion. The orders of both rows, the mirroring of each and the
offset of the pfet block over the nfet block are chosen together, first for
the most diffusion shared with the neighbouring columns, then for gate pads of
one net over each other and sources or drains of one net in one column, and
against gate pads of different nets that cannot stand 0.4 µm apart. Two
neighbours share their source or drain region when the nets there are equal,
the devices have one model and one width, and their gate contact pads keep the
poly, npc, li and met1 spacings. A device of 0.15 µm never keeps these
spacings, because its poly pad is 0.33 µm wide and two such pads come 0.11 µm
apart against 0.21 µm. The default gates, with 0.35 µm nfets and 0.5 µm pfets,
share in both rows. The gates of neighbours that do not share stand 0.85 µm
apart, so that their diffusions, 0.29 µm beyond each gate, keep the spacing of
0.27 µm, and 1.65 µm apart when their models differ. A block may move up to
0.2 µm off its column's offset to share diffusion with the block before it.
Each row has a dummy at each end with gate, source and drain on the supply, as
wide as the end device and as long as it up to 1 µm, which shares with the end
device where the supply faces it. The dummy's gate pad joins its outer source
or drain on met1.

The nfets have their gate contacts above the channel and the pfets below it
(the generator's ``topc`` and ``botc``), so all gates face the channel between
the rows. Sources and drains of the nfets use the channel below them and those
of the pfets the channel above them. The ring sides that face each other carry
tap, li and tap contacts but no met1, so that met1 stubs cross them, and the
two rings stand 0.4 µm apart, the ntap ring's n-well 0.2 µm beyond its tap
and 0.2 µm from the ptap ring against a minimum of 0.13 µm. The outer sides
carry met1 as in ``GuardRing``.

Every terminal off the supply reaches a met2 track of its net on a met1 stub,
and terminals on the supply go straight to the outer side of their ring. A net
in more than one channel has one met3 jumper, 0.8 µm at least from any other.
Where the net has a source or drain in the jumper's column, the jumper lands
on it with via1 and via2, so an output whose nfet and pfet drains stand in one
column needs no track in the outer channels. Tracks are shared by the left
edge rule. The nets of a channel, sorted by their left ends, fill the track
nearest the row first, and two nets take one track when their spans, each
stub 0.16 µm and each jumper 0.25 µm beyond its column, clear each other by
the met2 spacing of 0.14 µm. In the middle channel stubs come from both rows,
and where a stub from below and one from above of different nets stand closer
than 0.4 µm the lower stub's net takes the lower track. Gate stubs first move
inside their pads to stand clear. If these orders close a cycle, the shortest
net on it is split in a dogleg, with one track for its stubs from below and one
for those from above, joined by its jumper. A gate on the supply other than a
dummy's has a track in the middle channel and a jumper to the outer side of
its ring. Ports other than VDD and VSS run on one of their tracks to the
nearer left or right edge of the cell and are labelled there on met2, VSS on
the bottom side of the ptap ring and VDD on the top side of the ntap ring.
Internal nets carry no label.

The placement lives in aarcell/rows.py. ``Stack`` orders the columns and
places both rows with their shared diffusion and dummies, ``Router`` places
the stubs, jumpers and tracks, and ``Floorplan`` sets the heights of rows,
channels and rings from the number of tracks and draws the cell.

.. list-table:: Logic instances at the default sizes
   :header-rows: 1

   * - Cell
     - Gate
     - Devices and dummies
     - Area (µm²)
   * - logic_inverter
     - Inverter
     - 2 and 4
     - 32.6
   * - logic_nand2
     - Nand2
     - 4 and 4
     - 36.0
   * - logic_nor2
     - Nor2
     - 4 and 4
     - 37.3
   * - logic_tgate
     - TransmissionGate
     - 2 and 4
     - 42.8
   * - logic_latch
     - Latch
     - 12 and 4
     - 79.3

Like the mirrors, these instances in primitives/cells.py are signed off by
signoff/primitives.toml through DRC, LVS and extraction.

Leakage
~~~~~~~

Finding D4 of the design review allows about 0.2 nA for each gate at ff_hot,
where a gate with 0.15 µm pfets leaks some 75 nA. Each leakage bench of
primitives/benches holds one copy of its gate for every input state, each on
a supply source of its own, with the inputs on ideal sources at VDD or VSS
and the outputs open. A latch that holds is benched with Q held high and
with Q held low, set by ``.nodeset``, and a transmission gate that is closed
only with its ends at one level, since a closed switch between different
levels conducts. A state's figure is the largest current of its sources, so
the current through an open transmission gate counts as well as the supply
current, and leakage_na is the largest over the states. The benches are
operating points, so no time step or period applies. Rows leakage_inverter,
leakage_nand2, leakage_nor2, leakage_tgate and leakage_latch of
signoff/primitives.toml hold each extracted gate to at most 0.2 nA at
ff_hot, a corner that the project adds to the locked ones there.

.. list-table:: Leakage at ff_hot, extracted gates
   :header-rows: 1

   * - Gate
     - States
     - leakage_na
   * - logic_inverter
     - 2
     - 0.060
   * - logic_nand2
     - 4
     - 0.063
   * - logic_nor2
     - 4
     - 0.112
   * - logic_tgate
     - 6
     - 0.062
   * - logic_latch
     - 6
     - 0.186

The figures come from the ``signoff run signoff/primitives.toml`` recorded in
doc/neuron.rst. An operating point of a hand-written nfet and pfet of the
inverter's sizes, with the models and corner that signoff uses, drew
0.053 nA with the input low, the state that sets the inverter's figure. The
extracted cell adds its drain junctions. The default sizes come from a
schematic study at ff_hot with the kit's ngspice corner library. With
0.15 µm nfets and 0.35 µm pfets the inverter leaked 0.13 nA with its input
low and the latch 0.44 nA. With 0.35 µm nfets and pfets the latch still
leaked 0.22 nA, and with 0.5 µm pfets 0.15 nA. The latch has the least
margin.

Guard-ring and dummy check
--------------------------

signoff does not judge guard rings or dummies, so the library has its own
check. ``python3 -m aarcell.ring_check FILE.gds ...`` reads each GDS with the
klayout module, flattens its single top cell and judges it as follows.

- Transistors are the regions of poly over diffusion, pfets inside nwell and
  nfets outside it. MIM capacitors are the capm shapes.
- A ring is a merged tap polygon with a hole, ntap inside nwell and ptap
  outside it. A gap in the tap of any width, or a corner that touches only
  at a point, leaves no hole, so that tap is no ring.
- Every transistor and capacitor lies wholly inside the hole of a ring, and
  the innermost ring around it is of the right kind, ptap for an nfet or a
  capacitor and ntap for a pfet.
- A ptap ring's net carries a ground label (VSS unless ``--ground`` names
  others) and an ntap ring's net a supply label (VDD unless ``--supply``
  names others), and not the label of the other supply. The net is traced
  through tap, contacts, li, the metals and their vias, so a ring joined by
  metal to a labelled ring is tied.
- Transistors inside one ring whose gates overlap in y form a row. The
  leftmost and rightmost transistor of each row is a dummy, with its gate
  and both diffusion sides on the net of its ring.

It prints one line for each cell and exits with 1 when any cell fails or any
file is missing, empty, unreadable or holds other than one top cell, and with
2 on a usage error.

.. list-table:: Output
   :header-rows: 1

   * - Case
     - Line
   * - cell passes
     - ``CELL pass rings=R transistors=T rows=W dummies=D capacitors=C``
   * - cell fails
     - the same counts after ``CELL FAIL``, then the first three reasons with
       positions in µm and the number of reasons left out
   * - file cannot be judged
     - ``FILE FAIL:`` and the reason

``make rings`` runs it on every built layout, and ``make test`` runs it
before the tests, so CI judges every cell. On the current tree it prints:

.. code-block:: text

   weight_hold pass rings=3 transistors=11 rows=2 dummies=4 capacitors=1
   reset_pulse pass rings=2 transistors=24 rows=2 dummies=4 capacitors=0
   synapse_control pass rings=2 transistors=94 rows=2 dummies=4 capacitors=0
   mirror_nfet_1_4 pass rings=1 transistors=7 rows=1 dummies=2 capacitors=0
   mirror_pfet_1_1_1_1 pass rings=1 transistors=6 rows=1 dummies=2 capacitors=0
   mirror_lvt_1_2 pass rings=1 transistors=8 rows=1 dummies=2 capacitors=0
   mirror_long_1_1 pass rings=1 transistors=4 rows=1 dummies=2 capacitors=0
   logic_inverter pass rings=2 transistors=6 rows=2 dummies=4 capacitors=0
   logic_nand2 pass rings=2 transistors=8 rows=2 dummies=4 capacitors=0
   logic_nor2 pass rings=2 transistors=8 rows=2 dummies=4 capacitors=0
   logic_tgate pass rings=2 transistors=6 rows=2 dummies=4 capacitors=0
   logic_latch pass rings=2 transistors=16 rows=2 dummies=4 capacitors=0

The fault guard_ring_deleted of signoff/neuron.toml removes the ring around
the weight capacitor of weight_hold, and the check then fails the cell
because the capacitor is not inside a closed ring.

A ring whose net also carries a signal label, for example a ring shorted to
W, passes this check as long as it carries its supply label. LVS finds such
a short.
