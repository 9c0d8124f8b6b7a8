comparator offset bench, a dc sweep of CAP around VMID on one bias cell
* dc sweep of {{ (2 * span) | spice }}V in steps of {{ resolution | spice }}V, no time steps and no period of {tclk}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ bias_current | spice }}
Xbias ibias pbias vdd vss bias
Vcap cap reference 0
Xcomparator cap vmid ibias comp vdd vss comparator

.dc Vcap {{ (-span) | spice }} {{ span | spice }} {{ resolution | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas dc threshold when v(comp)=$&half cross=1
meas dc reference_level find v(vmid) when v(comp)=$&half cross=1
meas dc cap_level find v(cap) when v(comp)=$&half cross=1
let offset_mv = 1e3 * (cap_level - reference_level)
print offset_mv
.endc

.end
