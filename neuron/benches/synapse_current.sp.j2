synapse current bench, the full-scale source and sink current of one synapse at IW = {{ (iw * 1e9) | round(3) }} nA against the feedback current of the same direction
{% import "charge.sp.j2" as charges %}
* maximum step {{ step | spice }}s, one and a half periods of {tclk} from the low phase

* The synapses share one weight line from the operating point, and the
* weight switches open {{ (open_lead * 1e9) | round(3) }} ns before the rising edge. In the high phase one
* synapse sources and one sinks at Din = +1 and -1. The feedback runs through
* the low phase after the falling edge while COMP keeps the sign it latched,
* so one copy has COMP held high, which sinks, and one has it held low, which
* sources. Every CAP is held at VMID by its own ideal source, and each
* current is the charge over a settled part of its phase on an ideal 1 pF
* capacitor, fed by a current mirror of that source and held at zero until
* {{ (count_lead * 1e9) | round(3) }} ns before the rising edge.

.param vmid = {vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref reference 0 {vmid}
Rref reference vmid 1k
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Vsel sel 0 PWL(0 {vdd} {tclk/2 - {{ (open_lead + edge) | spice }}} {vdd} {tclk/2 - {{ open_lead | spice }}} 0)
Iw vdd line {{ iw | spice }}
Ibias vdd ibias {{ ibias | spice }}
Vhigh high 0 {vdd}
Vlow low 0 0
{{ charges.counter(count_lead, edge) }}
Xline line vss weight_line
Xbias ibias pbias vdd vss bias
Xreset clk rst rstb clkd vdd vss reset_pulse
Crst rst 0 {{ switch_load | spice }}
Crstb rstb 0 {{ switch_load | spice }}

* synapses, sourcing with IN high and sinking with IN low, WSIGN low
Xsource high low sel line clk clkd source_cap vmid vdd vss synapse
Xsink low low sel line clk clkd sink_cap vmid vdd vss synapse

* feedback, sourcing with COMP low and sinking with COMP high
Xfeedback_source feedback_source_cap vmid low clk ibias pbias source_sign source_out vdd vss feedback
Xfeedback_sink feedback_sink_cap vmid high clk ibias pbias sink_sign sink_out vdd vss feedback
{% for name in ("source", "sink", "feedback_source", "feedback_sink") %}

V{{ name }}_cap {{ name }}_cap 0 {vmid}
{{ charges.charge(name ~ "_charge", "V" ~ name ~ "_cap") }}{% endfor %}

.tran {{ step | spice }} {1.5*tclk} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran clock_rise when v(clk)=$&half rise=1
meas tran clock_fall when v(clk)=$&half fall=1
let high_from = clock_rise + {{ settle | spice }}
let high_to = clock_fall - {{ settle | spice }}
let low_from = clock_fall + {{ settle | spice }}
let low_to = time[length(time) - 1] - {{ settle | spice }}
{% for name, phase in (("source", "high"), ("sink", "high"), ("feedback_source", "low"), ("feedback_sink", "low")) %}
meas tran {{ name }}_from find v({{ name }}_charge) at=$&{{ phase }}_from
meas tran {{ name }}_to find v({{ name }}_charge) at=$&{{ phase }}_to
let {{ name }}_na = 1e-3 * abs({{ name }}_to - {{ name }}_from) / ({{ phase }}_to - {{ phase }}_from)
{% endfor %}
meas tran weight_v find v(xsink.w) at=$&high_from

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1 + 0 * source_na + 0 * sink_na + 0 * feedback_source_na + 0 * feedback_sink_na
let ratio_source = 4 * source_na / feedback_source_na * complete
let ratio_sink = 4 * sink_na / feedback_sink_na * complete
print source_na sink_na feedback_source_na feedback_sink_na
print ratio_source
print ratio_sink
.endc

.end
