Neuron datasheet
================

The neuron is the clocked neuron of the charge-and-discharge neuron paper
on a single 1.8 V SKY130 supply. Four synapse current sources
charge one capacitor while the clock is high, a fixed feedback current
removes the charge while the clock is low, and the time that the feedback
needs is the output. The analog ground VMID at VDD/2 stands in for the
paper's mid-supply ground. This page describes the neuron and then each of
its cells, with the figures of the run that measured them.
weight_hold, reset_pulse and synapse_control are laid out and signed off on
their extracted netlists. The synapse, the weight line, the integrator, the
comparator, the bias and the feedback are designed in schematic, and the
neuron is assembled from them in schematic. Their rows hold on the schematic
until each is laid out.

neuron
------

neuron is the whole clocked neuron of the charge-and-discharge neuron paper
(sections II and III), assembled from its cells in schematic. Four synapses
share the weight line on IW and the integration node CAP. reset_pulse makes
the reset pulse after every rising clock edge, which closes the integrator's
reset gate from CAP to VREF, and gives the synapses CLKD, on which their
windows open. The comparator compares CAP with VMID. The feedback latches
the comparator's output as the sign at the falling clock edge, drives CAP
back toward VMID and flips OUT when the comparator answers. The bias cell
sinks IBIAS and gives its gate voltage on the IBIAS net to the comparator
and the feedback sink as NBIAS, and PBIAS to the feedback source. The output
of the sign latch is the net SIGN. The cell comes from
neuron/templates/neuron.sp.j2 and is listed in signoff/neuron.toml with no
layout, so each of its rows is judged on the schematic as the item
ROW/schematic until the top cell is laid out.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Kind
     - Function
   * - IN1 to IN4
     - digital input
     - time-encoded inputs, sampled at the rising clock edge through the
       replica delay, setup time 250 ns
   * - WSIGN1 to WSIGN4
     - digital input
     - weight sign of synapse k, high is negative
   * - WSEL1 to WSEL4
     - digital input
     - high closes the weight switch of synapse k
   * - IW
     - analog input
     - weight current during a write, 0 to 480 nA, sunk into the weight line
   * - IBIAS
     - analog input
     - 1 µA reference current, sunk into the bias diode
   * - CLK
     - digital input
     - clock, 20 µs period, 50 % duty
   * - OUT
     - digital output
     - time-encoded output
   * - VREF
     - analog input
     - reset level of CAP, the threshold of equation (5), tied to VMID in
       every bench
   * - VMID
     - analog input
     - analog ground, VDD/2, from a source of at most 1 kΩ (every figure
       here is measured with 1 kΩ)
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Reading Dout
~~~~~~~~~~~~

Each bench reads Dout in the run that signoff judges. The sign is the level
of SIGN in the middle of the low phase, and tout is the integral of OUT over
the low phase at the level of that sign, divided by the supply. Dout is the
sign times tout over the half period. An output that saturates has no edge
in the low phase, and the integral then gives exactly the half period
without a failed measure (finding D2).

tests/test_neuron.py checks the reading on stand-in cells whose SIGN, OUT
and CAP are ideal sources. On the real schematic, the deck of ``signoff sim
signoff/neuron.toml chain --corner tt`` was run again with a ``meas when``
on the edge of OUT added. The reading gave Dout of the first neuron as
0.499636 and −0.518222 in its two unsaturated periods, and the edges gave
0.499591 and −0.518220.

Benches
~~~~~~~

Every neuron bench starts from an operating point with every WSEL high and
IW at 480 nA, so each weight is written at full scale, and opens the weight
switches 1 µs before the first rising clock edge at 2 µs. In offset,
fullscale, supply and droop CAP starts at VMID, where a period leaves it, by
an initial condition that holds it there for the operating point only
(Operating point and start). The ideal VDD/2
source reaches VMID through 1 kΩ, IBIAS and IW are ideal sources drawn from
VDD, and VREF is tied to VMID. CLK and every input switch in 1 ns. A new
input sign is set in the middle of the low phase before its period, well
before the setup time. An input at Din = 0 rises at the rising clock edge,
so the latch holds the low level and the window closes as it opens. WSIGN is
low except where a bench sets it. The benches integrate with Gear's method,
because at their time step the trapezoidal rule let the sign latch flip
(Sign latch and the integration method).

.. list-table:: Neuron benches
   :header-rows: 1

   * - Bench
     - What it runs
     - Periods
     - Maximum step
     - Prints
   * - offset
     - every input at Din = 0
     - 1
     - 200 ns
     - dout
   * - fullscale
     - every input at Din = +1, then at Din = −1
     - 2
     - 200 ns
     - dout_fs, cap_swing
   * - supply
     - every input at Din = +1, the mean current of the VDD source over the
       period
     - 1
     - 200 ns
     - idd_ua
   * - residue
     - every input at Din = +1, 0, −1 and 0, then each synapse alone at
       Din = +1 and −1 with WSIGN low and high, the other inputs at Din = 0
     - 20
     - 50 ns
     - dout_after, synapse_dout
   * - chain
     - a first neuron at Din = +1, +0.41, −1 and −0.41 on every input, its
       OUT on IN1 of a second neuron on the inverted clock, whose other
       inputs are at Din = 0
     - 4 of each neuron
     - 30 ns
     - error
   * - droop
     - every input at Din = +1, 50 periods with the weight line tied to VDD
       and 50 with it at VSS, every weight read in the middle of a low phase
     - 101.75
     - 500 ns
     - droop_mv

dout_fs is the smaller of Dout at Din = +1 and −Dout at Din = −1, so an
inverted output reads negative (second review, case 5). cap_swing is the
larger distance of CAP from VMID as each falling clock edge of fullscale
starts, before the charge step of the feedback moves CAP. dout_after is the
Dout of the two periods at Din = 0 that lies farther from zero. synapse_dout
is the Dout of each synapse alone times the sign of its product, printed
twice, the least and the greatest of the sixteen. In chain the second
neuron's Dout in the period after a saturated period of the first is its
gain of one synapse for that polarity, and error is the larger distance of
the second's Dout from that gain times the first's Dout in the two
unsaturated periods. droop sets gmin to 1e-15 S, as the hold benches do.

.. list-table:: Rows of the neuron
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - offset
     - offset.dout
     - −0.02 to 0.02, each of 30 mismatch samples
     - all four
   * - dout_fullscale
     - fullscale.dout_fs
     - at least 0.90
     - all four
   * - supply_current
     - supply.idd_ua
     - at most 15 µA
     - all four
   * - droop
     - droop.droop_mv
     - at most 2 mV
     - ss_hot, ff_hot
   * - cap_swing
     - fullscale.cap_swing
     - at most 0.75 V
     - all four
   * - residue
     - residue.dout_after
     - −0.02 to 0.02
     - all four
   * - each_synapse
     - residue.synapse_dout
     - 0.25 to 0.42
     - all four
   * - chain
     - chain.error
     - at most 0.03
     - all four

The first four rows are the specification's. cap_swing, residue,
each_synapse and chain are the project's rows from the second review (cases
1, 3 and 5) and finding D20. cap_swing keeps the synapse sources in
saturation at full scale, and it is the row that a smaller integration
capacitance fails (finding D20).

Results
~~~~~~~

Schematic neuron, from the two-core ``.ci/run`` of the run-time section
below (commit 1d9b27c), with the weight line of twelve units and the
mended weight_hold. The offset gives the least and the greatest of the 30
samples of each corner.

.. list-table:: Schematic neuron
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - offset, least
     - −0.0048
     - −0.0059
     - −0.0040
     - −0.0056
   * - offset, greatest
     - +0.0035
     - +0.0042
     - +0.0029
     - +0.0036
   * - dout_fullscale
     - 0.99999
     - 1.00000
     - 1.00000
     - 0.99999
   * - cap_swing (V)
     - 0.646
     - 0.703
     - 0.582
     - 0.580
   * - supply_current (µA)
     - 11.84
     - 11.95
     - 11.04
     - 12.80
   * - droop (mV)
     - not run
     - 1.195
     - not run
     - 0.956
   * - residue, after Din = −1
     - −0.0062
     - −0.0056
     - −0.0057
     - −0.0050
   * - Dout at Din = 0 after Din = +1
     - +0.0032
     - +0.0030
     - +0.0035
     - +0.0039
   * - each_synapse, least
     - 0.298
     - 0.306
     - 0.288
     - 0.285
   * - each_synapse, greatest
     - 0.305
     - 0.310
     - 0.298
     - 0.298
   * - chain
     - 0.0022
     - 0.0052
     - 0.0012
     - 0.0012

Every row is met at every corner. The Dout after Din = −1 lies farther from
zero than the one after Din = +1 at every corner, so it is the residue row's
figure. CAP swings further at Din = −1 than at Din = +1 at every corner, and
cap_swing has the least margin at ss_hot, 47 mV. The same run holds
supply_current, dout_fullscale and cap_swing at the seven crossing points
that are corners of signoff/neuron.toml, where the supply reads 10.62 to
12.76 µA and cap_swing at most 0.716 V, at ff_cold_passives. The twelve
weight-line units take 80 nA more at full scale than the ten before, and the
supply reads 0.07 to 0.09 µA above the run of commit 2774079 at the four
corners.

One synapse alone reads 0.285 to 0.310 of full scale. The synapse_current
bench gives four times a synapse's current over the feedback current of
the same direction as 1.173 to 1.253 at the four corners, so one synapse
should read 0.293 to 0.313, less the small charge of the three inputs at
Din = 0. The gain of one synapse in the chain bench, 0.287 to 0.310, agrees
with both.

Since every schematic device carries its junction areas, the drain
junctions on W set the droop of the schematic neuron as they do on the
extracted weight_hold. Before, the schematic read 0.010 mV (ss_hot) and
0.034 mV (ff_hot). The study runs below compare it with the weight_hold
rows, each bench at ss_hot and ff_hot with ``signoff sim
signoff/neuron.toml BENCH --corner ss_hot,ff_hot``, the hold benches once
on the extracted cell and once with ``--schematic``, all with the mended
weight_hold (weight_hold, Hold at the skew corners).

.. list-table:: Droop with junctions (mV over 1 ms)
   :header-rows: 1

   * - Bench and netlist
     - Weight (V)
     - ss_hot
     - ff_hot
   * - droop, schematic neuron
     - 0.645 (ss_hot), 0.580 (ff_hot)
     - 1.195
     - 0.956
   * - hold, extracted weight_hold
     - 0.5
     - 1.231
     - 0.977
   * - hold_high, extracted weight_hold
     - 0.8
     - 1.231
     - 0.978
   * - hold, schematic weight_hold
     - 0.5
     - 1.301
     - 1.021

Both now fall by the same junction current, and the two remaining
differences are small. The extracted cell carries 48 fF of wiring from W to
VSS beside its 1 pF plate, so the same current moves W about 5 % less, which
is most of the gap between the schematic and extracted hold benches. The
neuron holds its weights at the full-scale level that IW of 480 nA writes,
between the 0.5 and 0.8 V of the hold benches, while the clock runs. The
extracted weight_hold has the same areas on W as the schematic, 0.1595 µm²
for the 0.55 µm capacitor-side nfet and 0.1218 µm² for the balancing pfet.
droop on the extracted neuron comes with the layout of the top cell.

Faults
~~~~~~

feedback_mirror_double draws every unit of the feedback source and sink at
twice its width. The kit's binned models give pfet_01v8 at L = 2 µm no more
current at W = 2 µm than at W = 1 µm (finding D21), so only the sink doubles,
Din = −1 still reads close to −1 and Din = +1 fails dout_fullscale.
integration_cap_short draws both plates of the integration capacitor at half
their length. The gates on CAP keep dout_fs above 0.90 at three corners, and
the fault is caught by cap_swing (finding D20). The sign-off run applies
each patch to a copy and runs its row on the schematic neuron. In the
two-core run below both were caught at all eleven corners of the
configuration, feedback_mirror_double with dout_fs of 0.557 to 0.641 and
integration_cap_short with cap_swing of 0.803 to 0.989 V. The figures below
are from ``signoff sim signoff/neuron.toml fullscale`` on a copy of the
project with each patch applied, run before the schematic junctions issue
and not repeated since.

.. list-table:: Faults on the schematic neuron
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - feedback_mirror_double, dout_fs
     - 0.596
     - 0.577
     - 0.625
     - 0.638
   * - feedback_mirror_double, Dout at Din = −1
     - −1.000
     - −1.000
     - −1.000
     - −0.986
   * - integration_cap_short, cap_swing (V)
     - 0.899
     - 0.810
     - 0.980
     - 0.969
   * - integration_cap_short, dout_fs
     - 0.932
     - 0.774
     - 1.000
     - 1.000

Crossing points
~~~~~~~~~~~~~~~

The locked corners pair slow devices with heat and fast devices with cold,
so they never reach the ends of the specification's ranges where process,
temperature, supply and passives pull the other way. The study
configuration signoff/crossings.toml adds those ends as corners, and
``make -j4 crossings`` runs the shortest bench of each cell, the three
hold benches of weight_hold and the neuron's offset, fullscale, supply,
residue, chain and droop benches at each of them,
one run a bench and point, without mismatch. It writes
build/crossings/table.rst with each row's figure at every point, which
``python3 -m neuron.crossings`` makes from the values that signoff leaves.
Rows that hold at fewer corners or over mismatch have a copy in the study
configuration, named ROW_crossing, which gates nothing. fs_cold_1v62,
ss_hot_passives, ff_cold_passives and the four skew points are corners of
signoff/neuron.toml itself, because rows are kept there.

.. list-table:: Crossing points
   :header-rows: 1

   * - Point
     - Process
     - VDD (V)
     - Temperature (°C)
     - Passives
   * - ss_cold_1v62
     - ss
     - 1.62
     - −40
     - low
   * - ss_cold_1v98
     - ss
     - 1.98
     - −40
     - low
   * - tt_cold_1v62
     - tt
     - 1.62
     - −40
     - typical
   * - fs_cold_1v62
     - fs
     - 1.62
     - −40
     - typical
   * - ff_hot_1v62
     - ff
     - 1.62
     - 125
     - high
   * - ss_hot_passives
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold_passives
     - ff
     - 1.98
     - −40
     - low
   * - sf_hot_1v62
     - sf
     - 1.62
     - 125
     - typical
   * - sf_hot_1v98
     - sf
     - 1.98
     - 125
     - typical
   * - fs_hot_1v62
     - fs
     - 1.62
     - 125
     - typical
   * - fs_hot_1v98
     - fs
     - 1.98
     - 125
     - typical

fs_cold_1v62 is beyond the points that the crossings issue names. Design
review findings D16 and D17 saw a rough neuron fail there, so it is run
too. The skew processes sf and fs at 125 °C at both supplies
joined the points in the schematic junctions issue, after the extracted
weight_hold drooped 2.40 mV at sf, 1.98 V, 125 °C (finding D24).

The table below is the run before the mends. The reset gate of standard
halves left 280 to 295 mV at the three cold points at 1.62 V, and the
neuron's residue row failed at the same points, because the reset never
cleared the saturated period. At fs_cold_1v62 one synapse alone then read
Dout of 0.00002 in each_synapse. The comparator found no output edge in
its two step cases at ss_cold_1v62, so comparator_delay has no value there.
write_error read 1.29 % at ss_hot_passives, where the weight capacitor is
at its high corner. cap_swing passed everywhere but came within 1.6 mV of
its 0.75 V at ss_cold_1v98. hold_droop has no value at the cold points,
since the droop there is 1.0 to 50 µV and signoff takes a figure that small
for one printed in the wrong unit.

.. include:: crossings/before.rst

After the mends of the reset gate (integrator) and the comparator
(comparator), every row holds at every crossing point but two, both below.
reset_residue reads at most 0.070 mV at the crossing points, the neuron's
residue −0.0076 to −0.0057, Dout at Din = 0 −0.0019 to +0.0019 and the
supply at Din = +1 7.2 to 8.9 µA. cap_swing keeps 12 mV of margin at
ss_cold_1v98, where it had 1.6 mV.

.. include:: crossings/after.rst

The rows of the cases that failed are kept in signoff/neuron.toml at their
points. ss_hot with ``at = {temp = -40, vdd = 1.62}`` is ss_cold_1v62, tt at
the same ``at`` is tt_cold_1v62, and fs_cold_1v62 and ss_hot_passives are
corners of the configuration. The locked rows that hold at every corner, and
the project's rows whose benches are short, run at those two corners as
well, among them supply_current at fs_cold_1v62. The benches of residue,
each_synapse, chain and synapse_window run many periods, so those rows hold
at the locked corners and have rows of their own at the points where they
failed.

