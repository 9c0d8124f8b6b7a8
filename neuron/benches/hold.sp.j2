weight_hold hold bench, {{ weight }} V write from VSS, then {{ (hold * 1e3) | round(3) }} ms holds with the line at VDD and at VSS
* maximum step {{ (step * 1e9) | int }} ns, one write and two holds, {{ (stop * 1e3) | round(3) }} ms in all

.param vmid = {vdd/2}

* the default gmin of 1e-12 S across each junction on W would leak about
* 1 pA, half the limit, so it is lowered to a value that no junction reaches
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref reference 0 {vmid}
Rref reference vmid 1k
Vsel sel 0 PULSE({vdd} 0 {{ open | spice }} {{ edge | spice }} {{ edge | spice }} 1 2)
Vline line 0 PWL(0 0 {{ write | spice }} 0 {{ (write + edge) | spice }} {{ weight | spice }} {{ line_high | spice }} {{ weight | spice }} {{ (line_high + edge) | spice }} {vdd} {{ line_low | spice }} {vdd} {{ (line_low + edge) | spice }} 0)

Xdut line w sel vmid vdd vss weight_hold

* weight capacitor starts at VSS
.ic v(w)=0

.control
set num_threads=1
tran {{ step | spice }} {{ stop | spice }} 0 {{ step | spice }} uic
meas tran high_start find v(w) at={{ high_start | spice }}
meas tran high_end find v(w) at={{ (high_start + hold) | spice }}
meas tran low_start find v(w) at={{ low_start | spice }}
meas tran low_end find v(w) at={{ (low_start + hold) | spice }}
let high = abs(high_end - high_start)
let low = abs(low_end - low_start)
let droop_mv = 1000 * (high + low + abs(high - low)) / 2
let written_v = high_start
print written_v
print droop_mv
.endc

.end
