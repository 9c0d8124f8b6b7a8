neuron residue and each-synapse bench, Din = 0 after a saturated period of each polarity, then each synapse alone at Din = +1 and -1 with either weight sign
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ periods | length }} periods of {tclk} from the rising edge at {{ first | spice }}s

* The operating point has every WSEL high and IW at {{ (iw * 1e9) | round(3) }} nA, so each weight is
* written at full scale, and the weight switches open {{ open_lead | spice }}s before the first
* rising edge. Periods 1 to 4 run every input at Din = +1, 0, -1 and 0, and
* dout_after is the Dout of periods {{ after | join(" and ") }} that lies farther from zero. In
* each later period one synapse runs alone at Din = +1 or -1 with WSIGN low or
* high, while every other input is at Din = 0. Its Dout times the sign of the
* product is printed as synapse_dout twice, the least and the greatest over
* those periods. VREF is tied to VMID.

{{ clocked.integration() }}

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
{% for period in range(1, periods | length + 1) %}
{{ clocked.dout(period, "clk", "xneuron.sign", "out", period) }}
{% endfor %}
print {% for period in range(1, periods | length + 1) %}dout{{ period }} {% endfor %}

let first_larger = abs(dout{{ after[0] }}) ge abs(dout{{ after[1] }})
let dout_after = first_larger * dout{{ after[0] }} + (1 - first_larger) * dout{{ after[1] }}
print dout_after

* the products are complete before the least and greatest are taken
let complete = 1{% for period, sign in synapse_periods %} + 0 * dout{{ period }}{% endfor %}

{% for period, sign in synapse_periods %}
let product{{ loop.index }} = {{ sign }} * dout{{ period }} * complete
{% endfor %}
let least = product1
let greatest = product1
{% for period, sign in synapse_periods[1:] %}
let least = (least + product{{ loop.index + 1 }} - abs(least - product{{ loop.index + 1 }})) / 2
let greatest = (greatest + product{{ loop.index + 1 }} + abs(greatest - product{{ loop.index + 1 }})) / 2
{% endfor %}
let synapse_dout = least
print synapse_dout
let synapse_dout = greatest
print synapse_dout
.endc

.end