.. list-table:: Rows kept from the crossing points
   :header-rows: 1

   * - Row
     - Points
     - Before the mends
   * - reset_residue_cold
     - ss, tt and fs at 1.62 V, −40 °C
     - 280 to 295 mV
   * - comparator_delay_cold
     - ss, tt and fs at 1.62 V, −40 °C
     - no edge at ss
   * - offset_cold
     - ss, tt and fs at 1.62 V, −40 °C, one sample
     - met, kept because the comparator failed there
   * - residue_cold
     - ss, tt and fs at 1.62 V, −40 °C
     - 0.090 to 0.19
   * - each_synapse_cold
     - ss, tt and fs at 1.62 V, −40 °C
     - 0.00002 at fs
   * - write_error_passives
     - ss_hot_passives
     - 1.289 %, out of reach (synapse)

write_error stayed out of reach at ss_hot_passives after three recorded
attempts with a weight line of ten units, and write_error_passives carried
them as its out_of_reach records until the line got twelve units (synapse,
Write at the crossing of ss and high passives).

each_synapse failed at ff_cold_passives after the mends of the crossings
issue, with synapse 3 alone at Din = −1 and WSIGN low reading +0.0045 instead
of about −0.30, because the sign latch flipped in the low phase. That case
is finding D22 and is taken up in Sign latch and the integration method
below.

Crossing points with junction areas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing table was run again once every schematic device carried its
junction areas, with the skew points added. Before the mends it read as
below (``make -j3 crossings`` at commit 105339b, with the integrator and the
comparator of the crossings issue). The n+ drains of the reset gate's lvt
half and its dummy took cap_leakage to 0.146 nA at all seven points at
125 °C (finding D27). comparator_delay read 120.2 ns at fs_hot_1v98 and
109.6 to 111.7 ns at ss_hot_passives and fs_hot_1v62 (finding D28). One
synapse alone read 0.0000 at tt_cold_1v62, where the sign latch flipped
(Sign latch and the integration method), and the same bench's run at ff,
1.62 V, −40 °C, an ``at`` point of each_synapse_cold, read −0.0095.
write_error read 1.308 % at ss_hot_passives. At ff_cold_passives, the point
of finding D22, one synapse alone read 0.292 to 0.302.

.. include:: crossings/junctions_before.rst

After the balance pfet of the integrator, the comparator of wide units with
its new charge step, and Gear integration in the clocked benches, every row
holds at every point but write_error at ss_hot_passives, which stays out of
reach (synapse, Write at the crossing of ss and high passives).
cap_leakage reads at most 0.0014 nA, comparator_delay 65.1 to 94.1 ns, the
supply at Din = +1 10.55 to 12.68 µA, Dout at Din = 0 −0.0024 to +0.0048,
the residue −0.0076 to −0.0046 and one synapse alone 0.2895 to 0.3348
(``make -j4 crossings`` at commit d0ca2f7). cap_swing has the least margin,
21 mV at ss_cold_1v98, and two_edges reads 47.8 ns at ss_hot_passives
against 50 ns.

.. include:: crossings/junctions_after.rst

The cases that failed are kept as rows at their points. The four skew points
and ff_cold_passives are corners of signoff/neuron.toml, so every row
without a list of corners, comparator_delay and supply_current among them,
holds there in CI. cap_leakage, whose locked corner is ff_hot, has three
rows of its own, each_synapse_cold holds ff at 1.62 V, −40 °C as well, and
each_synapse_passives holds the case of finding D22.

.. list-table:: Rows kept from the crossing points with junction areas
   :header-rows: 1

   * - Row
     - Points
     - Before the mends
   * - comparator_delay
     - every corner of signoff/neuron.toml, the skew points among them
     - 120.2 ns at fs_hot_1v98
   * - cap_leakage_passives
     - ss_hot_passives
     - 0.146 nA
   * - cap_leakage_hot_low
     - ff, 1.62 V, 125 °C
     - 0.146 nA
   * - cap_leakage_skew
     - sf and fs at 125 °C, 1.62 and 1.98 V
     - 0.146 nA
   * - each_synapse_cold
     - ss, tt, fs and ff at 1.62 V, −40 °C
     - 0.0000 at tt, −0.0095 at ff
   * - each_synapse_passives
     - ff_cold_passives
     - +0.0045 without junction areas, 0.292 with them

Crossing points with the weight path mended
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing table was run again once the weight line had twelve units and
weight_hold its mend (synapse, Write at the crossing of ss and high
passives, and weight_hold, Hold at the skew corners), with hold_low,
hold_high, chain and droop added to the study. ``make -j4 crossings`` ran at
commit d9f08c1. The hold benches were then run again at every point once
they were read as printed (commit 148a3d7), and chain once it stepped at
30 ns (commit 307be55), and ``python3 -m neuron.crossings`` made the table from
all the runs.

At its former step of 50 ns chain read 0.185 at ss_cold_1v62, against 0.03.
The second neuron's sign latch flipped at 83.84 µs, in the low phase of its
fourth period, as CAP crossed VMID and before COMP rose, so that period read
Dout of 0.0000 where −0.184 was due. The deck of that run read the period
correctly when run again with a maximum step of 30 ns, of 20 ns, with
reltol = 1e-4 or with trtol = 1 or 3, and at commit 2612f1b, before the
weight line and weight_hold changed, the same bench read 0.0018 there (Sign
latch and the integration method).

.. list-table:: chain at ss_cold_1v62, the deck of the crossing run
   :header-rows: 1

   * - Setting
     - Dout of the second neuron, period 4
     - chain
     - Time (s)
   * - 50 ns, Gear
     - 0.0000
     - 0.1845
     - 89.8
   * - 30 ns
     - −0.1851
     - 0.0017
     - 99.1
   * - 20 ns
     - −0.1846
     - 0.0034
     - 137.6
   * - 50 ns, trtol = 3
     - −0.1833
     - 0.0012
     - 119.3
   * - 50 ns, trtol = 1
     - −0.1826
     - 0.0012
     - 177.4
   * - 50 ns, reltol = 1e-4
     - −0.1838
     - 0.0013
     - 199.4

The times are single ngspice runs on one core each while other runs shared
the machine. The 50 ns, 30 ns and trtol runs ran side by side, the 20 ns and
reltol runs side by side at another time. chain now steps at 30 ns,
the cheapest of these, and holds at every point, and the row chain_cold
keeps ss at 1.62 V and −40 °C.

The hold benches read at most 2 µV over 1 ms at the cold points, where
signoff takes a figure that small for one printed in the wrong unit, so the
three hold benches are read as printed (``as_printed`` in
signoff/neuron.toml). Every other row holds at every point. write_error
reads at most 0.688 % (ss_hot_passives), hold_droop_low at most 1.123 mV
(sf_hot_1v98), droop at most 1.066 mV (sf_hot_1v62), two_edges at most
47.8 ns (ss_hot_passives) and cap_swing at most 0.719 V (ss_cold_1v98).

.. include:: crossings/weight_path.rst

.. list-table:: Rows kept from the crossing points of the weight path
   :header-rows: 1

   * - Row
     - Points
     - Before the mends
   * - hold_droop, hold_droop_low and hold_droop_high
     - ss_hot, ff_hot and sf and fs at 125 °C, 1.62 and 1.98 V
     - hold_low 2.136 mV at sf_hot_1v98
   * - write_error_passives
     - ss_hot_passives
     - 1.289 % with ten weight-line units
   * - chain_cold
     - ss, 1.62 V, −40 °C
     - 0.185 at a 50 ns step

Sign latch and the integration method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the case of finding D22 the schematic devices had no drain or source
areas, and the stack nodes P1 and P3 of the sign latch, which no junction
clamped, reached −1.2 V and −3.2 V. With the junction areas of the kit's
xschem symbols on every device, one synapse alone read 0.292 to 0.302 at
ff_cold_passives in the crossing run of this section. The same kind of flip
then came back twice in runs with junctions.

.. list-table:: Sign latch flips with junction areas
   :header-rows: 1

   * - Run
     - Period
     - Read
     - Expected
   * - ``make crossings`` at commit 105339b, tt_cold_1v62, the former
       comparator
     - 18, synapse 4 alone at Din = −1, WSIGN low
     - 0.0000
     - about −0.33
   * - ``signoff sim signoff/neuron.toml residue --samples 0`` after the
       mends of the integrator and the comparator, ff_cold_passives
     - 19, synapse 4 alone at Din = +1, WSIGN high
     - +0.0127
     - about −0.30

In both, SIGN and the stop latch changed state together within one time
step of the low phase, while CLK was low and the latch held. In the first,
the comparator had not yet switched: FIRST was falling towards its trip
point, and in a single step of 32 ns SIGN rose to 1.59 V, the stop latch
set and the feedback stopped with CAP 4 mV short of VMID. After the flip
SIGN alternated between 1.59 and 1.64 V from step to step, the ringing of
the trapezoidal rule. Both latches are bistable, and the state with SIGN
high and the stop latch set is consistent while COMP is low, so the Newton
iteration of a long step can land on it. No device or path of the circuit
moves SIGN there.

The decks of both runs were run again as study runs of ngspice. The first,
run without the HSPICE compatibility that signoff selects, flipped in the
same step, and with a maximum step of 20 ns, with reltol = 1e-4 or with Gear
integration it kept SIGN low, and COMP rose and set the stop latch as it
should. The second, run with the .spiceinit that signoff writes, read
+0.0127 in 104 s with the trapezoidal rule, −0.3019 with Gear integration in
102 s and −0.3004 with reltol = 1e-4 in 175 s. Without the compatibility it
read −0.3023 with the trapezoidal rule.
The six clocked benches of the neuron (offset, fullscale, supply, residue,
chain and droop) therefore set ``.option method=gear``, as the cap_leakage
bench already did, and tests/test_neuron.py checks that each deck does.
With it ``signoff sim signoff/neuron.toml residue --samples 0`` meets
residue, each_synapse, residue_cold, each_synapse_cold and
each_synapse_passives at all their points.

The flip depends on where the time steps fall, so a change of the comparator
or of the integrator moved it from one point to another. A later flip of
this kind in a bench that still uses the trapezoidal rule would read as a
synapse or an output of the wrong sign.

The run-cost issue found two more flips, both with Gear integration. With
residue and chain at a maximum step of 100 ns, in a sign-off run of the
working tree with ``signoff run signoff/neuron.toml -j 4``, one synapse
alone read +0.0083 in period 6 at ff_cold where about −0.30 was expected,
−0.0037 at ff_cold_passives and 0.99 at fs, 1.62 V, −40 °C, and chain read
0.142 at ff_cold. At 50 ns, with CAP started at VMID as in the other clocked
benches, study runs of the same residue decks read 0.0000 in period 14 at
ff_cold (expected about −0.30) and −0.0032 in period 16 at fs, 1.62 V,
−40 °C (expected about +0.31). Both benches therefore keep the 50 ns step
and start from the operating point as before, and
``signoff sim signoff/neuron.toml residue chain --samples 0`` then met every
row of both at all their points, with the figures of the run before. Gear
integration at 50 ns is not a cure of the flip, only a setting at which no
run of these benches had shown it then. The weight-path issue found the next
one, in chain at ss, 1.62 V, −40 °C (Crossing points with the weight path
mended), and chain steps at 30 ns since. residue keeps 50 ns, at which it
holds at every point of the study.

Operating point and start
~~~~~~~~~~~~~~~~~~~~~~~~~

While CLK is low every switch on CAP is open, so CAP has no DC path and
the operating point leaves it wherever the leakage of the switches
balances. In the offset bench at ff_hot, mismatch sample 2, CAP sat at
1.159 V, 0.17 V above VMID, with COMP high, SIGN low and OUT high before the
first edge, and ngspice found that point only after its dynamic gmin
stepping failed and true gmin stepping took over. The first rising edge
resets CAP, but Dout at Din = 0 still followed the side from which CAP came
into the reset.

.. list-table:: Dout of the offset bench against the start of CAP, study runs at a maximum step of 50 ns
   :header-rows: 1

   * - Start of CAP
     - tt, no mismatch
     - ff_hot, sample 2
   * - operating point
     - +0.0036 (CAP at VMID + 0.09 V)
     - +0.0041 (CAP at VMID + 0.26 V)
   * - VMID − 0.1 V
     - −0.0062
     - −0.0051
   * - VMID
     - −0.0016
     - −0.0026
   * - VMID + 0.1 V
     - +0.0036
     - +0.0021

The sign of Dout follows the few microvolts that the reset leaves on the
side of the start, and its size is the comparator's delay in that direction,
so every start meets the offset row. offset, fullscale, supply and droop now
set ``.ic`` on CAP at VMID, where a period leaves it, which holds CAP there
for the operating point only. With CAP at the comparator's trip point that
operating point is harder to find. At tt, where the operating point of the
start from leakage converged at once, it now takes dynamic gmin stepping,
and at ff_hot sample 2 dynamic gmin stepping completes without the fallback
to true gmin stepping.

The run-cost issue names a note of signoff that the offset bench converged
only by ngspice's transient fallback. No run log of the two-core runs of
commits dd8ecdf and 2774079 holds ngspice's transient operating point, and
signoff printed no such note in either. The fallback that the logs do hold
is true gmin stepping, after dynamic gmin stepping failed. In the run of
commit dd8ecdf it was taken by 16 offset runs at ff_hot and by fullscale,
supply, residue and chain at ff_hot. In the run of commit 2774079 only
residue and chain at ff_hot take it, the two benches that keep the start
from leakage, and dynamic gmin stepping still finds the operating point of
79 of the 123 offset runs.

Special cases
~~~~~~~~~~~~~

An input at Din = 0 has no sign. The benches switch it from low to high at
the rising edge, so all four synapses would sink for the whole high phase if
a latch took the new level (finding D5).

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
     - 0.55/1.0
     - capacitor side, MID to W, gate SEL
   * - mid_n
     - nfet_01v8
     - 0.42/0.15
     - MID to VMID, gate SELB
   * - leak_p
     - pfet_01v8
     - 0.42/2.0
     - drain W, gate and source VMID, bulk VDD, always off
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
which charges W by about the same current. Its gate and source sit on VMID,
so it is off at no gate drive, its 2 µm channel sees at most VMID less the
weight, and its gate stays within 0.9 V of W. The two junctions balance to
about 1 pA over the weight range from 0.1 to 0.8 V at the hot corners.
cap_n is 1 µm long because at a low weight it carries a channel current from
MID into W (Hold at the skew corners). doc/design_review.rst gives the cases
that led to both.

Layout
~~~~~~

The nfets stand in one row inside a ptap ring on VSS and the pfets in one
row inside an ntap ring on VDD, both with a dummy at each end tied to the
ring's supply. Gates are wired up and drains and sources down to horizontal
met2 tracks that cross both rings. leak_p's gate reaches VMID through a track
above the rows and a met1 jumper from the VMID track below, between leak_p
and the dummy beside it. The weight capacitor sits below in its own
ptap ring, its bottom plate tied to the ring through met3 and via stacks, its
top plate brought out on met4 and down to the switch on met2. LINE, SEL and
VMID are labelled at the right-hand end of their tracks, W on the met2 riser
to the capacitor, and VDD and VSS on the rings. The cell takes 1046.5 µm²,
29.375 by 35.625 µm.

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
     - at most 2 mV
   * - hold_low
     - 0.1 V
     - hold_droop_low
     - at most 2 mV
   * - hold_high
     - 0.8 V
     - hold_droop_high
     - at most 2 mV

Each row holds at ss_hot and ff_hot and at the four skew corners of
signoff/neuron.toml, sf and fs at 125 °C and 1.62 and 1.98 V.

Results
~~~~~~~

Droop of the extracted cell from ``taskset -c 0,1 signoff run
signoff/neuron.toml``, the run recorded below.

.. list-table:: Droop over 1 ms (mV)
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_hot
     - sf_hot_1v62
     - sf_hot_1v98
     - fs_hot_1v62
     - fs_hot_1v98
   * - hold_droop
     - 1.231
     - 0.977
     - 1.093
     - 1.093
     - 1.093
     - 1.093
   * - hold_droop_low
     - 0.188
     - 0.504
     - 1.068
     - 1.123
     - 0.015
     - 0.024
   * - hold_droop_high
     - 1.231
     - 0.978
     - 1.094
     - 1.094
     - 1.094
     - 1.093

With the mid-node pull-down removed (the fault pulldown_removed) the mid node
floats, and in the same run hold_droop reads 1.46 to 8.49 mV over its six
corners, past 2 mV at four of them and most at sf_hot_1v62, so the row
catches the fault.

Hold at the skew corners
~~~~~~~~~~~~~~~~~~~~~~~~

Before the mend, with cap_n 0.55/0.5 and leak_p's gate and source on VDD,
the extracted cell's hold_low read 2.136 mV at sf_hot_1v98 and 1.483 mV at
sf_hot_1v62 (``signoff sim signoff/neuron.toml hold hold_low hold_high
--corner C --samples 0`` at commit 2612f1b), while hold and hold_high read
1.00 to 1.09 mV at the four skew corners. Finding D24 had read 2.40 mV in an
earlier run of the same case. The weight rose in every case of hold_low and
fell in every case of hold and hold_high.

