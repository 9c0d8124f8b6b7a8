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
A width or length under the minimum, an unknown device, layer or tap kind, or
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
