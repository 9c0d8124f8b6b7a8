neuron offset bench, Dout of one period with every input at Din = 0 and every weight at full scale
{% import "clocked.sp.j2" as clocked %}
* maximum step {{ step | spice }}s, {{ periods | length }} period of {tclk} from the rising edge at {{ first | spice }}s

* The operating point has every WSEL high and IW at {{ (iw * 1e9) | round(3) }} nA, so each weight is
* written at full scale, and the weight switches open {{ open_lead | spice }}s before the rising
* edge. Every IN rises at the rising clock edge, so each input latch holds the
* low level and each delayed edge closes its window as it opens. VREF is tied
* to VMID.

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
let dout = dout1
print dout
.endc

.end
