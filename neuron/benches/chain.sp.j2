neuron chain bench, OUT of a first neuron drives IN1 of a second neuron on the inverted clock
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ periods | length }} periods of {tclk} of the first neuron from the rising edge at {{ first | spice }}s,
* and {{ periods | length }} periods of the second from half a period later

* Both neurons start from an operating point with every WSEL high and IW at
* {{ (iw * 1e9) | round(3) }} nA, so each weight is written at full scale, and the weight switches open
* {{ open_lead | spice }}s before the first rising edge of the first neuron. The first neuron runs
* every input at Din = +1, +{{ "%g" | format(periods[1][0][1]) }}, -1 and -{{ "%g" | format(periods[3][0][1]) }}, one period each. Its OUT is IN1 of the
* second neuron, whose rising edge is the falling edge of the first, so the
* second reads the first's Dout as its Din of synapse 1, while its other
* inputs are at Din = 0. The second's Dout in a saturated period of the first
* is its gain of one synapse for that polarity, and error is the larger
* distance of the second's Dout from that gain times the first's Dout in the
* unsaturated periods. VREF is tied to VMID.

{{ clocked.integration() }}

{{ clocked.supplies(ibias, iw) }}
Ibias_second vdd ibias_second {{ ibias | spice }}
Iweight_second vdd iw_second {{ iw | spice }}
{{ clocked.clock("Vclk", "clk", first, edge) }}
{{ clocked.clock("Vclk_second", "clk_second", first, edge, inverted=true) }}
{{ clocked.stimulus(bench) }}
{{ clocked.stimulus(second, "_second") }}
{{ clocked.instance("Xfirst") }}
{{ clocked.instance("Xsecond", "_second", "clk_second", "out_second", "out") }}

.tran {{ step | spice }} {{ stop }} 0 {{ step | spice }}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
{% for period in range(1, periods | length + 1) %}
{{ clocked.dout("_first" ~ period, "clk", "xfirst.sign", "out", period) }}
{{ clocked.dout("_second" ~ period, "clk_second", "xsecond.sign", "out_second", period, inverted=true) }}
{% endfor %}
print {% for period in range(1, periods | length + 1) %}dout_first{{ period }} dout_second{{ period }} {% endfor %}

{% for saturated, driven in gains %}
let gain{{ loop.index }} = dout_second{{ saturated }} / dout_first{{ saturated }}
let error{{ loop.index }} = abs(dout_second{{ driven }} - gain{{ loop.index }} * dout_first{{ driven }})
print gain{{ loop.index }} error{{ loop.index }}
{% endfor %}
let error = (error1 + error2 + abs(error1 - error2)) / 2
print error
.endc

.end