Operating points of the extracted netlist of those runs, with W held at
0.1 V by a source, SEL low and a 0 V source in series with each device's
terminal on W, give the currents into W below. A second set with the drain
areas on W set to zero leaves what does not flow through those junctions.

.. list-table:: Currents into W at a weight of 0.1 V, extracted cell before the mend (pA)
   :header-rows: 1

   * - Corner
     - leak_p
     - cap_n
     - Sum
     - leak_p without its junction
     - cap_n without its junction
   * - ss_hot
     - +7.36
     - −7.22
     - +0.14
     - +0.09
     - +0.32
   * - ff_hot
     - +7.89
     - −6.32
     - +1.57
     - +0.62
     - +1.22
   * - sf_hot_1v62
     - +7.34
     - −5.81
     - +1.53
     - +0.07
     - +1.73
   * - sf_hot_1v98
     - +8.01
     - −5.76
     - +2.25
     - +0.74
     - +1.78
   * - fs_hot_1v62
     - +7.40
     - −7.32
     - +0.07
     - +0.12
     - +0.21
   * - fs_hot_1v98
     - +8.07
     - −7.32
     - +0.75
     - +0.80
     - +0.22

At a weight of 0.5 V the junctions alone are left, +7.29 to +7.38 pA from
leak_p and −8.43 pA from cap_n at every corner, and the sum is −1.05 to
−1.14 pA, the fall that hold and hold_high read. At 0.1 V two currents into
W grow. cap_n has 0.89 V from MID at VMID to W and its gate only 0.1 V
below W, and its channel passes 1.7 to 1.8 pA at sf against 0.2 to 0.3 pA at
ss and fs. leak_p passes 0.6 to 0.8 pA more at 1.98 V than at 1.62 V. Moving
only its source to VMID left that current as it was, so it does not flow in
the channel, and it points to gate-induced drain leakage, with the gate
1.88 V above the drain. Both raise the weight, which is why hold_low rises at sf and 1.98 V.

Each change below was tried on the same extracted netlists, edited, with
the hold_low deck of each run.

.. list-table:: hold_low with changes to the extracted cell before the mend (mV)
   :header-rows: 1

   * - Change
     - ss_hot
     - ff_hot
     - sf_hot_1v62
     - sf_hot_1v98
     - fs_hot_1v62
     - fs_hot_1v98
   * - none
     - 0.193
     - 1.278
     - 1.483
     - 2.136
     - 0.101
     - 0.730
   * - cap_n 0.55/1.0
     - 0.266
     - 1.004
     - 1.117
     - 1.802
     - 0.116
     - 0.761
   * - cap_n 0.55/4.0
     - 0.268
     - 0.990
     - 0.694
     - 1.499
     - 0.187
     - 0.935
   * - leak_p's gate and source on VMID
     - 0.117
     - 0.775
     - 1.432
     - 1.464
     - 0.005
     - 0.011
   * - both of cap_n 0.55/1.0 and leak_p on VMID
     - 0.187
     - 0.493
     - 1.065
     - 1.120
     - 0.014
     - 0.020

A stack of two 0.55/0.5 nfets in place of cap_n, each with cap_n's drain
areas, was also tried at the operating point. At sf_hot_1v98 and 0.1 V it
drew 12.3 pA out of W, against 5.8 pA for cap_n, and the sum on W was
−4.3 pA.
cap_n at 0.55/4.0 puts four times the gate of a 1 µm device on W, whose
charge moves W as SEL falls, and was not taken. The cell takes cap_n at
0.55/1.0 with leak_p's gate and source on VMID. With hold and hold_high
these edited netlists read 0.98 to 1.23 mV, the figures of the laid-out
cell in the table above to within 0.01 mV.

Special cases
~~~~~~~~~~~~~

A weight capacitor that has never been written does not rest at VSS, because
leak_p charges it. Write every weight before the synapse uses it.

reset_pulse
-----------

reset_pulse is the one-shot of the charge-and-discharge neuron paper, section
IV.D (initialization circuit), which closes the reset switch of the
integration capacitor after every rising clock edge. CLK runs through four
slow inverters and two library inverters to CLKD, the clock delayed by the
reset length. A nor2 of the inverted clock and CLKD makes RST, high from the
rising edge of CLK to the rising edge of CLKD, and an inverter makes RSTB
for the pfet half of the reset switch. The falling clock edge makes no
pulse, because CLKD is still high when the inverted clock rises. CLKD also
goes to the synapse controls, which start their synapses on it, so no
synapse current flows while the reset switch is closed (finding D13).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - CLK
     - digital input
     - clock
   * - RST
     - digital output
     - high for the reset pulse after each rising clock edge, gate of the
       nfet half of the reset switch
   * - RSTB
     - digital output
     - complement of RST
   * - CLKD
     - digital output
     - CLK delayed by the reset length, to every synapse control
   * - VDD, VSS
     - supply
     - 1.8 V and ground

The four delay stages are inverters of a 0.42/12.6 nfet and a 0.42/4.2
pfet. Each stage charges the gates of the next through a long channel, and
the pfet a third as long as the nfet gives rising and falling edges the same
delay through the chain, so that an input edge of either direction takes as
long through the replica in synapse_control as the rising clock edge takes
here. The other gates are library gates at their default sizes. The pulse
follows the drive of the long devices, slowest at ss_hot and fastest at
ff_cold, 2.8 times apart on the extracted cell.

The reset bench runs one and a half clock periods from the low phase at a
maximum step of 1 ns, with 1 ns clock edges. RST and RSTB each carry 45 fF,
the integrator's reset switch with its dummies, and CLKD 8 fF for four
synapse controls. It prints width_ns, the time RST stays above
half the supply, and falling_edge_rst_v, the highest RST after the falling
clock edge.

.. list-table:: Extracted reset_pulse, reset bench, ``signoff sim signoff/neuron.toml reset``
   :header-rows: 1

   * - Corner
     - width_ns
     - falling_edge_rst_v
   * - tt
     - 98.2
     - 0.005
   * - ss_hot
     - 165.9
     - 0.005
   * - ff_cold
     - 58.2
     - 0.005
   * - ff_hot
     - 90.5
     - 0.007

Row reset_width holds the width between 50 and 200 ns at every corner.

synapse_control
---------------

synapse_control makes the steering controls of one synapse, the PUP\_ and
PDN of the paper's Fig. 4, with the timing of the architecture (Timing of a
synapse). IN runs through a replica of the delay chain of reset_pulse, the
same four stages and two inverters, to IND. A latch that is transparent
while CLK is low holds IND at the rising clock edge as HELD, the input sign.
Because IND lags IN by the reset length, the latch holds the level from
before the edge even when IN changes at the edge (finding D5). HELD and
WSIGN select sourcing or sinking, and the enable opens at the rising edge of
CLKD, when the reset pulse ends. It closes at the first difference of IND
from HELD, which comes the reset length after the edge of IN, or at the
falling clock edge, whichever is first. So the window on CAP is tin long at
every corner (findings D6 and D13). A stop latch of three nor2 gates, set by
the first difference of IND from HELD while CLK is high and cleared while CLK
is low, keeps a second edge of IN in the same high phase from opening the
window again (second review, case 4).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - IN
     - digital input
     - time-encoded input IN_k
   * - WSIGN
     - digital input
     - weight sign, high is negative, held static while CLK is high
   * - CLK
     - digital input
     - clock
   * - CLKD
     - digital input
     - delayed clock from reset_pulse
   * - PUP\_
     - digital output
     - low while the synapse sources into CAP
   * - PUP
     - digital output
     - complement of PUP\_, for the source's VMID branch
   * - PDN
     - digital output
     - high while the synapse sinks from CAP
   * - PDN\_
     - digital output
     - complement of PDN, for the sink's VMID branch
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Steering while the window is open
   :header-rows: 1

   * - HELD (IN before the edge)
     - WSIGN
     - Product
     - PUP\_
     - PDN
   * - high
     - low
     - positive
     - low, sourcing
     - low
   * - low
     - high
     - positive
     - low, sourcing
     - low
   * - high
     - high
     - negative
     - high
     - high, sinking
   * - low
     - low
     - negative
     - high
     - high, sinking

Outside the window PUP\_ is high and PDN low, so the current of the synapse
goes to its VMID branch.

Benches
~~~~~~~

Both benches drive the extracted synapse_control from one extracted
reset_pulse on the same clock, with WSIGN low, so a rising IN case sinks and
a falling one sources.

The window bench runs one clock period from the low phase and 1 µs past the
falling edge at a maximum step of 10 ns, with 1 ns edges, and holds ten
synapse controls. Each IN switches once at tin of 0, 1, 5 or 9.9 µs after
the rising edge, or at 2 µs and back at 4 µs, in both directions. The
enable time is the integral of PUP and PDN over the run, divided by the
supply. The falling clock edge stops every synapse, so the architecture
takes the window as tin long up to the time from the end of the reset pulse
to the falling clock edge, open_ns, and no longer. Each case is judged
against that window, with open_ns measured on RST in the same run.
window_error_ns is the largest difference.

.. list-table:: Window bench, enable time in ns, extracted cells, commit 2774079
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - IN rises at tin = 0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - IN rises at tin = 1 µs
     - 999.5
     - 992.1
     - 999.3
     - 1000.2
   * - IN rises at tin = 5 µs
     - 4997.4
     - 4992.1
     - 4999.3
     - 5000.2
   * - IN rises at tin = 9.9 µs
     - 9900.3
     - 9827.6
     - 9899.3
     - 9900.1
   * - IN rises at 2 µs and falls at 4 µs
     - 1997.4
     - 1992.1
     - 1999.3
     - 2000.2
   * - IN falls at tin = 0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - IN falls at tin = 1 µs
     - 999.8
     - 992.5
     - 999.6
     - 992.3
   * - IN falls at tin = 5 µs
     - 5007.2
     - 4992.5
     - 4999.6
     - 4992.3
   * - IN falls at tin = 9.9 µs
     - 9900.8
     - 9828.1
     - 9899.6
     - 9892.3
   * - IN falls at 2 µs and rises at 4 µs
     - 2007.2
     - 1992.5
     - 1999.6
     - 1992.3
   * - open_ns
     - 9897.5
     - 9818.5
     - 9934.8
     - 9906.3
   * - window_error_ns
     - 7.2
     - 9.6
     - 0.7
     - 7.7

Row synapse_window holds window_error_ns to at most 50 ns at every corner,
the offset budget's share for the window. At 9.9 µs the window ends at the
falling clock edge at ss_hot and tt, as the architecture intends, and
against tin alone that case reads 72 ns short at ss_hot.

The race bench switches IN 1 ns before, at and 1 ns after the rising clock
edge, in both directions, with 100 ps edges on IN and CLK, and runs the low
phase and half the high phase at a maximum step of 20 ns. It reads HELD 4 µs
after the edge and counts wrong_signs, the latches that do not hold the level
IN had before it switched. Row synapse_race holds the count at zero. It was
zero at all four corners.

Two planted faults guard these rows. replica_bypassed feeds IN straight to
the input latch, as before finding D5, and fails synapse_race. A schematic
study of that design with the kit's ngspice corner library counted one or
two wrong signs at each corner.
stop_latch_ignored takes the stop latch out of the enable, so the second
edge opens the window again, and fails synapse_window.

Special cases
~~~~~~~~~~~~~

An edge of IN up to one reset length before the rising clock edge reaches
the latch only after the edge. The latch then holds the old level, the
delayed edge comes before the window opens and sets the stop latch, and the
synapse stays off for the period, as for Din = 0. By the definition of Din
such an input has the new sign and tin of T/2, so it should give Din of ±1.
An input that changes within 60 to 170 ns before a rising edge is therefore
misread. The race bench counts the latched level against the level before
the switch, which is this behaviour.

WSIGN selects sourcing or sinking at once, so it must not change while CLK
is high.

Layout
~~~~~~

Both cells are LogicCells of the library, one nfet row in a ptap ring on
VSS under one pfet row in an ntap ring on VDD. The delay chains place their
long devices side by side in the rows. reset_pulse takes 493 µm² and
synapse_control 1,031 µm², about twice the share of one synapse's control
in the area budget of the architecture. The four delay stages alone take
about half of the width of synapse_control.

synapse
-------

synapse is one synapse current source of the neuron with its weight and its
control (the charge-and-discharge neuron paper, Fig. 4). MN1, an nfet of
0.42/18 µm with its gate on the held weight W, sinks the synapse current. A
copy of MN1 on the same gate feeds a pfet diode, and MP1 mirrors that
current to source it. Both currents flow all the time. Two nfet switches
steer the sink, to CAP while PDN is high and to VMID while PDN\_ is high, and
two pfet switches steer the source, to CAP while PUP\_ is low and to VMID
while PUP is low. An idle synapse therefore keeps MN1 and MP1 in saturation,
and with CAP near VMID its open switches see almost no voltage. The cell
instantiates weight_hold (LINE, W, SEL) and synapse_control, which makes
PUP\_, PUP, PDN and PDN\_ from IN, WSIGN, CLK and CLKD, and defines neither.

The weight line writes W so that MN1 carries a twelfth of IW, 40 nA at the
full-scale IW of 480 nA, where W sits at 0.58 V (ff_hot) to 0.66 V (ff_cold),
below the 0.8 V of the weight range. The synapse sources or sinks from the
end of the reset pulse until the delayed IN edge or the falling clock edge,
and the stop latch of synapse_control keeps a second IN edge from starting
it again.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - IN
     - digital input
     - time-encoded input IN_k
   * - WSIGN
     - digital input
     - weight sign, high is negative, static while CLK is high
   * - SEL
     - digital input
     - WSEL_k, high writes the weight from LINE
   * - LINE
     - analog input
     - weight line, from weight_line
   * - CLK
     - digital input
     - clock
   * - CLKD
     - digital input
     - delayed clock from reset_pulse
   * - CAP
     - analog
     - integration node, sourced while the product is positive
   * - VMID
     - analog input
     - analog ground, VDD/2, takes the idle currents
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - MN1
     - nfet_01v8
     - 0.42/18
     - sink, gate W, drain SINK
   * - MN1COPY
     - nfet_01v8
     - 0.42/18
     - gate W, drain MIRROR
   * - MPDIODE
     - pfet_01v8
     - 2/4
     - diode on MIRROR
   * - MP1
     - pfet_01v8
     - 2/4
     - source, gate MIRROR, drain SOURCE
   * - NCAP, NMID
     - nfet_01v8
     - 0.42/0.5
     - SINK to CAP, gate PDN, and to VMID, gate PDN\_
   * - PCAP, PMID
     - pfet_01v8
     - 0.42/0.5
     - SOURCE to CAP, gate PUP\_, and to VMID, gate PUP
   * - Xhold
     - weight_hold
     -
     - LINE, W, SEL
   * - Xcontrol
     - synapse_control
     -
     - steering controls

The nfet bulks are on VSS and the pfet bulks on VDD. MN1 is as long as the
ss model of its width bin allows (finding D11), and the generator refuses a
longer one. At 40 nA its gm/I is 11.1 /V at ss_hot, 13.5 /V at tt, 11.9 /V at
ff_hot and 15.9 /V at ff_cold, from a schematic study of MN1 as a diode. The
switches on CAP are 0.5 µm long (finding D3), and the generator refuses
shorter ones. The VMID switches have the same size, so both sides of a
steering pair carry the same charge.

The pfet mirror sets how far above VMID the source holds its current. The
switches act as cascodes, so CAP swings without a change at the drains of
MN1 and MP1 until the mirror runs out of headroom. A schematic study with
ideal CLK and CLKD, SEL high and IW at 400 nA read the steady current of
six synapses with CAP held at VMID and 0.54 V on either side, the swing that
Dout = 0.9 needs. At ss_hot the source lost 1.8 % at VMID + 0.54 V with a
4/2 mirror, 1.5 % with 8/2 and 1.1 % with 2/4. An 8/4 mirror lost only 0.9 %,
but its gate capacitance took the high phase to settle after a write at 4 nA
and raised the write error at ff_hot to 1.33 %. The cell uses 2/4.

.. list-table:: Synapse current at IW = 400 nA, 2/4 mirror, schematic study (nA)
   :header-rows: 1

   * - Corner
     - Source, CAP at VMID
     - Source, VMID + 0.54 V
     - Sink, CAP at VMID
     - Sink, VMID − 0.54 V
   * - tt
     - 39.99
     - 39.65
     - 40.13
     - 39.80
   * - ss_hot
     - 40.02
     - 39.60
     - 40.05
     - 39.61
   * - ff_cold
     - 40.06
     - 39.73
     - 40.26
     - 39.82
   * - ff_hot
     - 40.42
     - 40.10
     - 40.22
     - 39.91

Benches
~~~~~~~

