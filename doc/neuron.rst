Neuron datasheet
================

The neuron is the clocked neuron of the charge-and-discharge neuron paper
on a single 1.8 V SKY130 supply. Four synapse current sources
charge one capacitor while the clock is high, a fixed feedback current
removes the charge while the clock is low, and the time that the feedback
needs is the output. The analog ground VMID at VDD/2 stands in for the
paper's mid-supply ground. The neuron is built cell by cell. This page
describes the cells that are signed off and gives the figures of the run that
signed them off.

weight_hold
-----------

weight_hold is the weight switch and weight capacitor of one synapse
(the charge-and-discharge neuron paper, section IV.B, weight control circuit). While SEL is high the switch
connects the weight line LINE to the 1 pF weight capacitor on W. While SEL
is low the switch is open, an nfet pulls its mid node MID to VMID, and the
capacitor-side nfet then sees a gate drive below its source whatever the
line does. The inverse select is made inside the cell by the project's own
inverter.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - LINE
     - analog
     - weight line, driven during a write
   * - W
     - analog
     - held weight, top plate of the weight capacitor
   * - SEL
     - digital input
     - high closes the switch
   * - VMID
     - analog input
     - analog ground, VDD/2
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - line_n, line_p
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 0.42/0.35
     - transmission gate from LINE to MID
   * - cap_n
     - nfet_01v8
     - 0.55/0.5
     - capacitor side, MID to W, gate SEL
   * - mid_n
     - nfet_01v8
     - 0.42/0.15
     - MID to VMID, gate SELB
   * - leak_p
     - pfet_01v8
     - 0.42/2.0
     - drain W, gate, source and bulk VDD, always off
   * - inverter_n, inverter_p
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 0.42/0.35
     - SEL to SELB
   * - weight
     - cap_mim_m3_1
     - 22.2/22.2
     - top plate W, bottom plate VSS, 1.0 pF

The n+ drain of cap_n on W leaks to the substrate, and on the extracted cell
that junction alone drops the weight by several millivolts over a
millisecond at 125 °C. leak_p puts a p+ junction to the VDD n-well on W,
which charges W by about the same current. Its 2 µm channel keeps its
subthreshold current out of the balance. cap_n is sized so that the two
junctions balance over the weight range from 0.1 to 0.8 V at ss_hot and
ff_hot. doc/design_review.rst gives the case that led to it.

Layout
~~~~~~

The nfets stand in one row inside a ptap ring on VSS and the pfets in one
row inside an ntap ring on VDD, both with a dummy at each end tied to the
ring's supply. Gates are wired up and drains and sources down to horizontal
met2 tracks that cross both rings. The weight capacitor sits below in its own
ptap ring, its bottom plate tied to the ring through met3 and via stacks, its
top plate brought out on met4 and down to the switch on met2. LINE, SEL and
VMID are labelled at the right-hand end of their tracks, W on the met2 riser
to the capacitor, and VDD and VSS on the rings. The cell takes 1012.5 µm².

Hold benches
~~~~~~~~~~~~

Each hold bench starts from the weight capacitor at VSS, writes one weight
from the line with SEL high, opens the switch at 10 µs, and holds for 1 ms
with the line at VDD and then for 1 ms with the line at VSS. The change of
W over each hold is read from 10 µs after the line has settled, and
droop_mv is the larger of the two in magnitude. The benches run 2.03 ms at a
maximum step of 200 ns and set gmin to 1e-15 S, because the default 1e-12 S
across each junction on W would read as about 1 mV of droop. VMID comes from
an ideal VDD/2 source behind 1 kΩ.

.. list-table:: Hold benches
   :header-rows: 1

   * - Bench
     - Written weight
     - Row
     - Limit
   * - hold
     - 0.5 V
     - hold_droop
     - at most 2 mV at ss_hot and ff_hot
   * - hold_low
     - 0.1 V
     - hold_droop_low
     - at most 2 mV at ss_hot and ff_hot
   * - hold_high
     - 0.8 V
     - hold_droop_high
     - at most 2 mV at ss_hot and ff_hot

Results
~~~~~~~

Droop of the extracted cell from ``taskset -c 0,1 signoff run
signoff/neuron.toml``, the run recorded below.

.. list-table:: Droop over 1 ms (mV)
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_hot
   * - hold_droop
     - 1.22
     - 0.93
   * - hold_droop_low
     - 0.19
     - 1.28
   * - hold_droop_high
     - 1.22
     - 0.95

With the mid-node pull-down removed (the fault pulldown_removed) the mid node
floats, and the same run reads 2.93 mV at ss_hot and 4.34 mV at ff_hot on
hold_droop, so the row catches the fault.

Special cases
~~~~~~~~~~~~~

A weight capacitor that has never been written does not rest at VSS, because
leak_p charges it. Write every weight before the synapse uses it.

Sign-off run time
-----------------

The benches added so far are short, and the whole sign-off is far from the
45 minute guard. The runs below were made on two cores of an 8-core build
machine on 2026-12-23, each pinned with ``taskset -c 0,1``, after ``make
clean``.

.. list-table:: Two-core run times
   :header-rows: 1

   * - Command
     - Wall time
     - CPU time
     - What it ran
   * - ``make -j2 all``
     - 3.3 s
     - 6.2 s
     - netlists, layouts and decks of weight_hold and the four mirrors
   * - ``signoff run signoff/neuron.toml``
     - 8.0 s
     - 13.0 s
     - DRC, LVS and extraction of weight_hold, the three hold benches at
       ss_hot and ff_hot, and the fault copies of pulldown_removed and
       guard_ring_deleted, ending in SIGNOFF OPEN with every failure on
       signoff/pending
   * - ``signoff run signoff/primitives.toml``
     - 7.8 s
     - 13.3 s
     - DRC, LVS and extraction of the four mirrors, their ratio benches at
       tt, ss_hot and ff_cold, and 30 mismatch samples of the 1:4 mirror at
       tt, ending in SIGNOFF PASS

The droop figures above come from the neuron run in this table.
