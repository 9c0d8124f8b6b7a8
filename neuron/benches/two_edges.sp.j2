synapse two-edge bench, IN with a second edge in the same high phase, the charge into CAP against the first edge, both input directions and both weight signs
{% import "charge.sp.j2" as charges %}
* maximum step {{ step | spice }}s, one period of {tclk} from the low phase and {{ tail | spice }}s after the falling edge

* Every synapse shares one weight line at IW = {{ (iw * 1e9) | round(3) }} nA from the operating point,
* and the weight switches open {{ (open_lead * 1e9) | round(3) }} ns before the rising edge. CAP of each
* synapse is held at VMID by its own ideal source. The window of a case is
* its charge over the run divided by the current of a reference synapse
* that sources or sinks through the whole high phase.

* The charges are integrated on ideal 1 pF capacitors fed by current
* mirrors of the CAP sources, held at zero until {{ (count_lead * 1e9) | round(3) }} ns before the
* rising edge. A capacitor integrates with the simulator's own formula, where
* a trapezoid over the source current picks up its ringing at each step.

.param vmid = {vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref reference 0 {vmid}
Rref reference vmid 1k
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Vsel sel 0 PWL(0 {vdd} {tclk/2 - {{ (open_lead + edge) | spice }}} {vdd} {tclk/2 - {{ open_lead | spice }}} 0)
Iw vdd line {{ iw | spice }}
Xline line vss weight_line
Vhigh high 0 {vdd}
Vlow low 0 0

{{ charges.counter(count_lead, edge) }}
Xreset clk rst rstb clkd vdd vss reset_pulse
Crst rst 0 {{ switch_load | spice }}
Crstb rstb 0 {{ switch_load | spice }}

* references, IN static, sourcing with IN high and sinking with IN low
{% for name, level in (("source", "high"), ("sink", "low")) %}
V{{ name }}_cap {{ name }}_cap 0 {vmid}
X{{ name }} {{ level }} low sel line clk clkd {{ name }}_cap vmid vdd vss synapse
{{ charges.charge(name ~ "_charge", "V" ~ name ~ "_cap") }}{% endfor %}
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: {{ case.title }}
Vin{{ k }} in{{ k }} 0 PWL(0 {{ case.levels[0] }}{% for time in case.edges %} {tclk/2 + {{ time | spice }}} {{ case.levels[loop.index0] }} {tclk/2 + {{ (time + edge) | spice }}} {{ case.levels[loop.index] }}{% endfor %})
Vcap{{ k }} cap{{ k }} 0 {vmid}
Xsynapse{{ k }} in{{ k }} {{ case.wsign }} sel line clk clkd cap{{ k }} vmid vdd vss synapse
{{ charges.charge("charge" ~ k, "Vcap" ~ k) }}{% endfor %}

.tran {{ step | spice }} {tclk + {{ tail | spice }}} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran clock_rise when v(clk)=$&half rise=1
meas tran clock_fall when v(clk)=$&half fall=1
let from = clock_rise + {{ settle | spice }}
let to = clock_fall - {{ settle | spice }}
let after = clock_fall + {{ (tail / 2) | spice }}
{% for name in ("source", "sink") %}
meas tran {{ name }}_from find v({{ name }}_charge) at=$&from
meas tran {{ name }}_to find v({{ name }}_charge) at=$&to
let {{ name }}_na = 1e-3 * abs({{ name }}_to - {{ name }}_from) / (to - from)
{% endfor %}
print source_na sink_na
let largest = 0
{% for case in cases %}
{% set k = loop.index %}
meas tran charge{{ k }} find v(charge{{ k }}) at=$&after
let window{{ k }}_ns = 1e6 * abs(charge{{ k }}) / {{ case.direction }}_na
let error = abs(window{{ k }}_ns - {{ (case.tin * 1e9) | round(3) }})
let largest = (largest + error + abs(largest - error)) / 2
print window{{ k }}_ns
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1 + 0 * source_na + 0 * sink_na{% for case in cases %} + 0 * window{{ loop.index }}_ns{% endfor %}

let window_error_ns = largest * complete
print window_error_ns
.endc

.end
