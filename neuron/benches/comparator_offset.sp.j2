comparator offset bench, dc sweeps of CAP around VMID on one bias cell, each finer around the crossing of the one before
* dc sweep of {{ (2 * span) | spice }}V in steps of {{ steps[0] | spice }}V{% for step in steps[1:] %}, then {{ (2 * steps[loop.index0]) | spice }}V around the crossing in steps of {{ step | spice }}V{% endfor %}, no time steps and no period of {tclk}

* Under signoff's HSPICE compatibility ngspice finds each point of a dc
* sweep as a new operating point, so the sweep is split in three and runs
* about sixty times fewer points than one fine sweep.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ bias_current | spice }}
Xbias ibias pbias vdd vss bias
Vcap cap reference 0
Xcomparator cap vmid ibias comp vdd vss comparator

.dc Vcap {{ (-span) | spice }} {{ span | spice }} {{ steps[0] | spice }}

.control
set num_threads=1
run
{% for step in steps[1:] %}
let half = v(vdd)[0] / 2
meas dc crossing{{ loop.index }} when v(comp)=$&half cross=1
let low = crossing{{ loop.index }} - {{ steps[loop.index0] | spice }}
let high = crossing{{ loop.index }} + {{ steps[loop.index0] | spice }}
dc Vcap $&low $&high {{ step | spice }}
{% endfor %}
let half = v(vdd)[0] / 2
meas dc reference_level find v(vmid) when v(comp)=$&half cross=1
meas dc cap_level find v(cap) when v(comp)=$&half cross=1
let offset_mv = 1e3 * (cap_level - reference_level)
print offset_mv
.endc

.end
