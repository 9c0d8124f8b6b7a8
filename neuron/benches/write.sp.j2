synapse write bench, one synapse written in one low phase from a weight capacitor at VSS and from a larger weight, each against a synapse that holds its weight from the operating point
* maximum step {{ step | spice }}s, one period of {tclk} from the low phase

* The written line is held at VSS by an ideal switch at the operating point,
* so the written weight capacitor starts at VSS, and each written line steps
* to its IW as the low phase starts. The reference lines carry their IW from
* the operating point. All four synapses share SEL, so the opening of the
* weight switches injects the same charge, and in the high phase all four
* source at Din = +1 into CAP held at VMID.

.param vmid = {vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref reference 0 {vmid}
Rref reference vmid 1k
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Vsel sel 0 PWL(0 {vdd} {tclk/2 - {{ (open_lead + edge) | spice }}} {vdd} {tclk/2 - {{ open_lead | spice }}} 0)
Vin in 0 {vdd}
Vwsign wsign 0 0
Vclear clear 0 PWL(0 {vdd} {{ edge | spice }} 0)
.model clear_switch sw vt={vdd/2} ron=1 roff=1e15

Xreset clk rst rstb clkd vdd vss reset_pulse
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: IW from {{ (case.start * 1e9) | round(3) }} to {{ (case.final * 1e9) | round(3) }} nA{{ ", the weight capacitor at VSS" if case.from_vss else "" }}
Iwritten{{ k }} vdd written{{ k }} PWL(0 {{ case.start | spice }} {{ edge | spice }} {{ case.final | spice }})
Xwritten_line{{ k }} written{{ k }} vss weight_line
{% if case.from_vss %}
Sclear{{ k }} written{{ k }} vss clear vss clear_switch
{% endif %}
Vwritten{{ k }} written_cap{{ k }} 0 {vmid}
Xwritten{{ k }} in wsign sel written{{ k }} clk clkd written_cap{{ k }} vmid vdd vss synapse
Iheld{{ k }} vdd held{{ k }} {{ case.final | spice }}
Xheld_line{{ k }} held{{ k }} vss weight_line
Vheld{{ k }} held_cap{{ k }} 0 {vmid}
Xheld{{ k }} in wsign sel held{{ k }} clk clkd held_cap{{ k }} vmid vdd vss synapse
{% endfor %}

.tran {{ step | spice }} {tclk} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran clock_rise when v(clk)=$&half rise=1
let from = clock_rise + {{ settle | spice }}
let to = time[length(time) - 1] - {{ settle | spice }}
let largest = 0
{% for case in cases %}
{% set k = loop.index %}
meas tran written{{ k }}_a avg i(vwritten{{ k }}) from=$&from to=$&to
meas tran held{{ k }}_a avg i(vheld{{ k }}) from=$&from to=$&to
let written{{ k }}_na = 1e9 * written{{ k }}_a
let held{{ k }}_na = 1e9 * held{{ k }}_a
let error = 100 * abs(written{{ k }}_a - held{{ k }}_a) / abs(held{{ k }}_a)
let largest = (largest + error + abs(largest - error)) / 2
print written{{ k }}_na held{{ k }}_na
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1{% for case in cases %} + 0 * written{{ loop.index }}_na + 0 * held{{ loop.index }}_na{% endfor %}

let write_error_pct = largest * complete
print write_error_pct
.endc

.end