Every synapse bench models VMID by an ideal VDD/2 source behind 1 kΩ and IW
by an ideal current source from VDD, and holds CAP of each synapse at VMID by
its own ideal source. The currents and charges come from ideal 1 pF
capacitors fed by current mirrors of those sources. A capacitor integrates
with the simulator's own formula, while a trapezoid over the current of an
ideal source picks up the ringing of each capacitor on it from step to step.
The maximum step is 50 ns.

The write bench runs one period from the low phase. It holds four synapses
on four weight lines, all on one SEL that falls 20 ns before the rising edge,
so the opening of each weight switch injects the same charge. One written
line is held at VSS by an ideal switch at the operating point, so its weight
capacitor starts at VSS, and its IW steps from 0 to 480 nA as the low phase
starts. The other written line steps from 480 to 48 nA. Each has a reference
synapse on its own line that carries the final IW from the operating point.
In the high phase all four source at Din = +1, and the mean current of each
from 1 µs after the rising edge to 1 µs before the end of the run is compared
with its reference. write_error_pct is the larger of the two differences, in
per cent of the reference.

The two_edges bench runs one period from the low phase and 1 µs past the
falling edge, with one reset_pulse making CLKD and 1 ns edges on CLK and IN.
Six synapses share one weight line at 480 nA from the operating point, and
their weight switches open 1 µs before the rising edge. In each of four cases
IN changes at 2 µs and changes back at 5 µs, from low and from high, with
WSIGN low and high, so two cases source and two sink. Two reference synapses
with IN static source and sink through the whole high phase, and their mean
current between 1 µs after the rising edge and 1 µs before the falling edge
is the synapse current of each direction. The window of a case is its charge
into CAP over the run divided by the current of its direction.
window_error_ns is the largest difference of a window from tin, 2 µs.

The synapse_current bench runs one and a half periods from the low phase,
with the bias cell on an ideal 1 µA IBIAS and one reset_pulse. Two synapses
on one weight line at 480 nA source and sink through the high phase, with IN
high and low and WSIGN low. Two feedback cells on the bias run through the
following low phase with COMP held high in one, which sinks, and low in the
other, which sources, so neither stop latch sets. The bench prints source_na
and sink_na of the synapses from 1 µs after the rising edge to 1 µs before
the falling edge, feedback_source_na and feedback_sink_na from 1 µs after the
falling edge to 1 µs before the end, weight_v, the weight of the sinking
synapse, and ratio_source and ratio_sink, four times the synapse current
over the feedback current of the same direction.

.. list-table:: Synapse rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - write_error
     - write.write_error_pct
     - at most 1 %
     - ss_hot and ff_hot (findings D8 and D12)
   * - two_edges
     - two_edges.window_error_ns
     - at most 50 ns
     - all four
   * - synapse_ratio_source
     - synapse_current.ratio_source
     - 1.1 to 1.6
     - all four
   * - synapse_ratio_sink
     - synapse_current.ratio_sink
     - 1.1 to 1.6
     - all four

The ratio rows hold full scale at Dout of 0.9 and more, because four
synapses at full weight then deliver more than the feedback removes, and
they fail a feedback mirror at twice its width, which halves the ratio.

Results
~~~~~~~

Schematic synapse and weight line of twelve units with the extracted
reset_pulse and the mended weight_hold. The write figures come from
``signoff sim signoff/neuron.toml write --corner tt,ss_hot,ff_cold,ff_hot
--samples 0``, and the two_edges figures from the two-core run of commit
1d9b27c (Sign-off run time). The write row is judged at ss_hot and ff_hot,
and the bench was also run at tt and ff_cold.

.. list-table:: write and two_edges
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - written from VSS, 480 nA (nA)
     - 39.058
     - 39.350
     - 38.691
     - 39.352
   * - written from 480 nA, 48 nA (nA)
     - 3.8634
     - 3.9231
     - 3.8353
     - 3.9782
   * - its reference (nA)
     - 3.8604
     - 3.9131
     - 3.8339
     - 3.9595
   * - write_error_pct
     - 0.078
     - 0.255
     - 0.036
     - 0.472
   * - source_na
     - 39.147
     - 39.427
     - 38.842
     - 39.380
   * - sink_na
     - 39.279
     - 39.451
     - 39.040
     - 39.180
   * - window, IN rises, sinking (ns)
     - 1977.6
     - 1968.5
     - 1983.7
     - 1979.0
   * - window, IN rises, sourcing (ns)
     - 1977.6
     - 1968.6
     - 1983.8
     - 1979.1
   * - window, IN falls, sourcing (ns)
     - 1977.6
     - 1952.2
     - 1988.9
     - 1971.6
   * - window, IN falls, sinking (ns)
     - 1977.6
     - 1952.2
     - 1988.8
     - 1971.5
   * - window_error_ns
     - 22.4
     - 47.8
     - 16.3
     - 28.5

The write from VSS settles to its reference, and the write from 480 to 48 nA
leaves the error. With ten units and IW to 400 nA a probe of the ff_hot run
found the line still decaying with a time constant of about 2 µs near the
end of the low phase, and W ended 0.59 mV above the reference when the
switch opened. The twelve units shorten that time constant by about a
sixth. With them and the mended weight_hold, write_error at ff_hot reads
0.472 %, against 0.968 % in the run of commit 2774079.

Every window is short, and by the same time for a source and a sink, so the
shortfall comes from the control and not from the current sources. A probe
of PDN and PUP\_ in an ss_hot run with 10 ns edges put the end of the window
33 to 50 ns before the edge of IN plus the reset length. In these runs
reset_pulse is its extracted netlist, while synapse_control inside the
schematic synapse is its schematic, whose replica delay lacks the wiring and junction capacitance
of the layout and is shorter. The window bench, with both cells extracted,
read 6.4 ns at ss_hot in a run made for this comparison.

two_edges reads the same as before the weight line and weight_hold changed,
22.4 ns (tt), 47.8 ns (ss_hot), 16.3 ns (ff_cold) and 28.5 ns (ff_hot), with
47.8 ns at ss_hot_passives as well. At ss_hot two_edges read 44.7 ns with the
30 fF load and junction areas, against 33.2 ns without them, in study runs of
the integrator work. Why the junctions move the window by about 11 ns has not
been traced, and two_edges now keeps only 2.2 ns of its 50 ns at the slow hot
points.

The synapse_current bench, with the schematic feedback and bias cells, read
the following at the four corners in the two-core run of commit 1d9b27c.

.. list-table:: synapse_current
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - weight_v (V)
     - 0.650
     - 0.645
     - 0.655
     - 0.580
   * - source_na
     - 39.16
     - 39.43
     - 38.87
     - 39.42
   * - sink_na
     - 39.29
     - 39.46
     - 39.07
     - 39.22
   * - feedback_source_na
     - 126.84
     - 126.66
     - 128.94
     - 134.40
   * - feedback_sink_na
     - 127.85
     - 125.98
     - 130.75
     - 130.10
   * - ratio_source
     - 1.235
     - 1.245
     - 1.206
     - 1.173
   * - ratio_sink
     - 1.229
     - 1.253
     - 1.195
     - 1.206

The feedback carries 126 to 134 nA where the plan has 120 nA, so the ratios
sit 0.08 to 0.16 below the 1.33 of the plan and 0.07 above the lower limit
at worst (ratio_source at ff_hot).

MN1 alone
~~~~~~~~~

tests/test_synapse.py runs the synapse_current deck with the schematic
synapse, weight line, weight_hold, synapse_control, reset_pulse and bias and
a stand-in feedback at tt and ss_hot, then simulates MN1 alone at 0.42/18 with
its gate at the printed weight_v and its drain at VMID. The test requires the
two currents to agree within 3 %, so a factor of 2 fails. With the twelve
units and the mended weight_hold the test's two runs read 39.286 against
39.286 nA at tt and 39.454 against 39.435 nA at ss_hot.

Write at the crossing of ss and high passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 125 °C, 1.62 V with the kit's high resistor and capacitor corner
(ss_hot_passives in signoff/crossings.toml) the write bench read
write_error_pct of 1.289 against the 1 % of write_error while the weight
line had ten units and IW ran to 400 nA (finding D23). The case that failed
was the write from 400 to 40 nA. This section keeps that study and its three
attempts, after which the row was first recorded out of reach, and ends with
the line of twelve units that the design now has. The figures of the study
come from
``signoff sim signoff/crossings.toml write --corner C --samples 0 --out DIR``
for each point C, with the deck of that run repeated with measures of W
added, and from small-signal and noise decks that use the model lines of the
same run and hold one selected synapse on its own line at IW = 40 nA.

.. list-table:: Settling of the write from 400 to 40 nA, schematic, before any change
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_hot_passives
     - ff_hot
     - ff_hot_1v62
   * - write_error_pct
     - 0.521
     - 1.289
     - 0.956
     - 0.976
   * - weight capacitor (pF)
     - 0.882
     - 1.123
     - 1.123
     - 1.123
   * - gates of the ten line units (pF)
     - 0.241
     - 0.241
     - 0.230
     - 0.230
   * - rest of the synapse on W (pF)
     - 0.074
     - 0.074
     - 0.071
     - 0.071
   * - gm of the line (µS)
     - 0.648
     - 0.648
     - 0.674
     - 0.674
   * - capacitance over gm (µs)
     - 1.85
     - 2.22
     - 2.11
     - 2.11
   * - decay of W from 8 to 9.95 µs (µs)
     - 1.86
     - 2.23
     - 2.11
     - 2.11
   * - W written less W of the reference at 9.95 µs, before SEL falls (µV)
     - 323
     - 796
     - 572
     - 583
   * - the same, 500 ns after the rising edge (µV)
     - 320
     - 790
     - 567
     - 578
   * - step of the reference W as SEL falls (mV)
     - −1.40
     - −1.12
     - −1.73
     - −1.17

The error is the settling of the line. The written W decays with the time
constant of the whole capacitance on the line over the gm of the ten units,
and the opening of the switch freezes what is left. The charge that SEL's
fall injects moves W by 1.1 to 1.7 mV, but by the same amount in the written
and the reference synapse, so it changes their difference by 6 µV at most.
The on-resistance of the switch does not appear, since the decay of W
matches C over gm of the line alone. The pfet mirror follows W within the
high phase, because 790 µV at the gm/I of 16.2 /V of MN1 at 4 nA gives the
1.29 % that the bench reads. ss_hot and ss_hot_passives differ only in the
MIM corner, which adds 0.241 pF (27 % of the capacitor, 20 % of the line).

At ss_hot_passives 1 % needs W within about 615 µV, a time constant of about
2.10 µs, so at most 1.36 pF on the line at its gm. The weight capacitor and
the gates of the line units alone are 1.364 pF. In a study with MN1COPY's
gate driven from W by an ideal buffer the bench read 1.149 %, and with MN1
and MN1COPY both driven that way 1.019 %, so no change of the synapse's own
load reaches 1 %. The units' channel noise, sampled on the line, falls as
the capacitance grows, while the time constant grows with it, so at the gm
that IW and the units set, a faster line carries more noise on W.

The noise column is the noise on W of one selected synapse at IW = 40 nA at
ss_hot_passives, from a .noise run integrated from 10 kHz to 1 GHz. Before
any change it reads 86.5 µV (ss_hot), 77.3 µV (ss_hot_passives), 77.0 µV
(ff_hot) and 77.0 µV (ff_hot_1v62) at 40 nA, 101.2, 91.4, 93.5 and 92.6 µV at
400 nA, and 71.4 and 83.4 µV at tt. The noise on W reads above kT/C of the
line, so these figures lie above the 64 µV that the jitter budget
takes for a weight; the noise sizing study has still to take them up. Each
attempt below is judged against them.

.. list-table:: Attempts on the write at the four points
   :header-rows: 1

   * - Change
     - ss_hot (%)
     - ff_hot (%)
     - ss_hot_passives (%)
     - ff_hot_1v62 (%)
     - Other rows
     - Noise on W (µV)
     - Result
   * - none, the design
     - 0.521
     - 0.956
     - 1.289
     - 0.976
     - two_edges 11.4 to 33.2 ns, ratio_source 1.184 to 1.252, ratio_sink 1.208 to 1.260
     - 77.3
     - write_error missed at ss_hot_passives
   * - 1, the sink's idle branch feeds the pfet diode instead of VMID, and MN1COPY leaves W
     - 0.442
     - 0.851
     - 1.150
     - 0.870
     - two_edges 11.3 to 33.2 ns (ff_hot 29.3 ns, was 23.2), ratio_source 1.184 to 1.252, ratio_sink 1.208 to 1.259
     - 78.5
     - write_error missed, noise grows, and the idle sink no longer sits at VMID
   * - 2, the line units' gates driven from their drains by a 1/1 nfet_01v8_lvt follower, a 1 µA sink of 25 bias units on IBIAS, 16 by 16 µm of MIM on the drains
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - two_edges 11.4 to 33.2 ns, ratio_source 1.176 to 1.246, ratio_sink 1.193 to 1.254, and the 1 µA of the sink on the supply (not run)
     - 176
     - write_error met, noise 2.3 times
   * - 3, as 2 with 24 by 24 µm of MIM, which meets 1 % at ss_hot_passives where 26 by 26 µm read 1.82 %
     - 0.184
     - 0.677
     - 0.814
     - 0.683
     - as 2
     - 146
     - write_error met, noise 1.9 times

Each write figure comes from ``signoff sim signoff/crossings.toml write
--corner C --samples 0 --out DIR`` with the change built by ``make all``, the
other rows from ``signoff sim signoff/neuron.toml two_edges synapse_current
-j 2 --samples 0 --out DIR`` at the four locked corners. Attempts 2 and 3 give
weight_line the ports IW, LINE, NBIAS, VDD and VSS, and the synapse benches
a bias cell where they had none. Every attempt left weight_hold as it was,
so hold_droop, hold_droop_low and hold_droop_high kept the figures of
``signoff sim signoff/neuron.toml hold hold_low hold_high --corner C -j 2
--samples 0``, 1.220, 0.193 and 1.222 mV at ss_hot and 0.929, 1.278 and
0.954 mV at ff_hot. They were not run again on the attempts.

The follower of attempts 2 and 3 puts its own channel noise and that of its
sink on the line, and in the study decks even 30 by 30 µm of compensation,
with write_error at 5.6 %, left 137 µV. Attempt 1 missed write_error and
attempts 2 and 3 the noise.

A line of twelve units of MN1's size, with IW from 0 to 480 nA, gives the
line a fifth more gm at every weight for 3 % more capacitance. In the study,
run with the synapse benches at 480 and 48 nA, it read 0.232 % (ss_hot),
0.447 % (ff_hot), 0.636 % (ss_hot_passives) and 0.459 % (ff_hot_1v62), with
two_edges, ratio_source and ratio_sink as with ten units to the third
decimal, and the noise on W at 77.3 µV at 48 nA and 90.0 µV at 480 nA.
Eleven units with IW to 440 nA read 0.900 % at ss_hot_passives. A row with a
known fix is not out of reach, so the design takes the twelve units and IW
to 480 nA, which draws 80 nA more at full scale, and write_error_passives
carries no out_of_reach records.

With the twelve units and the mended weight_hold (cap_n 0.55/1.0, weight_hold,
Hold at the skew corners) ``signoff sim signoff/neuron.toml write --corner
tt,ss_hot,ff_cold,ff_hot,ss_hot_passives --samples 0`` reads the write error
below. The table of the crossing points gives the other points.

.. list-table:: Write with twelve units, schematic with junction areas
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_passives
   * - written from 480 nA, 48 nA (nA)
     - 3.8634
     - 3.9231
     - 3.8353
     - 3.9782
     - 3.9689
   * - its reference (nA)
     - 3.8604
     - 3.9131
     - 3.8339
     - 3.9595
     - 3.9418
   * - write_error_pct
     - 0.078
     - 0.255
     - 0.036
     - 0.472
     - 0.688

The noise on W below is for the noise sizing study. It comes from a .noise
run of one selected synapse on its own weight line, with CLK low, SEL high
and IW at 48 or 480 nA, integrated from 10 kHz to 1 GHz, on the cells and
model lines of each corner's write run above. At ss_hot_passives the same
deck with twelve units and weight_hold before its mend read 77.2 and 89.9 µV,
against the 77.3 and 90.0 µV of the study above.

.. list-table:: Noise on W of one selected synapse, twelve units (µV rms)
   :header-rows: 1

   * - IW
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_passives
   * - 48 nA
     - 71.1
     - 86.1
     - 58.1
     - 76.9
     - 77.1
   * - 480 nA
     - 81.5
     - 98.0
     - 67.0
     - 91.7
     - 88.5

All lie above the 64 µV that the jitter budget takes for a weight, as they
did with ten units, and the noise sizing study takes them up.

Special cases
~~~~~~~~~~~~~

Write one synapse in a low phase. With four selected the line carries about
5 pF and does not settle in 10 µs (finding D12).

