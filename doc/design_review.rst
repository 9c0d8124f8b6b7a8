Design review findings
======================

This page lists the findings D1 to D29 of the design review of the neuron
plan, with the case that failed, its severity, the fix the plan now carries
and the test or run that covers it. D1 to D10 come from the first review,
D11 to D14 from the review of the schematic-first order, D15 to D21 from
the review after the analog cells and D22 to D29 from the review after the
crossings. Steps refer to "Order of work" in the neuron architecture, and
the status is the one after junction areas were given to every schematic
device and the crossings were run again with them (step 7), and for D22 to
D24 after the weight-path issue (step 9). A row of a cell that has no layout yet is
judged on its schematic, as the item ROW/schematic of the sign-off run. "The
sign-off run" below is the two-core run recorded in doc/neuron.rst (Sign-off
run time).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 24 18 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1. Capacitor and feedback faults could not fail full scale
     - With Ifb at 80 nA, Dout = 1 needed only 0.4 V on CAP. A doubled feedback
       mirror still read 0.986 to 0.996 and a halved C read 1.0 at tt and ff,
       so neither fault failed reliably.
     - High
     - Ifb is raised to 120 nA. A doubled Ifb then caps Dout at 0.67 and a
       halved C keeps it below 0.83 at every corner.
     - Faults feedback_mirror_double and integration_cap_short, on the
       schematic at the four corners before layout, then as fault entries on
       the extracted neuron.
     - Met on the schematic. The sign-off run applies both faults to the
       schematic neuron and each fails its row at all eleven corners of the
       configuration, feedback_mirror_double with dout_fs of 0.557 to 0.641
       and integration_cap_short with cap_swing of 0.803 to 0.989 V. Before
       the schematic junctions issue, with the patches applied,
       ``signoff sim signoff/neuron.toml fullscale`` read dout_fs of 0.577
       to 0.638 with feedback_mirror_double and cap_swing of 0.810 to 0.980 V
       with integration_cap_short, each past its limit at all four corners.
       A halved C no longer fails dout_fullscale reliably, because of the
       gates on CAP (D20). The extracted faults come with the layout.
   * - D2. A saturated output voided the run
     - At Din = ±1 OUT has no edge in the low phase, so ``meas when`` fails and
       signoff voids the run. dout_fullscale failed at every corner.
     - High
     - The sign is read from SIGN in the middle of the low phase and tout is
       the integral of OUT at that level over the low phase, T/2 when there is
       no edge.
     - A bench test comparing the integral with a ``meas when`` edge in an
       unsaturated case, and a Din = +1 case that must read Dout within 0.01
       of 1.
     - Met. Every neuron bench reads Dout this way. tests/test_neuron.py
       compares the reading with a ``meas when`` edge on stand-in cells and
       reads a saturated Din = +1 case within 0.01 of 1. In the sign-off run
       dout_fullscale read 0.99999 to 1.00000, and in the chain run at tt an
       edge measured with ``meas when`` agreed with the reading to 5e-5.
   * - D3. Off switches on CAP leaked the offset away at hot corners
     - A 0.42/0.15 pfet switch with 0.99 V across it leaks 6.9 nA at ff_hot.
       The five switches on CAP together gave Dout of about +0.77 at Din = 0.
     - High
     - Every device whose channel touches CAP is at least 0.5 µm long, idle
       currents are steered into a VMID branch, and the offset budget gains a
       leakage line from the extracted CAP net.
     - A schematic offset run at ff_hot before the top cell is laid out, then
       the offset row.
     - In part. Every channel on CAP is at least 0.5 µm long, which the
       library checks (aarcell.rules.check_cap_mosfet), and the idle
       currents of the synapse and the feedback go to VMID. Row cap_leakage
       holds the current into CAP at VMID with every switch on it open to
       0.12 nA at ff_hot on the schematics of the four synapses, the
       integrator, the comparator and the feedback, with junction areas on
       every device (D27), and the bench prints the same at VMID ± 0.5 V. In
       the sign-off run cap_leakage read 0.0014 nA and the offset row on the
       schematic neuron −0.0056 to +0.0036 over the 30 samples at ff_hot. The leakage line of the extracted CAP net comes with the
       layout.
   * - D4. Minimum-length logic leaked the supply away at ff_hot
     - With pfets at 0.15 µm a gate leaks about 75 nA on average at ff_hot,
       and about sixty gates bring the supply to 15.7 µA against 15 µA.
     - High
     - Every pfet in logic, latches and transmission gates is at least 0.35 µm
       long, and the supply budget takes its logic line from the extracted top
       cell at ff_hot.
     - The supply row, and a test of the logic primitives that reads their
       leakage at ff_hot.
     - In part. The library refuses a logic pfet under 0.35 µm and draws its
       gates with 0.5 µm pfets and 0.35 µm nfets. Rows leakage_inverter,
       leakage_nand2, leakage_nor2, leakage_tgate and leakage_latch of
       signoff/primitives.toml hold each extracted gate under 0.2 nA at
       ff_hot in every input state. In the sign-off run the supply row on the
       schematic neuron read 11.04 to 12.80 µA at the four corners. The logic line of the extracted
       top comes with the layout.
   * - D5. An input change at the rising edge raced the input latch
     - At Din = 0 IN_k changes at the rising edge. The latch took the new level
       at ff_hot and ss_hot, and with all four inputs flipped Dout read ±1
       against ±0.02.
     - High
     - IN_k reaches the latch and the stop logic through a replica of the reset
       delay chain, longer than the clock insertion delay and hold time at
       every corner.
     - A synapse bench with IN_k switching at the rising edge at the four
       corners, then the offset row.
     - In part. synapse_control latches IN after the replica of the reset
       chain. Row synapse_race of signoff/neuron.toml counts the latched
       signs with IN at the rising edge and 1 ns before and after it, both
       ways, on the extracted cell at the four corners, and the fault
       replica_bypassed, which feeds IN straight to the latch, fails it. The
       offset bench switches every input at the rising edge, and its row is
       met on the schematic neuron at the four corners.
   * - D6. The reset pulse overlapped the start of integration
     - The synapses start while the reset still ties CAP to VMID. At ss_hot
       with a 200 ns pulse the slope error was −20 % against ±5 %, with a dead
       zone for Din within ±0.02.
     - Medium
     - The same replica delay moves the stop of each synapse by the reset
       length, so the window on CAP is tin long at every corner.
     - The sigmoid bench and its eq5_error row at every corner.
     - In part. The replica delay is built, and row synapse_window of
       signoff/neuron.toml holds the enable within 50 ns of tin for tin of 0,
       1, 5 and 9.9 µs at the four corners on the extracted reset_pulse and
       synapse_control. The sigmoid bench comes at step 8.
   * - D7. The charge step could not cancel a slow comparator at Din = 0
     - At Din = 0 the comparator sees a step of its own overdrive instead of a
       ramp, which leaves about 0.41 of its delay in tout. The offset budget
       has about 50 ns for this term.
     - Medium
     - The comparator delay is held to 120 ns at ss_hot for a 0.06 V/µs ramp
       and for a 1 mV step, and the comparator is benched before the feedback
       is designed.
     - The comparator delay bench at every corner with a project row on it, and
       the offset row.
     - In part. Row comparator_delay holds the delay after a 0.06 V/µs ramp
       and after a step from 1 mV before VMID to 1 mV past it, both
       directions, to 120 ns at the four corners on the schematic. The
       feedback's charge step is sized from the ramp delay. The offset row
       is met on the schematic neuron at the four corners.
   * - D8. The weight line did not settle at small weights
     - At IW = 4 nA the diode has gm near 0.12 µS, so the 1 pF weight capacitor
       settles with τ of about 8 µs, too slow for the 10 µs low phase.
     - Medium
     - The weight-line diode is ten times MN1 and IW runs up to 400 nA. Every
       bench writes its weights from a stated start state.
     - The write bench at ss_hot, IW from 0 to 400 nA and from 400 to 40 nA,
       with the written current within 1 % after one low phase.
     - Met on the schematic. Row write_error holds the synapse current
       after one 10 µs low phase within 1 % of its settled value, for IW
       from 0 to 480 nA from a weight capacitor at VSS and from 480 to 48 nA,
       one synapse selected, at ss_hot and ff_hot. Since D23 the diode is
       twelve times MN1.
   * - D9. The CI run did not fit in 60 minutes on two cores
     - Benches at ``.tran 1n`` spent 128 CPU minutes on the offset row alone,
       and one 1 ms droop run took about 34 minutes. Even at a 50 ns step the
       whole run came to 57 to 63 minutes on two cores.
     - High
     - Each bench states its maximum step and period count, mismatch rows run
       at the typical corner only, and each issue that adds a bench records a
       two-core run against a 45 minute guard.
     - The two-core ``signoff run`` recorded in doc/neuron.rst at every issue
       that adds a bench.
     - Runs from now. The weight_hold issue records the first one, with the
       hold bench of weight_hold at its 200 ns maximum step. The mirror issue
       records the second, with its four operating-point benches and the 30
       mismatch samples of mirror_ratio_sigma, and the logic issue the third, with the
       reset, window and race benches and the leakage benches, 19.7 minutes
       for the neuron run on two cores, and the analog cells issue the fourth, with the
       comparator, comparator_offset, integrator_reset, late_edge, write,
       two_edges, synapse_current and cap_leakage benches, 22.0 minutes, and
       the issue that assembles the neuron the fifth, with the offset,
       fullscale, supply, residue, chain and droop benches, 34.8 minutes.
   * - D10. The jitter budget was thin and the noise sources read low
     - One synapse at Din = +1 gave 7.9 ns of jitter against 10 ns, where the
       plan had 4.9 ns. The trnoise and held weight sources read 15 to 30 % low
       and hid the thin margin.
     - Medium
     - MN1 and the weight-line diode are long (about 0.42/20), the jitter case
       is two synapses at Din = +0.75, trnoise is scaled by √(3/2), and the
       weight noise is a Gaussian trrandom held from one write to the next.
     - The static noise case (noise.sizing_ratio) and the jitter row.
     - Not built yet. Step 7.
   * - D11. The long MN1 stops ngspice at every ss_hot run
     - nfet_01v8 at 0.42/19 or 0.42/20 and pfet_01v8 at 0.42/20 fail the ss
       model check ("Pclm is not positive"), so a deck that holds them is void
       at ss_hot.
     - High
     - MN1 and the weight-line diode are 0.42/18, and no nfet_01v8 or
       pfet_01v8 narrower than 0.55 µm is longer than 18 µm.
     - The library's parameter check, with tests just past the length and at
       the width edge, and the long mirror mirror_long_1_1 at 0.42/18, whose
       extracted ratio bench runs at ss_hot in every sign-off. An operating point of every rendered cell at
       each process corner comes with the analog cells.
     - Met on the schematics. The check is in the library, and
       tests/test_operating_points.py runs an operating point of every
       rendered cell of the neuron at tt, ss, ff, sf and fs and fails on a
       fatal model message or a missing result, with a 0.42/19 nfet that it
       must catch at ss. Every ss_hot bench of the sign-off run holds MN1
       and the weight-line diode at 0.42/18.
   * - D12. The weight line did not settle four weight capacitors at once
     - With every WSEL high the line carries about 5 pF. A step of IW from
       400 to 40 nA left the written current 27 % high at ss_hot and 35 % at
       ff_hot after one low phase.
     - High
     - One synapse is written in a low phase, and every bench starts from an
       operating point with every WSEL high and IW at its weight.
     - The write bench with one synapse selected at ss_hot and ff_hot, and
       the jitter bench from the settled start.
     - In part. The write bench selects one synapse, and every bench of
       the analog cells and of the neuron starts from an operating point with
       every WSEL high and IW at its weight, with the weight switches open
       before the first rising edge. The offset, fullscale, supply, residue,
       chain and droop benches of the sign-off run start this way. The
       jitter bench comes at step 7.
   * - D13. The synapse current through the reset gate offset CAP
     - The synapses started at the rising edge, so their 160 nA flowed
       through the reset gate during the pulse, and a 1 µm gate at ss_hot
       released CAP 7.2 mV low, Dout −0.012.
     - Medium
     - A synapse starts only when the reset pulse ends, and the replica delay
       keeps the window tin long.
     - The residue row at the four corners, the window row of the synapse
       control, and the offset row.
     - In part. synapse_control opens its enable on CLKD, the delayed clock
       whose rising edge ends the reset pulse in reset_pulse, and row
       synapse_window holds the window to tin. Row reset_residue holds CAP
       within 1 mV of VMID after the reset pulse of each corner from
       VMID ± 0.6 V, on the integrator's schematic, whose reset switch is
       6/0.5 µm with charge-compensating dummies. Row two_edges holds the
       charge window of the synapse to tin. In the sign-off run the residue
       bench of the neuron read Dout at Din = 0 of +0.0030 to +0.0039 after a
       period at Din = +1 and −0.0050 to −0.0062 after one at Din = −1, and
       the offset row is met at the four corners.
   * - D14. The CI table left out four benches and passed its guard
     - The table summed to 92 CPU minutes, 46 on two cores, and had no line
       for the residue, each_synapse, two_edges and chain benches.
     - Medium
     - The offset bench runs one period from the settled start, three
       benches share one deck a corner, and the table lists them all.
     - The two-core ``signoff run`` recorded in doc/neuron.rst at every issue
       that adds a bench.
     - Met for step 5. The offset bench runs one period, residue and
       each_synapse share one deck a corner, and the sign-off run of that
       step, with every bench of the neuron, took 34.8 minutes on two cores against the 45
       minute guard.
   * - D15. The jitter bench's noise step put CI past 60 minutes
     - Every trnoise sample is a breakpoint. A 25 ns noise step cost 4.7
       times a plain 50 ns step a period on a small deck and 7.7 times the
       time points on a rough neuron, so the CI table, which priced the
       jitter bench as a plain period, came to about 75 minutes on two cores.
     - High
     - The noise step is 1/(2B) from the comparator's noise bandwidth and
       not below 25 ns, the table is priced with the measured factors (117
       CPU minutes), and each issue measures the cost per period of its
       benches. No row, corner or sample is dropped for time.
     - The two-core ``signoff run`` recorded by the noise issue, and the cost
       of one neuron period in the CI time table of doc/neuron.rst, first
       given by the issue that assembles the neuron in schematic.
     - In part. The cost of one neuron period at tt is in the CI time table
       of doc/neuron.rst. The jitter bench comes at step 7.
   * - D16. The reset gate does not clear CAP at cold and low supply
     - Near VDD/2 both halves of the 0.5 µm gate have body-effect thresholds
       close to the gate drive, so at ss, 1.62 V, −40 °C the on-resistance at
       VMID is 40.9 kΩ. The integrator_reset bench there reads 295 mV against
       1 mV, and a rough neuron after a saturated period read Din = 0 as
       +0.08 at tt, −0.17 at ss and +0.19 at fs, each at 1.62 V, −40 °C.
     - High
     - The n half of the reset gate becomes an nfet_01v8_lvt, the
       charge-compensating dummies are sized again for the unequal halves,
       the switches that conduct at VMID are checked at the same point, and
       the residue there is kept as a row.
     - reset_residue and the neuron's residue row at ss, 1.62 V, −40 °C, from
       the crossings issue.
     - Met on the schematic. The n half is an nfet_01v8_lvt of 10/0.5 µm,
       each half two equal devices with a third as its dummy, and gate
       capacitors hold VREF. With junction areas and the balance pfet of
       D27, ``make crossings`` at commit d0ca2f7 (Neuron datasheet, Crossing
       points with junction areas) reads reset_residue at most 0.104 mV at
       the eleven crossing points and the neuron's residue −0.0076 to
       −0.0067 at the cold points. The steering switches and the weight
       switch's pull-down were checked at every point in the crossings
       issue (Neuron datasheet, integrator). reset_residue_cold, residue_cold
       and each_synapse_cold hold ss, tt and fs at 1.62 V, −40 °C in the
       sign-off run.
   * - D17. The comparator does not switch at slow and cold
     - At ss, 1.62 V, −40 °C the comparator bench finds no output edge in its
       step cases although the dc trip point is 1.2 mV, so the fault is
       speed. A rough neuron at Din = 0 read −0.26 there, and at fs, 1.62 V,
       −40 °C it drew 15.3 µA at Din = +1 against 15 µA.
     - High
     - The comparator is mended at slow and cold before its noise is sized
       and its margin sought. comparator_delay, the offset at Din = 0 and the
       supply at the failing points are kept as rows there.
     - The crossings issue, with those rows at their points in CI.
     - Met on the schematic. The comparator was redesigned with a standard
       nfet pair on counted tail units, lvt pfet loads and an lvt pfet
       second pair on a bias line of its own, and its tails are now counts
       of a wide unit of its own (D26, Neuron datasheet, comparator). With
       junction areas ``make crossings`` at commit d0ca2f7 reads
       comparator_delay 65 to 94 ns at the crossing points, Dout at Din = 0
       −0.0024 to +0.0048 and the supply at Din = +1 10.55 to 12.68 µA.
       comparator_delay_cold and offset_cold hold ss, tt and fs at 1.62 V,
       −40 °C in the sign-off run, and supply_current runs at fs_cold_1v62,
       a corner of the configuration.
   * - D18. The floor plan's area could not be reached
     - The four 20/20 decoupling nfets have 1,600 µm² of gate against 986
       µm² of integration plates, so at most two fit under them, and a folded
       synapse_control is about 770 µm² because folding cannot shrink its
       delay devices. The sum is about 17,300 µm², not 15,150.
     - Medium
     - The table is corrected, the floor plan is drawn from a placement
       sketch with real footprints before the top is laid out, and separate
       bias lines for the comparator's tail and sink are the way to need
       less decoupling.
     - The area row of the extracted top, and the placement sketch of the
       top-level layout.
     - Not built yet. Step 11.
   * - D19. Series-stacked delay devices would break the replica
     - A chain of 0.42/12.6 inverters built from stacks of two 0.42/6.3
       devices was 2 to 10 % faster. Folded that way in synapse_control and
       not in reset_pulse, every window at a 200 ns reset would be 13 to 20
       ns short, −1.3 to −2 % of slope at Din = 0.1.
     - Medium
     - The delay devices are folded into rows of their own with unchanged
       devices, and both chains always use the same devices.
     - The window row after the synapse layout.
     - Holds on the current cells. reset_pulse and synapse_control build
       their chains from one delay stage, an nfet of 0.42/12.6 µm and a pfet
       of 0.42/4.2 µm, each drawn as a single device, and row
       synapse_window holds the window on both extracted cells. The layout
       that folds them comes at step 9.
   * - D20. A halved integration capacitor still reached full scale
     - The gates on CAP add about 0.8 pF to the 2 pF of plates, so with both
       plates at half length a rough assembly read dout_fs of 0.99 (ff_cold),
       0.95 (ff_hot), 0.93 (tt) and 0.87 (ss_hot). dout_fullscale caught the
       fault at one corner only.
     - High
     - Row cap_swing holds the larger distance of CAP from VMID at the
       falling edges of Din = ±1 to 0.75 V, which keeps the synapse sources
       in saturation, and integration_cap_short names that row.
     - integration_cap_short with fails = spec:cap_swing/schematic at the
       four corners, later on the extracted neuron.
     - Met on the schematic. In the sign-off run cap_swing read 0.579 to
       0.716 V at the eleven corners. Before the schematic junctions issue,
       on the patched copy the fault read 0.810 (ss_hot), 0.899
       (tt), 0.969 (ff_hot) and 0.980 V (ff_cold), and dout_fs 0.774 at
       ss_hot and 0.93 to 1.00 elsewhere, as the rough assembly did.
   * - D21. The kit's binned models break width ratios
     - pfet_01v8 at L = 2 µm carries 42.3 nA at W = 1 µm, 41.7 nA at W = 2
       µm and 58.2 nA at W = 4 µm at the feedback source's bias, so a
       feedback mirror at twice its width doubled only the sink.
     - Medium
     - Every current ratio is a count of equal units, and the
       feedback_mirror_double patch says that its pfet half does not double.
       The comparator's tail and sink follow the rule when it is redesigned
       at step 6.
     - The mirror primitive, feedback_mirror_double through Din = +1, and
       the comparator of the crossings issue.
     - Met. The feedback and bias cells and the synapse's mirrors use
       repeated units of the bias cell, and the comparator's two tails are
       counts of a wide unit of its own behind diodes of the same unit
       (D26). feedback_mirror_double, whose patch says so,
       read Dout at Din = +1 of 0.577 to 0.638 and at Din = −1 of −0.986 to
       −1.000 at the four corners before the crossings issue.
   * - D22. Schematic devices without diffusion flipped the sign latch
     - In the crossings study at ff, 1.98 V, −40 °C with the passives low,
       the sign latch's stack nodes P1 and P3 reached −1.2 V and −3.2 V when
       COMP rose in the low phase, SIGN flipped, and one synapse alone read
       +0.0045 for about −0.30. The schematic droop read 0.034 mV where the
       extracted weight_hold reads 1.22 mV.
     - Medium
     - Every transistor of a schematic view carries the junction areas of
       the kit's xschem symbols, and the case is kept as a row at
       ff_cold_passives.
     - each_synapse_passives, and the junction tests of the library.
     - Met on the schematic. aarcell.rules.junctions gives every rendered
       transistor its areas (doc/library.rst, Templates). In the crossing
       run with junctions one synapse alone read 0.292 to 0.302 at
       ff_cold_passives. The flip came back at tt, 1.62 V, −40 °C with the
       former comparator and at ff_cold_passives after the mends, and was
       traced to trapezoidal integration (Neuron datasheet, neuron, Sign
       latch and the integration method), so the clocked neuron benches
       integrate with Gear. droop/schematic now reads 1.195 mV at ss_hot
       against the extracted cell's 1.231 mV. With Gear the flip came back
       in residue and chain at a 100 ns step, and at 50 ns with CAP started
       at VMID, so both kept 50 ns and the operating point as their start.
       In the crossing run of the weight-path issue chain flipped at 50 ns
       at ss, 1.62 V, −40 °C and read 0.185, so chain steps at 30 ns and
       row chain_cold holds that point. A smaller step avoids the flip in
       every run so far and does not cure it.
   * - D23. A weight line of ten units missed the write at slow, hot and high passives
     - At ss, 1.62 V, 125 °C with the MIM corner high, write_error read
       1.289 % against 1 %, recorded out of reach, while twelve units with IW
       to 480 nA read 0.636 % in a study.
     - Medium
     - The weight line has twelve units and IW runs to 480 nA.
     - write_error_passives met, from the weight-path issue.
     - Met on the schematic. The weight line has twelve units of MN1's size
       and every bench that writes a weight runs IW to 480 nA. In the
       sign-off run write_error_passives reads 0.688 % at
       ss_hot_passives and write_error 0.255 and 0.472 % at ss_hot and ff_hot
       (Neuron datasheet, synapse, Write at the crossing of ss and high
       passives). The row carries no out_of_reach records.
   * - D24. The extracted weight_hold drooped 2.40 mV at sf, 1.98 V, 125 °C
     - hold_low read 2.40 mV at sf, 1.98 V and 1.67 mV at sf, 1.62 V against
       2 mV. The crossings had no skew process.
     - High
     - The skew processes at 125 °C at both supplies join the crossings,
       weight_hold is mended, and the hold rows are kept there.
     - The hold rows at sf and fs, from the weight-path issue.
     - Met. At a 0.1 V weight the channel of the capacitor-side nfet passed
       1.7 to 1.8 pA into W at sf against 0.2 to 0.3 pA at ss and fs, and the
       balancing pfet 0.6 to 0.8 pA more at 1.98 V, outside its channel,
       which points to gate-induced drain leakage. weight_hold now has cap_n
       at 0.55/1.0 and leak_p's gate and
       source on VMID, clean in DRC, LVS and the ring check. hold_droop,
       hold_droop_low and hold_droop_high hold at ss_hot, ff_hot and the four
       skew corners of signoff/neuron.toml, and in the sign-off run read at
       most 1.23 mV, hold_droop_low 1.12 mV at sf_hot_1v98 (Neuron
       datasheet, weight_hold, Hold at the skew corners). pulldown_removed
       still fails hold_droop. The crossing study runs hold, hold_low and
       hold_high at every point.
   * - D25. The sign-off run could not grow to the extracted neuron
     - A fresh clone ran ``.ci/run`` in 51 min 47 s on two cores before the
       noise, jitter and sigmoid benches and any extracted neuron row, and
       the final run priced at that rate needed about 140 minutes.
     - High
     - The levers are measured on this design, benches run in their short
       forms and a budget table prices the final run.
     - The run-cost issue's two-core run and its budget table.
     - In part. With the comparator's 22 wide units (D26), KLU, the short
       forms of offset, fullscale, supply, droop, window, race, late_edge and
       comparator_offset and the tests on two workers, the two-core run of
       commit 2774079 took 23 min 20 s (Neuron datasheet, Sign-off run time).
       The budget table prices the final run at 47.0 minutes at the extraction
       factor of 1.36 measured on today's laid-out cells and at 59.5 minutes
       at the plan's 1.8. residue keeps its 50 ns step and chain steps at 30
       ns (D22). For the weight-path issue commit c251527 took 23 min 4 s on
       two cores. Commits 2612f1b and 1d9b27c, run side by side in an hour
       when the machine was slower, took 35 min 24 s and 37 min 16 s, and
       the budget with that issue's benches comes to 47.9 and 60.7 minutes
       in the units of the 2774079 run (Neuron datasheet, Sign-off run time,
       Runs of the weight-path issue).
   * - D26. Wide fingers mirrored from narrow units changed the comparator's currents
     - As 4 fingers of W = 30 the first tail carried 26 to 61 % more than
       its 120 units and as 5 fingers of W = 10 the second tail 74 to 84 %
       less than its 50, and comparator_delay read 134.2 ns at ff_hot.
     - High
     - A mirror whose count would run to tens of devices uses a wider unit,
       alike in its own reference diode and in every device mirrored from
       it.
     - comparator_delay and supply_current at every point.
     - Met on the schematic. The comparator's tails are 15 nfet and 7 pfet
       units of W 10 L 2 behind diodes of the same unit (Neuron datasheet,
       comparator). The tail currents read 6.08 to 6.75 µA and 2.86 to
       3.04 µA at the four corners, each within 0.05 % of its count times
       the measured unit current, which tests/test_comparator.py checks.
   * - D27. With junctions on CAP, cap_leakage failed at every 125 °C point
     - The lvt n half of the reset gate and its dummy lost 0.22 nA through
       their drains and the p half returned 75 pA, so cap_leakage read
       0.146 nA against 0.12 at every point at 125 °C, and the offset at
       ss_hot moved from +0.0014 to −0.0092.
     - Medium
     - The diffusions on CAP are balanced as those on W are in weight_hold.
     - cap_leakage with junctions, and rows of its own at the points where
       it failed.
     - Met on the schematic. An always-off pfet of 9.5/0.5 with both sides
       on CAP balances the n+ junctions, and the generator rejects less p+
       than n+ diffusion on CAP (Neuron datasheet, integrator). cap_leakage
       reads 0.0014 nA at ff_hot, and cap_leakage_passives,
       cap_leakage_hot_low and cap_leakage_skew hold the other points at
       125 °C.
   * - D28. Junctions alone used up the comparator's delay margin
     - With junction areas comparator_delay read 109.6 ns (ss_hot), 109.1 ns
       (ff_hot) and 120.2 ns at fs, 1.98 V, 125 °C, and the ramp delays from
       which the charge step was sized grew.
     - Medium
     - The comparator is sized against its delay with junctions and held to
       100 ns on the schematic, comparator_delay runs at the skew points,
       and the charge step is sized again.
     - comparator_delay at every point.
     - Met on the schematic. ``signoff sim signoff/crossings.toml
       comparator`` at the four corners and every crossing point read at
       most 94.1 ns, at fs, 1.98 V, 125 °C, and the skew points are corners
       of signoff/neuron.toml, so the row holds there in CI. The charge step
       is 9.0 fC, Ifb times 75 ns, the middle of the ramp delays of 58 to
       92 ns.
   * - D29. A bench budget of 90 CPU minutes still missed CI's 60 minutes
     - The run used 88 CPU minutes in 51.8 minutes, and the build, tests and
       fault copies took 17 minutes outside the benches, so a 90-minute bench
       budget came to about 70 minutes.
     - High
     - The budget covers the whole ``.ci/run`` at the measured packing and
       must come to at most 50 minutes on two cores.
     - The budget table and two-core run of the run-cost issue.
     - In part. The budget table of the Neuron datasheet (Sign-off run
       time) covers the whole run at the measured packing of 1.97 busy
       cores in the spec check. It comes to 47.0 minutes at the extraction
       factor of 1.36 and to 59.5 at 1.8, and names the next lever, a sign
       latch that holds at a 100 ns step, measured at 1.4 times on residue
       and chain, which brings 1.8 to 52.9 minutes.

