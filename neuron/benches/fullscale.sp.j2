neuron full-scale bench, Dout of one period at Din = +1 and one at Din = -1 and the swing of CAP at each falling edge
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ periods | length }} periods of {tclk} from the rising edge at {{ first | spice }}s

* The operating point has every WSEL high and IW at {{ (iw * 1e9) | round(3) }} nA, so each weight is
* written at full scale, and the weight switches open {{ open_lead | spice }}s before the first
* rising edge. Every IN is high through the first high phase and low through
* the second, with WSIGN low, so the first period charges CAP and the second
* discharges it. VREF is tied to VMID. dout_fs is the smaller of Dout at
* Din = +1 and -Dout at Din = -1, so an inverted output reads negative.
* cap_swing is the larger distance of CAP from VMID as each falling clock edge
* starts, before the charge step of the feedback moves CAP.

{{ clocked.integration() }}

{{ clocked.start("Xneuron") }}
{{ clocked.supplies(ibias, iw) }}
{{ clocked.clock("Vclk", "clk", first, edge) }}
{{ clocked.stimulus(bench) }}
{{ clocked.instance("Xneuron") }}

.tran {{ step | spice }} {{ stop }} 0 {{ step | spice }}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
{% for period in (1, 2) %}
{{ clocked.dout(period, "clk", "xneuron.sign", "out", period) }}
let edge{{ period }} = fall{{ period }} - {{ (edge / 2) | spice }}
meas tran cap{{ period }} find v(xneuron.cap) at=$&edge{{ period }}
meas tran mid{{ period }} find v(vmid) at=$&edge{{ period }}
let swing{{ period }} = abs(cap{{ period }} - mid{{ period }})
{% endfor %}
let dout_plus = dout1
let dout_minus = dout2
print dout_plus dout_minus swing1 swing2
let dout_fs = (dout1 - dout2 - abs(dout1 + dout2)) / 2
let cap_swing = (swing1 + swing2 + abs(swing1 - swing2)) / 2
print dout_fs
print cap_swing
.endc

.end