Near zero weight MN1 and the mirror carry only a few nanoamperes, so the
mirror takes longer to follow a new weight. The write bench covers 4 nA.

weight_line
-----------

weight_line is the diode that turns IW into the weight voltage for the
synapses. It is twelve nfets of MN1's size, 0.42/18 µm, each with drain and
gate on IW and source on VSS, written as twelve instances so that each
matches MN1 as drawn. MN1 on the same voltage carries a twelfth of IW, so IW
of 0 to 480 nA sets synapse currents of 0 to 40 nA. The diode is as slow as
its smallest current, and the twelve units give it a fifth more gm at every
weight than the ten of the first design, for 3 % more capacitance on the
line. The weight capacitor of one synapse on the line then settles within
1 % in one 10 µs low phase from 480 to 48 nA at every corner and crossing
point, ss with high passives among them (synapse, Write at the crossing of
ss and high passives).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - IW
     - analog input
     - weight current, 0 to 480 nA sunk into the diode, and the weight line
   * - VSS
     - supply
     - ground

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - DIODE0 to DIODE11
     - nfet_01v8
     - 0.42/18
     - drain and gate IW, source and bulk VSS

The generator takes its device from the sink of synapse.py, so the two stay
one size, and it refuses the lengths that the ss model stops on.

integrator
----------

integrator is the integration capacitor of the neuron with its reset switch.
Two cap_mim_m3_1 plates of 22.2 by 22.2 µm in parallel give 2 pF from CAP to
VSS, top plates on CAP and bottom plates on VSS. One plate may be at most
30 µm on a side, so the capacitor takes two plates of the size of the weight
capacitor. The plate length is one parameter that sets every plate, and the
fault integration_cap_short halves it.

A transmission gate ties CAP to VREF while RST is high, which reset_pulse
holds for its pulse after each rising clock edge. RSTB, the complement,
drives the pfet half. Near mid-rail both halves of a standard gate have
body-effect thresholds close to the gate drive, and at 1.62 V and −40 °C a
gate of 6/0.5 nfet_01v8 and pfet_01v8 halves left 280 to 295 mV (finding
D16, the crossing points below the neuron section). The n half is therefore
an nfet_01v8_lvt of 10/0.5 µm and the p half a pfet_01v8 of 4/0.5 µm. Coming
down from VMID + 0.6 V the n half has only about half the supply of gate
drive, and with the 0.8 pF that the neuron's other cells add to CAP it needs
about 10 µm to settle at fs_cold_1v62. Both channels that touch CAP are
0.5 µm long (finding D3).

As the switch opens, each half leaves part of its channel charge and the
charge of its gate overlap on CAP. Each half is drawn as two equal devices,
and its dummy is a third device of the same size with source and drain on
CAP and its gate on the opposite phase, so it takes back half of the charge
of its own half in whichever bin of the kit's models the device falls. The
charge splits evenly between CAP and VREF only when VREF is about as stiff
as CAP. Behind the 1 kΩ of the benches' VDD/2 source, VREF rose as the lvt
half opened and sent more than half of its charge onto CAP, and the switch
left up to 1.57 mV. Six nfet_01v8_lvt gates of 5/5 µm from VREF to VSS,
about 1.1 pF, hold VREF, and the worst residue over the corners and the
crossing points is then 0.104 mV. Without the dummies it was 7.0 mV.

Every drain and source on CAP is a junction, and at 125 °C the junctions set
the leakage of the open switch. The n+ drains of the n half and both sides
of its dummy leak 55.6 pA each to the substrate, 0.22 nA out of CAP, and
the p+ drains of the p half and both sides of its dummy return 18.8 pA each
from the n-well, 75 pA. With these alone cap_leakage read 0.146 nA against
its 0.12 nA (finding D27). The balance pfet, a pfet_01v8 of 9.5/0.5 µm with
source and drain on CAP and gate and bulk on VDD, is always off and returns
73.7 pA through each side, as leak_p balances the weight in weight_hold. Its
channel sees no voltage and its gate is on VDD, so it adds neither channel
leakage nor charge at the switching edges, nor load on RST and RSTB. A p+
junction leaks about three quarters of an n+ junction of the same width
(40.8 against 55.6 pA at 5 µm), so the cell carries 7.83 µm² of p+ diffusion
on CAP against 5.8 µm² of n+. The junction currents come from a study deck
of single off devices with the kit's models, each drain on its own source at
VMID. At 125 °C they move by less than 0.5 % between the process corners,
the supplies and CAP levels from VMID − 0.5 V to VMID + 0.5 V, so the
balance holds at every corner and crossing point at 125 °C. At 27 °C they
are at most 0.01 pA.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - CAP
     - analog
     - integration node, top plates of the capacitor
   * - VREF
     - analog input
     - the reset level, tied to VMID in every bench
   * - RST
     - digital input
     - high closes the reset switch, from reset_pulse
   * - RSTB
     - digital input
     - complement of RST, from reset_pulse
   * - VDD, VSS
     - supply
     - 1.8 V and ground, VSS also the bottom plates

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - resetn0, resetn1
     - nfet_01v8_lvt
     - 5/0.5 each
     - CAP to VREF, gate RST
   * - resetp0, resetp1
     - pfet_01v8
     - 2/0.5 each
     - CAP to VREF, gate RSTB
   * - dummyn
     - nfet_01v8_lvt
     - 5/0.5
     - source and drain CAP, gate RSTB
   * - dummyp
     - pfet_01v8
     - 2/0.5
     - source and drain CAP, gate RST
   * - balance
     - pfet_01v8
     - 9.5/0.5
     - source and drain CAP, gate and bulk VDD, always off
   * - reference0 to reference5
     - nfet_01v8_lvt
     - 5/5 each
     - gate VREF, source, drain and bulk VSS
   * - plate0, plate1
     - cap_mim_m3_1
     - 22.2/22.2
     - top plate CAP, bottom plate VSS, 1.0 pF each at nominal

The nfet bulks are on VSS and the pfet bulks on VDD. The dummies follow the
halves, and the generator rejects a half that does not split into two
devices on the grid, a half, balance device or gate capacitor of the wrong
polarity, a channel on CAP shorter than 0.5 µm, fewer than two plates and
less p+ than n+ diffusion on CAP.

The capacitance follows the kit's MIM corners. The model column is the
capacitor alone from the kit's model. The operating point column is the
whole cell with CAP at VMID and the switch open, from the AC current of a
source on CAP at 100 kHz in a schematic study with the corner models that
signoff uses. It adds 43 to 49 fF of junctions and gate overlaps.

.. list-table:: Capacitance on CAP (pF)
   :header-rows: 1

   * - Corner
     - Model, two plates
     - Operating point, whole cell
   * - tt
     - 1.998
     - 2.044
   * - ss_hot
     - 1.763
     - 1.812
   * - ff_cold
     - 2.247
     - 2.290
   * - ff_hot
     - 2.247
     - 2.295

In the same study, with gmin at 1e-15 S and the switch open, the cell drove
0.28 pA into CAP at VMID at ss_hot and ff_hot and at most 3.7 pA at VMID
± 0.6 V over the four corners, at ss_hot 0.6 V below VMID, where the lvt n
half has 0.6 V across it. 3.7 pA moves CAP by about 20 µV over a high phase.

Reset bench
~~~~~~~~~~~

The integrator_reset bench holds two integrators, one from CAP at
VMID + 0.6 V and one from VMID − 0.6 V, set by an initial condition. Each
has its own reset_pulse on the same clock, with the gate load of one
integrator on RST and RSTB and 8 fF on CLKD for four synapse controls, and
its own 1 kΩ to the ideal VDD/2 source. The clock rises at 100 ns with 1 ns
edges, so each corner's own pulse and edges clear the switch. The bench runs
600 ns, 0.03 of a clock period, at a maximum step of 1 ns and with reltol at
1e-5. At the default 1e-3 the floating CAP and the VMID node drifted by
millivolts after the pulse. The residue of each copy is the distance of CAP
from VMID 20 ns after RST falls through half the supply, so the charge that
the switch leaves as it opens is counted. residue_mv is the larger of the
two. The bench also prints each copy's pulse width at half the supply.

Row reset_residue holds residue_mv to at most 1 mV at every corner (finding
D13), and reset_residue_cold at ss, tt and fs at 1.62 V and −40 °C (finding
D16).

Results
~~~~~~~

Schematic integrator with the extracted reset_pulse, from ``signoff sim
signoff/neuron.toml integrator_reset --samples 0 -j 3``, which runs both
rows. The residues are magnitudes, and every one was negative.

.. list-table:: integrator_reset
   :header-rows: 1

   * - Corner
     - Pulse (ns)
     - From VMID + 0.6 V (mV)
     - From VMID − 0.6 V (mV)
     - residue_mv
   * - tt
     - 100.1
     - 0.043
     - 0.043
     - 0.043
   * - ss_hot
     - 168.6
     - 0.031
     - 0.031
     - 0.031
   * - ff_cold
     - 59.8
     - 0.072
     - 0.073
     - 0.073
   * - ff_hot
     - 91.8
     - 0.099
     - 0.099
     - 0.099
   * - fs_cold_1v62
     - 106.6
     - 0.0009
     - 0.0019
     - 0.0019
   * - ss_hot_passives
     - 168.6
     - 0.028
     - 0.028
     - 0.028
   * - ff_cold_passives
     - 59.8
     - 0.070
     - 0.070
     - 0.070
   * - ss, 1.62 V, −40 °C
     - 128.9
     - 0.019
     - 0.019
     - 0.019
   * - tt, 1.62 V, −40 °C
     - 111.7
     - 0.016
     - 0.016
     - 0.016

The pulse column is the copy from above VMID. The copy from below read
within 0.3 ns of it. At the eleven crossing points, from ``signoff sim
signoff/crossings.toml integrator_reset --corner C --samples 0 -j 3`` with C
the list of the points, residue_mv read 0.0019 mV (fs_cold_1v62) to
0.104 mV (sf_hot_1v98), every residue again negative.

Leakage bench
~~~~~~~~~~~~~

The cap_leakage bench holds CAP with an ideal source and reads the current
that every cell on CAP drives into it with all their switches open. The
weights are written at the operating point and the weight switches open,
the rising clock edge ends the reset, an edge on every input stops its
synapse, and the feedback is off while CLK is high. CAP then sits at VMID,
at VMID + 0.5 V and at VMID − 0.5 V, and the mean current over 1 µs of each
level is printed, signed_vmid_na with its sign, positive into CAP, and
leakage_na, leakage_high_na and leakage_low_na as magnitudes. The bench runs
9.5 µs at a maximum step of 50 ns with gmin at 1e-15 S and Gear integration.
Row cap_leakage holds leakage_na to at most 0.12 nA at ff_hot, the leakage
line of the offset budget (finding D3).

Schematic synapses, integrator, comparator and feedback, from ``signoff sim
signoff/neuron.toml cap_leakage --corner ff_hot,ss_hot,tt,ff_cold --samples
0 -j 3``. The former switch column is the same bench on the cell without
the balance pfet.

.. list-table:: cap_leakage (nA)
   :header-rows: 1

   * - Corner
     - signed_vmid_na, former switch
     - signed_vmid_na
     - leakage_high_na
     - leakage_low_na
   * - tt
     - −0.000015
     - −0.0000015
     - 0.0049
     - 0.00023
   * - ss_hot
     - −0.146
     - +0.0014
     - 0.0030
     - 0.0018
   * - ff_cold
     - +0.0000004
     - +0.0000025
     - 0.737
     - 0.00053
   * - ff_hot
     - −0.146
     - +0.0014
     - 0.085
     - 0.0019

At the crossing points, from ``signoff sim signoff/crossings.toml
cap_leakage --corner C --samples 0 -j 3`` with C the list of the eleven
points, cap_leakage_crossing read as follows.

.. list-table:: cap_leakage at the crossing points (nA)
   :header-rows: 1

   * - Point
     - signed_vmid_na
     - leakage_high_na
     - leakage_low_na
   * - ss_cold_1v62
     - +0.0000019
     - 0.0015
     - 0.00010
   * - ss_cold_1v98
     - +0.0000025
     - 0.0061
     - 0.00056
   * - tt_cold_1v62
     - +0.0000018
     - 0.0051
     - 0.00009
   * - fs_cold_1v62
     - +0.0000016
     - 0.067
     - 0.00009
   * - ff_hot_1v62
     - +0.0014
     - 0.0060
     - 0.0020
   * - ss_hot_passives
     - +0.0014
     - 0.0031
     - 0.0018
   * - ff_cold_passives
     - +0.0000024
     - 0.724
     - 0.00053
   * - sf_hot_1v62
     - +0.0014
     - 0.0032
     - 0.0021
   * - sf_hot_1v98
     - +0.0014
     - 0.0069
     - 0.0019
   * - fs_hot_1v62
     - +0.0014
     - 0.026
     - 0.0018
   * - fs_hot_1v98
     - +0.0014
     - 0.231
     - 0.0019

At VMID CAP takes 1.4 pA at every 125 °C point, the integrator's 0.3 pA
and the rest from the other cells. Above VMID the current out of CAP
reaches 0.74 nA at ff_cold, 0.72 nA at ff_cold_passives and 0.23 nA at
fs_hot_1v98. It is the same with the former switch (0.737 nA at ff_cold),
so it comes from another cell on CAP, and it has not been traced. No row
holds the current away from VMID.

A current I into CAP over the high phase moves CAP by I (T/2)/C, and Dout = 1
is Ifb (T/2)/C on CAP, so the leakage is I/Ifb of full scale whatever C is.
At ff_hot, with the 2.295 pF of the cell above and the 130 nA of the
feedback sink (feedback, Currents and step charge), 1.4 pA moves CAP by
6.1 µV over the 10 µs high phase against 0.57 V of full scale, 1.1e-5 of
full scale. The offset budget's leakage line is 0.1 %, and the measured
line is 0.001 % on the schematic. The former switch's 0.146 nA was 0.11 %.
The extracted CAP net will add the junctions of the wiring.

The neuron's offset bench without mismatch, ``signoff sim
signoff/crossings.toml offset --corner tt,ss_hot,ff_cold,ff_hot --samples 0
-j 2`` (row offset_crossing), read the following.

.. list-table:: Dout at Din = 0, one sample without mismatch
   :header-rows: 1

   * - Switch
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - former, without the balance pfet
     - −0.0026
     - −0.0092
     - −0.0018
     - −0.0072
   * - with the balance pfet
     - +0.0046
     - +0.0036
     - +0.0041
     - +0.0061

Most of the change comes from the operating point from which the bench
starts, not from the leakage over the period. CAP floats there, and the
operating point leaves it where the currents into it cancel. With the former
switch the n+ drains held it 0.74 V (ss_hot) and 0.89 V (ff_hot) below VMID,
and with the balance pfet it sits 0.09 to 0.17 V above VMID at the four
corners. The first reset clears CAP, but in the first microsecond after it
CAP moves by up to 2 mV as the cells on it settle from that state, down with
the former switch and up with the balance pfet. In a study of the same decks
with CAP tied to VMID until 0.5 µs before the first rising edge, Dout read
−0.0020, −0.0044, −0.0014 and −0.0044 with the former switch and −0.0014,
−0.0025, −0.0015 and −0.0027 with the balance pfet at tt, ss_hot, ff_cold
and ff_hot, and CAP drooped 0.55 mV (ss_hot) and 0.48 mV (ff_hot) over the
high phase with the former switch and less than 0.02 mV with the balance
pfet. The residue row covers a start away from VMID after a saturated
period.

Pulse length
~~~~~~~~~~~~

The study of this subsection was run on the former switch of 6/0.5 standard
halves and has not been repeated with the lvt half. The switch relies on the
reset pulse tracking the corner. It conducts least at ss_hot, where the
pulse is longest. The copy from above VMID settles
slowest, because the nfet then has its source on VMID and only half the
supply of gate drive. In a schematic study the reset_pulse was replaced by
an ideal pulse with 1 ns edges and an exact complement on RSTB. With a 50 ns
pulse at ss_hot, the lower limit of the reset_width row, the bench read
74.6 mV from above VMID and 3.0 mV from below. Over ideal pulses of 50, 60,
70, 80, 100 and 120 ns, the shortest that met 1 mV lies between 70 and 80 ns
at tt, between 100 and 120 ns at ss_hot and between 50 and 60 ns at ff_cold,
and ff_hot met it at 50 ns. ff_cold has the least margin, its 59.8 ns pulse
less than 10 ns longer than it needs.

