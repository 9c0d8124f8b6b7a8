neuron supply bench, the mean current from VDD over one period at Din = +1 with every weight at full scale
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ periods | length }} period of {tclk} from the rising edge at {{ first | spice }}s

* The operating point has every WSEL high and IW at {{ (iw * 1e9) | round(3) }} nA, so each weight is
* written at full scale, and the weight switches open {{ open_lead | spice }}s before the rising
* edge. Every IN is high through the high phase, with WSIGN low. IBIAS and IW
* are drawn from VDD, so the mean current of the VDD source includes them.
* VMID comes from its own source as the chip reference.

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
{{ clocked.dout(1, "clk", "xneuron.sign", "out", 1) }}
meas tran drawn avg i(vdd) from=$&rise1 to=$&end1
let idd_ua = -1e6 * drawn
print dout1
print idd_ua
.endc

.end
