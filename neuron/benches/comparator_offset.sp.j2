comparator offset bench, a coarse and a fine dc sweep of CAP around VMID on one bias cell
* dc sweep of {{ (2 * span) | spice }}V in steps of {{ coarse | spice }}V, then {{ (2 * coarse) | spice }}V around the crossing in steps of {{ resolution | spice }}V, no time steps and no period of {tclk}

* Under signoff's HSPICE compatibility ngspice finds each point of a dc
* sweep as a new operating point, so the sweep is split in two and runs
* about twenty times fewer points than one fine sweep.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ bias_current | spice }}
Xbias ibias pbias vdd vss bias
Vcap cap reference 0
Xcomparator cap vmid ibias comp vdd vss comparator

.dc Vcap {{ (-span) | spice }} {{ span | spice }} {{ coarse | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas dc coarse_crossing when v(comp)=$&half cross=1
let low = coarse_crossing - {{ coarse | spice }}
let high = coarse_crossing + {{ coarse | spice }}
dc Vcap $&low $&high {{ resolution | spice }}
let half = v(vdd)[0] / 2
meas dc reference_level find v(vmid) when v(comp)=$&half cross=1
meas dc cap_level find v(cap) when v(comp)=$&half cross=1
let offset_mv = 1e3 * (cap_level - reference_level)
print offset_mv
.endc

.end