The gate loads of the switch with its dummies come from the AC current at
100 kHz of a source on RST or RSTB, with the switch open and closed and CAP
and VREF at VMID, in a study deck of the cell with the corner models that
signoff uses, at the four corners, the project's three corners and the
crossing points. RST carries 16 fF with the switch open and 41 fF with it
closed at tt, and at most 44 fF (ff_cold), close to the 42 fF of the n
half's 5 µm² of channel at about 8.4 fF/µm² of gate oxide. RSTB carries 12
to 25 fF at tt and at most 27 fF (ff_cold). The balance pfet's gate is on
VDD, so the switch carries the loads it had before. Driven together over the
whole swing in 1 ns, RST takes 17 to 21 fF times the supply in charge and
RSTB 12 to 14 fF, less than the closed switch's figure because the n half's
channel forms over only part of the swing. The reset, window, two_edges and
synapse_current benches load RST and RSTB with 45 fF each, and there the
pulse reads 58.2 ns at ff_cold, from ``signoff sim signoff/neuron.toml reset
--samples 0 -j 2``. In the integrator's own bench, where the real switch is
the load, it reads 59.8 ns.

The p half and its dummy at 5/0.5 µm, the starting point of finding D27,
read 0.058 nA on cap_leakage at ff_hot, and with a balance pfet of
3.5/0.5 µm 0.0014 nA, but they raised the loads to 49 fF on RST (ff_cold)
and 39 fF on RSTB (ss_cold_1v98). With 50 fF on both, synapse_window still read at
most 7.3 ns, but two_edges read 52.5 ns at ss_hot against the 50 ns of its
row, where it reads 47.8 ns at 45 fF and 44.7 ns at 30 fF (``signoff sim
signoff/neuron.toml two_edges --corner ss_hot --samples 0`` at each load). A
heavier RST shortens the windows of the schematic synapse, so the balance is
drawn as a separate device.

comparator
----------

comparator is the two-stage open-loop comparator of the charge-and-discharge
neuron paper, Fig. 8 b, which tells the sign of CAP against VMID. The first
stage is a standard nfet_01v8 pair, CAP and VMID on its gates, on a tail of
15 wide nfet units. Its loads are a pfet_01v8_lvt mirror with a 1/8 µm lvt
diode shunting each output, which holds the stage's gain near 27 so that
FIRST leaves the side where the last input held it quickly. The second stage
is a pfet_01v8_lvt pair that compares FIRST with MIRROR into an nfet mirror,
on a tail of 7 wide pfet units. Because the second stage compares the two
outputs of the first, its trip point is where the first stage balances at
every corner, with no replica of the load. Two inverters give a full-swing
COMP, high while CAP is above VMID. In the neuron NBIAS is the IBIAS net of
the bias cell.

The tails are counts of a unit of the comparator's own, W 10 L 2 in both
polarities, ten times the bias cell's unit at the same current density. Ten
of the bias cell's nfet units on NBIAS sink 400 nA from a pfet diode of one
wide unit on SECOND_BIAS, which biases the second tail. One wide pfet unit
on SECOND_BIAS feeds an nfet diode of one wide unit on FIRST_BIAS, which
biases the first tail. Each tail thus mirrors a diode of its own unit, and
each current is a count of equal units (finding D21). The only drains on
NBIAS are those of the ten reference units on the diode node SECOND_BIAS,
so no drain that swings sits on NBIAS and NBIAS needs no decoupling.

The wide unit replaces 170 devices of the bias cell's unit, a first tail of
120 and a second of 50 on a bias line of two units, which took about a third
of every neuron run, because Magic extracts every finger as a device of its
own. A few wide fingers mirrored from the narrow diode did not serve, since
the kit's models are binned by W. As 4 fingers of W = 30 the first tail
carried 26 to 61 % more than its 120 units, as 5 fingers of W = 10 the
second tail 74 to 84 % less than its 50 units, and comparator_delay read
134 ns at ff_hot (finding D26). With junction areas on every device the
design of 120 and 50 units read 109.6 ns at ss_hot, 109.1 ns at ff_hot and
120.2 ns at fs, 1.98 V, 125 °C, 11 ns of it the drain junctions of the 50/2
pair (finding D28). The schematic is now held to 100 ns, which leaves 20 ns
of the 120 ns row for the wiring of the layout, and the tails of 15 and 7
wide units, 6.1 and 2.9 µA at tt, meet it at every corner and crossing
point. Tails of 14 and 7 or of 15 and 6 units read 97.2 ns at fs, 1.98 V,
125 °C, and tails of 13 and 6 units 104.8 ns there, in study runs of the
comparator bench's deck with the netlist swapped.

The comparator was redesigned in the crossings issue, because the former
design of an nfet_01v8_lvt pair with pfet_01v8 loads and a pfet
common-source second stage found no output edge in its step cases at ss,
1.62 V, −40 °C (finding D17). There the pfet_01v8 thresholds are about
1.07 V, the load diode took 1.27 V and left the pair 0.06 to 0.10 V from
drain to source, and the second stage swung only from 0.04 to 0.49 V.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - CAP
     - analog input
     - integration node
   * - VMID
     - analog input
     - analog ground, VDD/2, the reference
   * - NBIAS
     - analog input
     - gate of the bias cell's IBIAS diode, 40 nA per unit of W 1 L 2
   * - COMP
     - digital output
     - high while CAP is above VMID
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - input_cap, input_vmid
     - nfet_01v8
     - 50/2
     - input pair, gates CAP and VMID, sources on TAIL
   * - tail0 to tail14
     - nfet_01v8
     - 10/2 each
     - TAIL to VSS, gate FIRST_BIAS
   * - load_diode, load
     - pfet_01v8_lvt
     - 10/8
     - mirror load, diode on MIRROR, output FIRST
   * - shunt_mirror, shunt_first
     - pfet_01v8_lvt
     - 1/8
     - diodes on MIRROR and FIRST
   * - reference0 to reference9
     - nfet_01v8
     - 1/2 each, the bias cell's unit
     - SECOND_BIAS to VSS, gate NBIAS
   * - second_diode0
     - pfet_01v8
     - 10/2
     - diode on SECOND_BIAS
   * - first_feed0
     - pfet_01v8
     - 10/2
     - VDD to FIRST_BIAS, gate SECOND_BIAS
   * - first_diode0
     - nfet_01v8
     - 10/2
     - diode on FIRST_BIAS
   * - second_tail0 to second_tail6
     - pfet_01v8
     - 10/2 each
     - VDD to SECOND_TAIL, gate SECOND_BIAS
   * - second_first, second_mirror
     - pfet_01v8_lvt
     - 4/1
     - second pair, gates FIRST and MIRROR, drains SECOND and RETURN
   * - return_diode, return
     - nfet_01v8
     - 2/2
     - nfet mirror, diode on RETURN, output SECOND
   * - first_inverter_n, first_inverter_p
     - nfet_01v8, pfet_01v8
     - 0.42/1, 0.42/1
     - SECOND to INVERTED
   * - output_inverter_n, output_inverter_p
     - nfet_01v8, pfet_01v8
     - 0.42/0.35, 0.42/0.5
     - INVERTED to COMP

Every device is one finger, and each carries the junction areas of the
kit's xschem symbols. The counts of the reference, both diodes, the feed
and both tails are parameters of neuron.comparator.

At ss, 1.62 V, −40 °C with CAP at VMID the tail units leave TAIL at 0.17 V,
against 37 mV that each unit needs in saturation, so the standard pair
works there in weak inversion. This is from a study operating point of the
schematic with signoff's model header for that point. The comparator puts
0.20 to 0.78 pF on CAP between VMID − 0.7 V and VMID + 0.7 V and 0.65 pF at
its trip point. Its input noise integrated up to the first stage's
bandwidth of 3 to 4 MHz is 0.066 mV at tt and 0.059 mV at ss, −40 °C, inside
the 0.15 mV of the jitter budget. These figures come from study decks of a
review of the design with tails of 120 and 50 units, not from a bench of
the project, and have not been repeated with the wider tails. The generator
refuses a pfet_01v8_lvt from 0.545 to 0.55 µm wide and 0.85 µm or longer,
where the kit's ff model has a negative Pclm and ngspice stops.

Benches
~~~~~~~

The comparator bench runs seven comparators, each on its own bias cell with
IBIAS from an ideal 1 µA source and its own 1 kΩ from an ideal VDD/2 source
for VMID, so that no copy's edges reach another through NBIAS or VMID. CAP
is an ideal source on top of the VDD/2 source. It starts from the settled
operating point and runs 2.1 µs at a maximum step of 1 ns.

.. list-table:: Comparator bench cases
   :header-rows: 1

   * - Case
     - CAP - VMID
     - Figure
   * - ramp up
     - −60 mV, from 0.1 µs a 0.06 V/µs ramp crossing zero at 1.1 µs
     - ramp_up_delay_ns
   * - step up
     - −1 mV, to +1 mV in 1 ns at 1.1 µs
     - step_up_delay_ns
   * - ramp down
     - +60 mV, from 0.1 µs a −0.06 V/µs ramp crossing zero at 1.1 µs
     - ramp_down_delay_ns
   * - step down
     - +1 mV, to −1 mV in 1 ns at 1.1 µs
     - step_down_delay_ns
   * - supply copies
     - 0, +0.3 V and −0.3 V, each on its own VDD source
     - supply_rest_ua, supply_above_ua, supply_below_ua

Each delay runs from CAP crossing VMID to COMP crossing half the supply in
the direction of the input, and delay_ns is the largest of the four. A
comparator resting at CAP = VMID sits on the side of its own offset, and a
step towards that side never switches COMP, so each step case starts 1 mV
on the far side of VMID and ends 1 mV past it. With a systematic offset
near 1 mV one of the steps would end at the threshold and COMP would not
switch. The supply copies print the mean current of the comparator alone.

The comparator_offset bench sweeps CAP from 25 mV below to 25 mV above VMID
in steps of 2 mV with .dc on one bias cell, sweeps again in steps of
0.1 mV over 2 mV on either side of the first crossing and in steps of 10 µV
over 0.1 mV on either side of the second, and prints offset_mv, CAP − VMID
where COMP crosses half the supply. A comparator that does not cross within
the sweep prints no figure. Under signoff's HSPICE compatibility ngspice
finds every point of a dc sweep as a new operating point, which is why the
sweep is split in three.

The tail currents come from a study deck that is no bench of signoff,
``python3 -m neuron.benches comparator_tails build/benches/comparator_tails.sp``.
It puts one comparator on its bias cell, IBIAS from an ideal 1 µA source and
CAP at VMID, and prints at the operating point each tail's current read
through the pair that it feeds (first_tail_ua, second_tail_ua), the current
of one unit of each tail (first_unit_ua, second_unit_ua) and of one unit of
each diode (nfet_diode_ua, pfet_diode_ua). It reads the transistors inside
the kit's device subcircuits, so it needs the schematic netlist and a model
header in front of it. The comparator tests run it with the kit's corner
models at the four corners and compare each tail with its count times the
current of one of its units, to 1 %, which a count one unit off (7 % of the
first tail) or a factor of 2 breaks. The same tests hold each tail unit
within 10 % of its diode's unit and the pfet diode within 15 % of ten bias
units, 400 nA.

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - comparator_delay
     - comparator.delay_ns
     - at most 120 ns at every corner (finding D7)
   * - comparator_delay_cold
     - comparator.delay_ns
     - at most 120 ns at ss, tt and fs at 1.62 V and −40 °C (finding D17)
   * - comparator_offset
     - comparator_offset.offset_mv
     - σ of 30 mismatch samples at most 1 mV at tt, the comparator's share
       of the offset budget

The schematic with junctions is held to 100 ns at every corner and
crossing point, a design target inside the 120 ns of the rows that leaves
room for the wiring of the layout.

Results
~~~~~~~

Schematic figures with junction areas, from ``signoff sim
signoff/crossings.toml comparator --corner
tt,ss_hot,ff_cold,ff_hot,fs_cold_1v62,ss_hot_passives,ff_cold_passives,ss_cold_1v62,ss_cold_1v98,tt_cold_1v62,ff_hot_1v62,sf_hot_1v62,sf_hot_1v98,fs_hot_1v62,fs_hot_1v98
--samples 0 -j 3``, which runs comparator_delay at each point and
comparator_delay_cold at each point at 1.62 V and −40 °C.

.. list-table:: Comparator bench at the four corners, schematic (ns and µA)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - ramp_up_delay_ns
     - 77.2
     - 91.1
     - 65.1
     - 83.1
   * - step_up_delay_ns
     - 69.2
     - 83.2
     - 59.1
     - 85.1
   * - ramp_down_delay_ns
     - 69.0
     - 82.0
     - 58.1
     - 75.0
   * - step_down_delay_ns
     - 65.1
     - 79.0
     - 54.1
     - 66.1
   * - delay_ns
     - 77.2
     - 91.1
     - 65.1
     - 85.1
   * - supply_rest_ua, CAP at VMID
     - 10.30
     - 10.31
     - 10.53
     - 11.33

.. list-table:: Comparator bench at the crossing points, schematic
   :header-rows: 1

   * - Point
     - delay_ns
     - Largest case
     - supply_rest_ua
   * - fs_cold_1v62
     - 79.1
     - ramp up
     - 8.79
   * - ss_hot_passives
     - 91.1
     - ramp up
     - 10.31
   * - ff_cold_passives
     - 65.1
     - ramp up
     - 10.53
   * - ss_cold_1v62
     - 79.2
     - ramp up
     - 8.72
   * - ss_cold_1v98
     - 73.1
     - ramp up
     - 10.12
   * - tt_cold_1v62
     - 74.0
     - ramp up
     - 8.83
   * - ff_hot_1v62
     - 84.1
     - ramp up
     - 10.63
   * - sf_hot_1v62
     - 81.2
     - ramp up
     - 10.64
   * - sf_hot_1v98
     - 80.1
     - ramp up
     - 11.35
   * - fs_hot_1v62
     - 92.1
     - ramp up
     - 10.30
   * - fs_hot_1v98
     - 94.1
     - step up
     - 10.98

comparator_delay_cold reads 79.2 ns (ss), 74.0 ns (tt) and 79.1 ns (fs) at
1.62 V and −40 °C. The largest delay anywhere is 94.1 ns, in the step up at
fs, 1.98 V, 125 °C, where the design of 120 and 50 units read 120.2 ns. The
ramp delays run from 58.1 ns (ff_cold, ramp down) to 92.1 ns (fs_hot_1v62,
ramp up), from which the charge step of the feedback source is sized
(feedback, Charge step). The comparator draws 8.7 to 11.4 µA with CAP at
VMID, 3.1 µA more than the design of 120 and 50 units at tt (7.16 µA). By
count the tails gain 1.2 and 0.8 µA, and the two bias lines take 0.8 µA
against 80 nA.

.. list-table:: Tail currents, study deck comparator_tails on the schematic (µA)
   :header-rows: 1

   * - Current
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - first tail, through the input pair
     - 6.08
     - 6.16
     - 6.12
     - 6.75
   * - one unit of the first tail
     - 0.405
     - 0.410
     - 0.408
     - 0.450
   * - one unit of the nfet diode
     - 0.420
     - 0.421
     - 0.427
     - 0.447
   * - second tail, through the second pair
     - 2.86
     - 2.87
     - 2.89
     - 3.04
   * - one unit of the second tail
     - 0.409
     - 0.410
     - 0.413
     - 0.435
   * - one unit of the pfet diode
     - 0.419
     - 0.419
     - 0.425
     - 0.442

Each tail equals its count times its unit to 0.05 %. The tail units carry
2 to 4 % less than their diodes at three corners, because TAIL and
SECOND_TAIL sit closer to their rails than the diodes' drains, and 0.6 %
more at ff_hot. The pfet diode carries 5 to 11 % more than ten bias units,
because the reference units' drains sit higher than the IBIAS diode's
(bias).

The neuron's supply at Din = +1 with this comparator reads 11.77 µA (tt),
11.87 µA (ss_hot), 10.96 µA (ff_cold) and 12.70 µA (ff_hot), and 10.54 to
12.67 µA at the other corners of signoff/neuron.toml and the crossing
points, against 15 µA, from ``signoff sim signoff/crossings.toml supply
--corner`` with the same fifteen points and ``--samples 0 -j 3``. The
neuron section's results, from the run before the wider unit, read 8.45 to
9.88 µA at the four corners.

On CI's 30 samples the offset row reads a σ of 0.589 mV (``signoff sim
signoff/neuron.toml comparator_offset -j 3``), and on 300 samples of another
draw 0.655 mV (``signoff sim signoff/neuron.toml comparator_offset --seed
20261224 --samples 300 -j 3``), inside the 0.9 mV that leaves margin on the
1 mV row. The design of 120 and 50 units read 0.609 mV on CI's samples, and
the design before the crossings issue 1.007 mV (30 samples) and 0.985 mV
(300 samples) with ``--seed 20261224``.

The comparator of 49 devices costs less time than the former 172. The
decks that signoff wrote at tt were run again with ngspice alone on a
machine shared with other work, alternating the former and the new
netlists. One run of the comparator bench took 60 to 96 s of CPU with the
former netlist and 11 to 14 s with the new one (three pairs), and one run
of the neuron's offset bench a median of 15.1 s against 12.1 s (five
pairs).