Correction to the droop run
---------------------------

The droop run of the first draft held VMID at 0.9 V with a 1.98 V supply.
Redone with VMID at 0.99 V at ff_hot, the held voltage moved −0.51 mV over
1 ms with an nfet alone on the capacitor side, against +1.03 mV with a
transmission gate there, so the plan now uses the nfet alone. The droop row
of the weight_hold cell, hold_droop, which allows at most 2 mV at ss_hot and
ff_hot, and its pulldown_removed fault are where this droop plan is first
checked.

Findings from the weight_hold sign-off
--------------------------------------

Two cases turned up when weight_hold was first extracted. The fix of the
first changes the plan, so it went through a separate design review with
schematic runs of its own before it was built, and that review found the
second.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The weight leaked through the capacitor-side drain junction
     - The plan's droop table was run without diffusion areas. On the
       extracted cell the n+ drain of the capacitor-side nfet on W, 0.12 µm²
       with a 1.42 µm perimeter, discharged the weight by 8.1 mV at ss_hot and
       6.5 mV at ff_hot over 1 ms against 2 mV. Most of it is the perimeter
       term.
     - High
     - The capacitor side stays an nfet alone, then 0.55/0.5. One always-off
       pfet of 0.42/2.0 with its drain on W and gate, source and bulk on VDD
       charges W through its p+ junction by about what the n+ junction takes.
       Its 2 µm length keeps its channel out of the balance. The plan's reason
       for the nfet alone no longer holds as written, because a p+ junction
       on W is now wanted; the rule that no switch pfet touches W stands.
       Since finding D24 the nfet is 0.55/1.0 and the pfet's gate and source
       are on VMID.
     - Rows hold_droop, hold_droop_low and hold_droop_high, weights of 0.5,
       0.1 and 0.8 V at ss_hot and ff_hot, and the fault pulldown_removed.
   * - The simulator's gmin read as leakage
     - ngspice puts 1e-12 S across each junction, which on W at 0.5 V is
       about 1 mV over 1 ms, half the limit. The plan's droop table mostly
       measured this.
     - Medium
     - The hold benches set gmin to 1e-15 S.
     - The hold benches of weight_hold.

