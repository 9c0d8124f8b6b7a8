neuron droop bench, every held weight over 1 ms of clocking with the weight line at VDD and 1 ms with it at VSS
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ duration }} periods of {tclk} from the rising edge at {{ first | spice }}s

* The operating point has every WSEL high and IW at {{ (iw * 1e9) | round(3) }} nA, so each weight is
* written at full scale, and the weight switches open {{ open_lead | spice }}s before the first
* rising edge. An ideal switch then ties the line to a source at VDD, which
* falls to VSS in the low phase after the first hold. Every IN stays high, so
* each period runs at Din = +1. Each hold is {{ holds[0][1] - holds[0][0] }} periods, from the middle
* of the low phase of period {{ holds[0][0] }} to that of period {{ holds[0][1] }} and from period {{ holds[1][0] }} to
* period {{ holds[1][1] }}, and droop_mv is the largest change of any weight over a hold.
* VREF is tied to VMID.

* The default gmin of 1e-12 S across each junction on W would read as about
* 1 mV of droop, so it is lowered to a value that no junction reaches.
.option gmin=1e-15

{{ clocked.integration() }}

{{ clocked.start("Xneuron") }}
{{ clocked.supplies(ibias, iw) }}
{{ clocked.clock("Vclk", "clk", first, edge) }}
{{ clocked.stimulus(bench) }}
{{ clocked.instance("Xneuron") }}

Vrail rail 0 PWL(0 {vdd} {{ line_low[0] }} {vdd} {{ line_low[1] }} 0)
Vline_on line_on 0 PWL(0 0 {{ line_on[0] }} 0 {{ line_on[1] }} 1)
Sline iw rail line_on 0 line_switch
.model line_switch sw vt=0.5 ron=1 roff=1e15

.tran {{ step | spice }} {{ stop }} 0 {{ step | spice }}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise when v(clk)=$&half rise=1
meas tran fall when v(clk)=$&half fall=1
let span = fall - rise
{% for start, end in holds %}
{% set hold = loop.index %}
meas tran start_fall{{ hold }} when v(clk)=$&half fall={{ start }}
meas tran end_fall{{ hold }} when v(clk)=$&half fall={{ end }}
let start{{ hold }} = start_fall{{ hold }} + span / 2
let end{{ hold }} = end_fall{{ hold }} + span / 2
{% for k in range(1, 5) %}
meas tran before{{ hold }}_{{ k }} find v(xneuron.xsynapse{{ k }}.w) at=$&start{{ hold }}
meas tran after{{ hold }}_{{ k }} find v(xneuron.xsynapse{{ k }}.w) at=$&end{{ hold }}
let change{{ hold }}_{{ k }} = 1e3 * (after{{ hold }}_{{ k }} - before{{ hold }}_{{ k }})
{% endfor %}
print {% for k in range(1, 5) %}change{{ hold }}_{{ k }} {% endfor %}

{% endfor %}

* the changes are complete before the largest is taken
let complete = 1{% for hold in (1, 2) %}{% for k in range(1, 5) %} + 0 * change{{ hold }}_{{ k }}{% endfor %}{% endfor %}

let largest = 0
{% for hold in (1, 2) %}
{% for k in range(1, 5) %}
let largest = (largest + abs(change{{ hold }}_{{ k }}) + abs(largest - abs(change{{ hold }}_{{ k }}))) / 2
{% endfor %}
{% endfor %}
let droop_mv = largest * complete
print droop_mv
.endc

.end