Special cases
~~~~~~~~~~~~~

A dc sweep of CAP from VSS to VDD at each corner, run as a study deck with
the kit's corner models outside signoff, gave COMP at VSS from VSS to 5 mV
below VMID and at VDD from 5 mV above VMID to 30 mV below VDD, so the
comparator reads the whole swing of CAP that the synapses reach. The sweep
was run on the design before the crossings issue and has not been repeated.

The schematic carries the junction areas of every device but none of the
wiring. On the extracted cell the wires add to TAIL, FIRST and SECOND, and
the delay will grow, which the 20 ns between the design target and the row
leave room for.

bias
----

bias takes the IBIAS reference current of 1 µA into a diode of 25 nfet
units and gives the gate voltage of that diode on the IBIAS net to the
comparator and the feedback, whose current devices mirror it. Three more
nfet units on IBIAS sink 120 nA from a pfet diode of three units, whose gate
PBIAS sets the feedback source. A unit is 1/2 µm in both polarities, so one
unit of either on its gate carries about 40 nA. The IBIAS net carries no
decoupling, because no drain that swings sits on it since the comparator
was redesigned (comparator).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - IBIAS
     - analog input
     - 1 µA reference current into the diode, and the nfet bias voltage of
       the comparator and the feedback
   * - PBIAS
     - analog output
     - pfet bias voltage of the feedback source
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - DIODE0 to DIODE24
     - nfet_01v8
     - 1/2
     - drain and gate IBIAS
   * - SINK0 to SINK2
     - nfet_01v8
     - 1/2
     - PBIAS to VSS, gate IBIAS
   * - PDIODE0 to PDIODE2
     - pfet_01v8
     - 1/2
     - drain and gate PBIAS, source VDD

.. list-table:: Bias voltages at IBIAS of 1 µA, study operating point of the schematic
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - IBIAS (V)
     - 0.518
     - 0.452
     - 0.560
     - 0.409
   * - VDD − PBIAS (V)
     - 0.939
     - 0.778
     - 1.048
     - 0.754
   * - one pfet unit on PBIAS, drain at 0.9 V (nA)
     - 42.4
     - 42.2
     - 43.1
     - 44.8

A unit on IBIAS or PBIAS carries a few percent more than a diode unit,
because its drain sits higher than the diode's. The feedback section gives
the currents that reach CAP.

feedback
--------

feedback removes the integrated charge from CAP while the clock is low and
makes OUT (the charge-and-discharge neuron paper, section IV.C, feedback
circuit). Its source, three pfet units on PBIAS, and its sink, three nfet
units on NBIAS, mirror the 120 nA of the bias cell. Each is steered by a
pair of switches, to CAP while it runs and to VMID while it is idle, so its
output device stays in saturation and the open switch on CAP sees almost no
voltage.

The sign latch, a library latch that is transparent while CLK is high,
copies COMP to SIGN, so SIGN follows the comparator through the high phase
and holds its state at the falling edge. While CLK is low the feedback
drives CAP back toward VMID, with the sink while SIGN is high and with the
source while it is low. A stop latch of three nor2 gates is held clear while
CLK is high. While CLK is low it is set by level whenever COMP differs from
SIGN, and once set it turns the feedback off and flips OUT. Its set input
sees the clock through the clock inverter and three more inverters, so it is
released four gate delays after the sign latch closes, once SIGN holds the
latched level. A comparator edge that comes just after the falling edge
leaves COMP different from SIGN, and the latch sets as soon as it may
(second review, case 2).

While CLK is low OUT is SIGN exclusive-or the stop latch, so it keeps the
latched sign until the stop latch sets, and tout is the time from the
falling edge to the edge of OUT. While CLK is high OUT shows COMP, the sign
that the falling edge will latch, so a following neuron on the inverted
clock, which samples OUT at its rising edge, sees the new sign (second
review, case 1). At the rising edge SIGN takes the comparator state about
1 ns after the stop latch clears, so the exclusive-or pulses there. A third
term of OUT, COMP and the exclusive-or, holds OUT while the other two change
places, so OUT does not pulse.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - CAP
     - analog
     - integration node
   * - VMID
     - analog input
     - analog ground, VDD/2, takes the idle currents
   * - COMP
     - digital input
     - comparator output, high while CAP is above VMID
   * - CLK
     - digital input
     - clock
   * - NBIAS
     - analog input
     - gate of the sink units, the IBIAS net of the bias cell
   * - PBIAS
     - analog input
     - gate of the source units, from the bias cell
   * - SIGN
     - digital output
     - sign latch output
   * - OUT
     - digital output
     - time-encoded output
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Control, the truth table of the paper's Fig. 9
   :header-rows: 1

   * - CLK
     - Stop latch
     - SIGN
     - FPUP\_
     - FPDN
     - OUT
   * - high
     - held clear
     - follows COMP
     - high
     - low
     - COMP
   * - low
     - clear
     - high, held
     - high
     - high, sinking
     - high
   * - low
     - clear
     - low, held
     - low, sourcing
     - low
     - low
   * - low
     - set
     - held
     - high
     - low
     - not SIGN

FPUP and FPDN\_ are the complements of FPUP\_ and FPDN and close the VMID
branches. The stop latch stays set for the rest of the low phase, so COMP
returning to the sign after the crossing does not restart the feedback.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Model
     - W/L (µm)
     - Connection
   * - MPF0 to MPF2
     - pfet_01v8
     - 1/2
     - source units, gate PBIAS, drain SOURCE
   * - MNF0 to MNF2
     - nfet_01v8
     - 1/2
     - sink units, gate NBIAS, drain SINK
   * - PCAP, PMID
     - pfet_01v8
     - 0.42/0.5
     - SOURCE to CAP, gate FPUP\_, and SOURCE to VMID, gate FPUP
   * - NCAP, NMID
     - nfet_01v8
     - 0.42/0.5
     - SINK to CAP, gate FPDN, and SINK to VMID, gate FPDN\_
   * - CDOWN, CUP
     - cap_mim_m3_1
     - 2.52/2.52
     - top plate CAP, bottom plates DOWN and UP, 14.3 fF each
   * - CDOWNB, CUPB
     - cap_mim_m3_1
     - 2/2
     - top plate CAP, bottom plates DOWNB and UPB, 9.2 fF each
   * - control
     - library inverter, nand2, nor2 and latch
     - default sizes
     - 30 gates, the sign and stop latches, the steering controls, OUT and
       the step drivers

The units are the bias cell's units, read from neuron.bias, repeated
instances rather than a multiplier. Every channel on CAP is 0.5 µm long.

Charge step
~~~~~~~~~~~

The comparator's delay after the 0.06 V/µs feedback ramp crosses VMID adds
to tout. At the falling edge the cell moves a fixed charge onto CAP in the
direction of the feedback, down while SIGN is high and up while it is low,
so that CAP crosses VMID that much earlier. The charge is Ifb times the
comparator's ramp delay, one parameter, step_charge. The comparator of wide
units gives ramp delays of 58 to 92 ns over the corners and crossing points
(comparator, Results), so step_charge is 9.0 fC, Ifb of 120 nA times 75 ns,
the middle of that range. The former step of 8.4 fC, Ifb times 70 ns, was
sized from ramp delays of 56 to 92 ns on schematics without junction areas.
With the areas the comparator of 120 and 50 units read 80 to 110 ns, and
the wider tails brought the delays back to the range of 58 to 92 ns.

The smallest cap_mim_m3_1 plate, 2 µm on a side, moves 16.6 fC at full
swing, twice the step, and a gate that swings to VMID only would make the
charge follow VMID rather than the supply. An nfet gate on CAP would make the
charge depend on its threshold, which moves with the corner. Each step
therefore drives a plate of 2.52 µm one way and a plate of 2 µm the other,
and the charge is the full swing times the difference of the two, 9.02 fC at
the typical corner. The large plate's side follows from step_charge, and any
charge from zero can be
set. Both drivers return to rest at the rising edge, while the reset pulse
holds CAP at VMID. The four plates add 47 fF to CAP.

With the step of 9.0 fC and the comparator of wide units the neuron reads
as below, offset without mismatch from ``signoff sim signoff/crossings.toml
offset --corner
tt,ss_hot,ff_cold,ff_hot,fs_cold_1v62,ss_hot_passives,ff_cold_passives
--samples 0 -j 3`` and full scale from ``signoff sim signoff/neuron.toml
fullscale --samples 0 -j 3``. The first command runs offset_cold at each
corner at 1.62 V and −40 °C as well, and it reads +0.0013 to +0.0021 there.

.. list-table:: Neuron at Din = 0 and at full scale with the step of 9.0 fC, schematic
   :header-rows: 1

   * - Corner
     - offset.dout
     - dout_fs
     - cap_swing (V)
   * - tt
     - −0.0015
     - 1.00000
     - 0.655
   * - ss_hot
     - −0.0076
     - 1.00000
     - 0.710
   * - ff_cold
     - −0.0015
     - 1.00000
     - 0.591
   * - ff_hot
     - −0.0065
     - 0.99999
     - 0.589
   * - fs_cold_1v62
     - +0.0017
     - 1.00000
     - 0.655
   * - ss_hot_passives
     - −0.0065
     - 1.00000
     - 0.585
   * - ff_cold_passives
     - −0.0013
     - 1.00000
     - 0.730

With 30 mismatch samples at each of the four corners the offset row reads
−0.0108 (ss_hot) to +0.0042 (tt) (``signoff sim signoff/neuron.toml offset
-j 3``). At 125 °C Dout at Din = 0 lies 0.005 to 0.006 below the other
corners. Finding D27 traced a shift of that kind at ss_hot to the junction
leakage on CAP, and it was not studied again here.

Currents and step charge
~~~~~~~~~~~~~~~~~~~~~~~~

The currents below come from a 3 µs transient of the schematic with the
bias cell at IBIAS of 1 µA, COMP held high or low, and CAP held by a voltage
source at VMID, or 0.6 V from it on the side that the feedback drives back,
averaged from 1 to 2 µs after the falling edge. For the step charge CAP is
held at VMID by an ideal switch until 20 ns before the falling edge and then
left on a 100 pF capacitor, and the charge is the change of CAP from 5 ns
before to 50 ns after the edge, times 100 pF, less Ifb times the time the
feedback ran, with Ifb read from the slope of CAP from 50 ns to 1.05 µs
after the edge. It includes the charge that the closing switch on CAP takes
from it. Both were study runs outside signoff, with the same model header of
the kit's corners that signoff uses.

The step charge was measured again on the plates of 2.52 µm. The same study
deck on the former plates of 2.485 µm gave the former figures back within
0.1 fC, and the step grew by 0.5 fC (ss_hot) to 0.9 fC (ff_cold), against
0.67 fC by hand at the typical corner. The currents were not run again,
because the feedback's units and the bias cell are unchanged, and the
slopes of the step study agree with them within 0.2 nA.

.. list-table:: Feedback currents (nA) and step charge (fC), schematic
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - sink, CAP at VMID
     - 127.9
     - 126.0
     - 130.6
     - 130.0
   * - source, CAP at VMID
     - 126.8
     - 126.7
     - 128.9
     - 134.3
   * - sink, CAP 0.6 V above VMID
     - 130.5
     - 127.6
     - 135.2
     - 134.6
   * - source, CAP 0.6 V below VMID
     - 126.9
     - 126.7
     - 128.9
     - 134.4
   * - step charge, down
     - 8.7
     - 6.6
     - 11.1
     - 10.9
   * - step charge, up
     - 8.9
     - 6.8
     - 11.4
     - 11.3

Ifb is 5 to 13 % above 120 nA. The IBIAS diode of the bias cell has 0.52 V
across it at the typical corner, where the sink units and the bias cell's
pfet reference have about 0.9 V, and the 2 µm channels carry that much more
current. The step charge follows the supply and the MIM corner, so it is
smallest at ss_hot, where the comparator is slowest.

Late edge bench
~~~~~~~~~~~~~~~

The late_edge bench holds four feedback cells on one bias cell, IBIAS from
an ideal 1 µA source and VMID from an ideal VDD/2 source behind 1 kΩ. Each
CAP is an ideal 2 pF capacitor, held by an ideal switch 0.1 mV from VMID and
released so that 40 nA, one synapse at full weight, ramps it through VMID
until the falling clock edge. The comparator of each case compares CAP with
VMID and shows its decision 60 ns later through a digital delay, so its edge
lands 5 ns before or 5 ns after the falling edge, rising in two cases and
falling in two, and it still answers the feedback that drives CAP back. The
bench runs one period from an operating point with CLK high, at a maximum
step of 20 ns and 1 ns from 120 ns before to 150 ns after the falling edge,
with 100 ps edges on CLK and COMP.

A miss is a case in which OUT at 10 ns before the rising edge is still at
the level of SIGN, read in the middle of the low phase. misses counts them
and row late_edge holds the count at zero at every corner. The bench also
prints each comparator edge and each flip time, the time for which OUT keeps
the latched level after the falling edge, read as the integral of OUT, so a
case without an edge reads the whole low phase without a failed measure.

Results
~~~~~~~

From ``signoff sim signoff/neuron.toml late_edge --corner C`` for each
corner, on the schematic of feedback and bias.

.. list-table:: Late edge bench, schematic (ns)
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - COMP rises 5 ns before, COMP edge
     - −4.69
     - −4.75
     - −4.69
     - −4.69
   * - COMP rises 5 ns before, OUT flips
     - 62.6
     - 63.8
     - 61.8
     - 62.0
   * - COMP rises 5 ns after, COMP edge
     - 5.31
     - 5.25
     - 5.31
     - 5.31
   * - COMP rises 5 ns after, OUT flips
     - 7.8
     - 8.8
     - 6.9
     - 7.1
   * - COMP falls 5 ns before, COMP edge
     - −4.69
     - −4.75
     - −4.69
     - −4.69
   * - COMP falls 5 ns before, OUT flips
     - 64.4
     - 66.0
     - 63.2
     - 63.5
   * - COMP falls 5 ns after, COMP edge
     - 5.31
     - 5.25
     - 5.31
     - 5.31
   * - COMP falls 5 ns after, OUT flips
     - 7.2
     - 8.0
     - 6.6
     - 6.8
   * - misses
     - 0
     - 0
     - 0
     - 0

With the edge before the falling edge the sign latch holds the new sign,
the step moves CAP back across VMID at once, and OUT flips when the
comparator answers 60 ns later. With the edge after it the latch holds the
old sign, COMP differs from it 5 ns after the edge, and OUT flips 1.3 to
3.6 ns after COMP. A study outside signoff ran the same bench with comparator edges placed
from 3 ns before to 3 ns after the falling edge, measured at −2.7 to
+3.3 ns, in both directions, at the four corners, and counted no miss.
Edges 2.6 ns or more before the falling edge latched the new sign and edges
after it the old one. Edges 0.6 to 0.7 ns before it latched either, and OUT
then flipped within 3.5 ns of the falling edge or when the comparator
answered.

Each corner takes about 12 s of one core.

Special cases
~~~~~~~~~~~~~

The stop latch sets on any difference of COMP from SIGN while CLK is low,
so a comparator glitch in the low phase before CAP reaches VMID stops the
feedback early and shortens tout. The comparator must give clean levels
while it is away from its threshold.

A study run of the late_edge bench 300 ns past the rising edge held OUT
within 0.11 V of its level over the rising edge at every corner. With OUT
taken straight from the exclusive-or, as first drawn, the same run read
pulses of 0.3 to 1.4 ns there, longest at ss_hot.

The cell is not laid out yet, so late_edge is met on the schematic only.

Sign-off run time
-----------------

CI must end within 60 minutes on a machine that may have two cores, and the
run-cost issue asks for at most 30. The runs below are whole ``.ci/run``
runs in a fresh clone of main with an empty HOME, pinned with ``taskset`` to
two cores of an 8-core build machine on 2026-12-25, while other work used
some of the other cores. Wall times come from the log, and the last two runs
were also timed by ``/usr/bin/time``.

.. list-table:: Two-core runs of ``.ci/run``
   :header-rows: 1

   * - Commit
     - Whole run
     - Tests
     - Neuron spec
     - Neuron faults
     - Primitives spec
   * - d0ca2f7, default solver
     - 3674 s
     - 305 s
     - 2525 s
     - 795 s
     - 13 s
   * - dd8ecdf, KLU
     - 2479 s
     - 280 s
     - 1692 s
     - 463 s
     - 12 s
   * - efbec41, short forms
     - 1399 s
     - 177 s
     - 1048 s
     - 140 s
     - 10 s
   * - 2774079, three offset sweeps
     - 1400 s
     - 103 s
     - 1045 s
     - 219 s
     - 10 s