With the compensation pfet, a weight capacitor that was never written no
longer rests at VSS but drifts up, so every bench and every use of the
synapse writes its weights before it reads them. The balance of the two junctions rests on the
kit's junction models, which fix the n+ and p+ leakage together at each
corner, so silicon may balance them less well than the corners show.

Cases of the second review
--------------------------

A second reading of the plan and the specification raised five cases. When
they were raised none could be simulated, because each lay in a part that
was not built. Each holds for the plan as written, so each part carries the
rule below in its row of signoff/pending until it is built and benched.

.. list-table::
   :header-rows: 1
   :widths: 6 40 38 16

   * - Case
     - Failing case
     - Rule for the part
     - Part
   * - 1
     - A neuron driving IN_k of a neuron on the inverted clock shows its new
       sign on OUT only from its falling edge, which is the other neuron's
       rising edge. The input latch there holds the old level, so a result
       of +0.5 reads as Din = 0 whenever the sign changes.
     - The sign latch is transparent while CLK is high, with the stop latch
       held clear, so OUT carries the sign before the falling edge. A
       two-neuron bench on inverted clocks gates it.
     - feedback, top
   * - 2
     - Near Din = 0 the comparator can switch just after SIGN is latched and
       before the stop latch is released. The feedback then drives CAP away
       from VMID, no further edge comes, and Dout reads −1 instead of 0.
     - The stop latch is set by level, whenever the comparator output differs
       from the settled SIGN while CLK is low, and only after SIGN has
       settled.
     - feedback
   * - 3
     - A reset that leaves the residue of a saturated period on CAP passes
       every planned row, because each bench follows a period that already
       ends near VMID. After a saturated period Din = 0 would read 0.33.
     - A gating row at the four corners runs one saturated period of each
       polarity, each followed by a period at Din = 0 that must read within
       ±0.02.
     - top
   * - 4
     - A second IN_k edge while CLK is high makes the synapse comparison match
       again, so the synapse charges CAP a second time although Din counts
       only the first edge.
     - Each synapse gets a stop latch, set by the first difference of the
       delayed IN_k from the latched level and cleared while CLK is low. A
       bench drives one input with two edges in a period.
     - synapse
   * - 5
     - An ignored WSIGN_k, an inverted output or one dead synapse each passes
       every gating row and LVS, because dout_fs takes magnitudes and three
       synapses still give SUM = Ifb.
     - dout_fs is the smaller of Dout at Din = +1 and −Dout at Din = −1, and
       a gating row runs each synapse alone with both signs of Din and WSIGN
       against a signed Dout of ±0.33.
     - top

