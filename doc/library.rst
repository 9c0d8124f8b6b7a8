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
with its SPICE suffix (``2.03e-3`` becomes ``2.03m``). The inverter macro in
inverter.sp.j2 is the project's inverter for any cell that needs one.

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
20 µm (pfet) and ngspice stops on it. A width or length outside these limits, an unknown device, layer or tap kind, or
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
   mirror_nfet_1_4 pass rings=1 transistors=7 rows=1 dummies=2 capacitors=0
   mirror_pfet_1_1_1_1 pass rings=1 transistors=6 rows=1 dummies=2 capacitors=0
   mirror_lvt_1_2 pass rings=1 transistors=8 rows=1 dummies=2 capacitors=0
   mirror_long_1_1 pass rings=1 transistors=4 rows=1 dummies=2 capacitors=0

The fault guard_ring_deleted of signoff/neuron.toml removes the ring around
the weight capacitor of weight_hold, and the check then fails the cell
because the capacitor is not inside a closed ring.

A ring whose net also carries a signal label, for example a ring shorted to
W, passes this check as long as it carries its supply label. LVS finds such
a short.