Tests is the time pytest gives for its 600 tests in the first two runs and
607 in the last two, which run on two workers with pytest-xdist. All four ended with
SIGNOFF OPEN for the neuron, every failure on signoff/pending, and SIGNOFF
PASS for the primitives. The run of commit 2774079 took 23 min 20 s with
2630 CPU seconds, 1.88 cores busy on average. It spent 124 s on the
packages, the build, the ring check and the tests, 1263 s in the neuron's
sign-off and 11 s in the primitives'. Its fault copies took 219 s against
140 s in the run before with the same benches, stop_latch_ignored's four
window runs 140 s against 72 s, which is the spread of the machine.

The schematic junctions issue added five corners to signoff/neuron.toml,
ff_cold_passives and the four skew points, where every row without a list of
corners now runs, and the residue bench runs at two more points. The
comparator of wide units has 49 devices where it had 172. In the run of
commit d0ca2f7 a comparator bench run took 15.0 s and an offset run 9.7 s on
average, against 57.6 s and 11.2 s in the sign-off run of the crossings
issue. That run came to 61.2 minutes, past CI's hour. With KLU,
``options = "klu"`` under [spice] in both configurations, the next came to
41.3 minutes. A residue run at tt took 170 s with KLU and 225 s without on
one core each, 1.32 times faster, and ``signoff sim signoff/neuron.toml``
with every bench at tt gave every row's figure within 3.1e-6 of the run
without KLU at tt, the largest change that of chain (0.0018857 against
0.0018826), and offset within 4.1e-7 over its 30 samples. The short forms
below and the three offset sweeps of the comparator brought the run to
23.3 minutes.

Each bench's time below is the sum over its runs of the time from the
writing of the run's deck to the last line of its log. signoff runs two at
a time, so in the run of commit 2774079 the sum, 2056.1 s, is 1.97 times the
1045 s of the spec check. The share is that of the run of commit 2774079.

.. list-table:: Bench times of the neuron's sign-off, runs of commits dd8ecdf and 2774079
   :header-rows: 1

   * - Bench
     - Runs
     - dd8ecdf (s)
     - 2774079 (s)
     - Share
   * - residue
     - 9
     - 649.7
     - 543.0
     - 26.4 %
   * - offset
     - 123
     - 655.6
     - 456.2
     - 22.2 %
   * - droop
     - 2
     - 338.4
     - 204.0
     - 9.9 %
   * - chain
     - 4
     - 278.0
     - 167.5
     - 8.1 %
   * - comparator
     - 14
     - 151.4
     - 120.8
     - 5.9 %
   * - late_edge
     - 11
     - 162.1
     - 89.6
     - 4.4 %
   * - window
     - 4
     - 456.5
     - 87.5
     - 4.3 %
   * - fullscale
     - 11
     - 76.8
     - 64.8
     - 3.2 %
   * - comparator_offset
     - 30
     - 103.8
     - 61.0
     - 3.0 %
   * - race
     - 11
     - 189.6
     - 51.8
     - 2.5 %
   * - two_edges
     - 11
     - 60.7
     - 49.4
     - 2.4 %
   * - synapse_current
     - 11
     - 42.1
     - 41.2
     - 2.0 %
   * - supply
     - 11
     - 65.4
     - 37.1
     - 1.8 %
   * - reset
     - 11
     - 36.1
     - 35.2
     - 1.7 %
   * - cap_leakage
     - 7
     - 31.4
     - 27.0
     - 1.3 %
   * - integrator_reset
     - 14
     - 10.1
     - 9.1
     - 0.4 %
   * - write
     - 3
     - 8.5
     - 7.2
     - 0.4 %
   * - hold_low
     - 2
     - 1.4
     - 1.2
     - 0.1 %
   * - hold_high
     - 2
     - 1.9
     - 1.2
     - 0.1 %
   * - hold
     - 2
     - 1.4
     - 1.2
     - 0.1 %

Runs of the weight-path issue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weight-path issue asks for a whole run of at most 30 minutes on two
cores. For most of its runs the machine was slower than for the runs above.
The residue deck of commit 2612f1b at tt, which the run-cost issue timed at
60.9 s on one core, took 105 s on an otherwise idle core, and the first
two-core ``.ci/run`` of commit 1d9b27c took 43 min 27 s while study runs
used two to three of the other cores. Commits 2612f1b,
the last of the run-cost issue, and 1d9b27c, which holds every change of
this issue to the build and the benches, were therefore run side by side as
a pair, each a whole ``.ci/run`` in a fresh clone with an empty HOME, one
pinned with ``taskset`` to cores 0 and 1 and the other to cores 2 and 3, with
no other work on the machine.

.. list-table:: Two-core runs of ``.ci/run`` on the machine of the weight-path issue
   :header-rows: 1

   * - Commit
     - Whole run
     - Tests
     - Neuron spec
     - Neuron faults
     - Primitives spec
   * - 1d9b27c, first run
     - 2607 s
     - 221 s
     - 2036 s
     - 299 s
     - 16 s
   * - 2612f1b, in the pair
     - 2124 s
     - 256 s
     - 1607 s
     - 214 s
     - 12 s
   * - 1d9b27c, in the pair
     - 2236 s
     - 247 s
     - 1711 s
     - 231 s
     - 12 s
   * - c251527, alone
     - 1384 s
     - 128 s
     - 1057 s
     - 164 s
     - 10 s

All four ended with SIGNOFF OPEN for the neuron, every failure on
signoff/pending, and SIGNOFF PASS for the primitives, and each caught all six
faults. In the pair the last commit of the run-cost issue took 35 min 24 s,
1.52 times its 23 min 20 s above, and this issue's commit took 37 min 16 s,
112 s more. Commit c251527 changes only how neuron/benches.py names the
full-scale current, and renders every deck as 1d9b27c does. Run alone half
an hour after the pair, with nothing else on the machine, it took 23 min
4 s, with every figure of the run the same as in the first run of 1d9b27c.
That is the run of this issue against its 30 minutes. The same code took
between 23 min 4 s and 43 min 27 s in these runs, so the machine's speed
moved by up to 1.6 times from hour to hour. The pair is the measure of what
this issue adds.

.. list-table:: Bench times of the neuron's sign-off in the pair (s)
   :header-rows: 1

   * - Bench
     - Runs, 2612f1b
     - 2612f1b
     - Runs, 1d9b27c
     - 1d9b27c
   * - residue
     - 9
     - 778.4
     - 9
     - 819.9
   * - offset
     - 123
     - 729.9
     - 123
     - 756.6
   * - chain
     - 4
     - 289.0
     - 5
     - 422.2
   * - droop
     - 2
     - 357.0
     - 2
     - 376.2
   * - window
     - 4
     - 178.0
     - 4
     - 165.6
   * - comparator
     - 14
     - 159.5
     - 14
     - 159.1
   * - late_edge
     - 11
     - 123.4
     - 11
     - 128.1
   * - race
     - 11
     - 99.2
     - 11
     - 93.5
   * - fullscale
     - 11
     - 74.0
     - 11
     - 84.9
   * - two_edges
     - 11
     - 67.4
     - 11
     - 83.5
   * - synapse_current
     - 11
     - 63.4
     - 11
     - 79.6
   * - comparator_offset
     - 30
     - 61.6
     - 30
     - 64.0
   * - supply
     - 11
     - 57.4
     - 11
     - 47.2
   * - reset
     - 11
     - 34.0
     - 11
     - 41.0
   * - cap_leakage
     - 7
     - 34.4
     - 7
     - 33.4
   * - integrator_reset
     - 14
     - 12.9
     - 14
     - 11.4
   * - write
     - 3
     - 11.6
     - 3
     - 10.5
   * - hold_high
     - 2
     - 1.4
     - 6
     - 6.2
   * - hold_low
     - 2
     - 1.4
     - 6
     - 3.9
   * - hold
     - 2
     - 1.3
     - 6
     - 3.9

The benches took 3390.6 s against 3135.2 s. chain gained 133.2 s, since it
steps at 30 ns and runs once more for chain_cold, 84.4 s a run against
72.3 s at 50 ns. The hold benches gained 10.3 s for their twelve runs at the
skew corners. The other benches moved by −10 to +16 s each, 112 s in all,
which is within the spread of the machine, since their decks differ only in
IW and in weight_hold's two devices. In the units of the run of commit
2774079 above, chain's change is 167.5 s × 422.2/289.0 − 167.5 s = 77 s
and the hold runs' about 6 s.

Short forms
~~~~~~~~~~~

The run-cost issue set each bench's maximum step against its longer form.
Each pair below is two study runs of one sign-off deck of ``signoff sim
signoff/neuron.toml BENCH --corner tt --samples 0 -j 1``, run again by hand
with signoff's .spiceinit, ``rusage`` added and only the ``.tran`` line
changed, on one core each while other work used the machine. offset was
compared on its deck of ff_hot, mismatch sample 2. droop reads a few
microvolts at tt, so its figure is that of the sign-off runs at ss_hot.

.. list-table:: Maximum steps against the longer forms
   :header-rows: 1

   * - Bench
     - Step before
     - Step now
     - Figure before
     - Figure now
     - CPU before (s)
     - CPU now (s)
   * - offset
     - 50 ns
     - 200 ns
     - dout 0.0040728
     - 0.0040729
     - 4.2
     - 3.5
   * - fullscale
     - 50 ns
     - 200 ns
     - cap_swing 0.65224 V, dout_fs 0.9999994
     - 0.65189 V, 0.9999994
     - 7.4
     - 6.3
   * - supply
     - 50 ns
     - 200 ns
     - idd_ua 11.7685
     - 11.7685
     - 5.7
     - 3.8
   * - droop
     - 200 ns
     - 500 ns
     - droop_mv 1.1852 at ss_hot
     - 1.1852 at ss_hot
     - 121.8
     - 99.1
   * - window
     - 2 ns
     - 10 ns
     - window_error_ns 6.99
     - 7.21
     - 126.8
     - 24.6
   * - race
     - 5 ns
     - 20 ns
     - wrong_signs 0
     - 0
     - 11.9
     - 5.1
   * - late_edge
     - 10 ns
     - 20 ns
     - misses 0
     - 0
     - 10.2
     - 9.0

Single windows of the window bench move by a few nanoseconds from step to
step without a trend, window2_ns reading 993.0, 990.3, 999.5, 997.0 and
997.4 ns at 2, 5, 10, 20 and 50 ns, so 10 ns is the step that keeps
window_error_ns within 0.3 ns of the 2 ns run. At 10 ns a test whose
stand-in reset_pulse ends its pulse without a time point reads open_ns
9848.13 ns against 9850 ± 1 ns, so tests/test_timing_benches.py keeps its
three cases as expected failures, a listed miss. droop at 1 µs
took 143.8 s at ss_hot against 130.4 s at 500 ns, more points of the clock
edges outweighing fewer between them, and late_edge at 50 ns took 9.1 s
against 7.7 s at 20 ns, so neither goes further.

Three benches keep their steps. residue and chain at 100 ns ran 1.4 times
faster at tt (42.9 s against 60.9 s, and 34.3 s against 47.6 s), with
synapse_dout 0.2991 to 0.3042 against 0.3014 to 0.3086 and chain's error
0.0038 against 0.0019, but at ff_cold the sign latch flipped (Sign latch and
the integration method). comparator at 2 ns took 5.6 s against 8.4 s,
with delay_ns 77.89 ns against 77.15 ns, but a stand-in comparator of
121 ns then read 121.58 ns in its test, past the 0.5 ns that the test of a
delay just past the limit allows.

comparator_offset is a dc sweep, and under signoff's HSPICE compatibility
each of its points is a new operating point. It now sweeps 50 mV in steps
of 2 mV, then ±2 mV around that crossing in steps of 0.1 mV, then ±0.1 mV
around the second crossing in steps of 10 µV, 88 points where the two
sweeps of 0.5 mV and 10 µV ran 202. Over its 30 samples at tt,
``signoff sim signoff/neuron.toml comparator_offset --corner tt --samples 30``
read a sigma of 0.5889 mV, as the two sweeps did, in 48.4 s of runs, where
the two sweeps took 96.2 s in a sign-off run of the working tree on four
cores.

Budget of the final run
~~~~~~~~~~~~~~~~~~~~~~~

The final run signs off every cell laid out, the neuron's top among them,
with the noise, jitter and sigmoid benches added. The table prices it from
the run of commit 2774079. A bench on a cell that is laid out today (hold,
hold_low and hold_high, reset, window, race) keeps its time. Every other
bench runs on schematics today and is priced at the cost of extraction, for
which two factors are given. The plan measured 1.8 for window at its former
2 ns step without junction areas on the schematic. At the steps of this
issue, extracted against schematic at tt, paired runs gave 1.28 for hold,
1.25 for reset, 1.36 for window and 1.25 for race (farm-bench, median of
three, KLU on), so 1.36 is the largest factor measured on a laid-out cell
today.

The new benches are priced from study decks of the schematic neuron at tt.
jitter is 21 periods at a noise step and maximum step of 125 ns, with the
trnoise source on VMID and the trrandom current on IW, 91.5 s a run (82.6 s
at 170 ns). sigmoid is 21 periods at each of three VREF levels at four
corners, priced at residue's cost of a period at 50 ns in this run, 3.02 s.
The noise bench's static case is a transient of 1,000 samples at the noise
step (18.2 s) and a .noise analysis (2.2 s) for the comparator, and as much
again for W, at four corners. The physical checks of the three laid-out
cells took about 15 s for 122 transistors, and those of every cell with the
top, about 1,300 transistors with the schematic neuron's 661, are priced at
150 s. The fault copies are priced at their share of the 219 s of this run,
the two on fullscale at the factor. The packing is the measured 1.97 busy
cores of the spec check.

.. list-table:: Budget of the final ``.ci/run`` on two cores
   :header-rows: 1

   * - Part
     - Runs
     - Now (s)
     - Priced at 1.36 (s)
     - Priced at 1.8 (s)
   * - packages, build, ring check and tests, wall
     - 607 tests
     - 124
     - 124
     - 124
   * - physical checks of every cell and the top, wall
     - 3 cells
     - 15
     - 150
     - 150
   * - benches on laid-out cells, CPU
     - 30
     - 178
     - 178
     - 178
   * - benches on schematics, CPU
     - 263
     - 1878
     - 2554
     - 3380
   * - jitter at four corners, CPU
     - 4
     - not built
     - 498
     - 659
   * - sigmoid at three VREF levels and four corners, CPU
     - 12
     - not built
     - 1034
     - 1368
   * - noise static case at four corners, CPU
     - 4
     - not built
     - 223
     - 295
   * - benches at 1.97 busy cores, wall
     -
     - 1045
     - 2277
     - 2985
   * - fault copies, wall
     - 6
     - 219
     - 255
     - 298
   * - primitives, wall
     -
     - 11
     - 11
     - 11
   * - whole run, wall
     -
     - 1400
     - 2817 (47.0 min)
     - 3568 (59.5 min)

At the factor measured on today's laid-out cells the final run comes to
47.0 minutes, inside the 50 of the plan. At the plan's 1.8 it comes to 59.5
minutes, and the next lever is the sign latch. residue, chain and sigmoid
read periods whose output edge comes mid-phase and keep a 50 ns step only
because the latch flipped at 100 ns (Sign latch and the integration method).
At 100 ns residue ran 1.42 times and chain 1.39 times faster at tt. With a
latch that holds there, those three benches save 433 CPU seconds today, and
the final run comes to 52.9 minutes at 1.8 and 42.0 at 1.36. At 1.8 one
more lever would still be needed, and none is measured yet.

The weight-path issue added chain at 30 ns with the row chain_cold and the
hold rows at the skew corners, 77 s and 6 s of CPU in the units of the
table (Runs of the weight-path issue). Priced the same way, chain at the
extraction factor and the hold runs as benches on a laid-out cell, they add
56 s at 1.36 and 73 s at 1.8, and the final run comes to 47.9 and 60.7
minutes. The table is in the units of the run of commit 2774079, which the
run of commit c251527 matched within 2 %. In the hour of the pair the same
code took 1.52 times as long, and at that factor the priced final run would
pass CI's 60 minutes at either extraction factor, 72.8 and 92.3 minutes.

The budget leaves some things out. The jitter bench has mid-phase output
edges too, so it may need a 50 ns step as well, and then costs more than the
91.5 s priced. ngspice 45 refuses .noise with KLU, so the noise bench will
have to set the sparse solver for its .noise analysis. The W half of the
static case is priced as a static write with 1,000 samples of its trrandom
current, as the comparator's half is, and not as 1,000 clock periods, which
would cost about 4,400 s. The fault copies on the extracted top are the six
of today, and faults added with the layout are not priced.

The figures of this page that name the sign-off run come from the neuron
run of commit 2774079 in the first table of this section. The leakage
figures of doc/library.rst come from the primitives run of commit dd8ecdf,
which read them as the run before the schematic junctions issue did, since
the gates are extracted, and the primitives' benches have not changed since.