The stop latch of case 4 is built into synapse_control. The window bench
drives IN with a second edge 2 µs after the first in the same high phase, in
both directions, and row synapse_window holds that enable to the first edge
at the four corners. The fault stop_latch_ignored takes the stop latch out
of the enable and fails the row. The synapse cell holds the same control,
and its two_edges bench drives IN with a second edge in the same high phase
in both directions and with both weight signs. Row two_edges holds the
charge window on CAP, read as the charge over the synapse current, within
50 ns of the first edge at the four corners on the schematic.

The stop latch of case 2 is built into the feedback. It is held clear while
CLK is high and set whenever COMP differs from SIGN while CLK is low, and its
set input waits for the falling clock edge through three more inverters than
the sign latch's own enable, so that SIGN has settled. The late_edge bench
forces the comparator edge 5 ns before and 5 ns after the falling clock
edge, in both directions, and row late_edge holds the number of low phases
in which OUT did not flip at zero at the four corners on the schematic. For
case 1 the feedback's OUT follows COMP while CLK is high, so the new sign is
on OUT before the falling edge.

Cases 1, 3 and 5 are gated on the schematic neuron at the four corners.
Row chain runs two neurons on inverted clocks with OUT of the first on IN1
of the second, and holds the second's Dout within 0.03 of the first's Dout
times the second's gain of one synapse, at Dout near +0.5 and −0.5 (case 1).
Row residue holds Dout at Din = 0 after a saturated period of each polarity
within ±0.02 (case 3). dout_fs is the smaller of Dout at Din = +1 and −Dout
at Din = −1, and row each_synapse holds each synapse alone, with both signs
of Din and WSIGN, to a Dout of the product's sign and a magnitude between
0.25 and 0.42 (case 5). In the sign-off run chain read at most 0.0052,
residue −0.0050 to −0.0062 and each_synapse 0.285 to 0.310.
