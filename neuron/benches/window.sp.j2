synapse window bench, the enable of {{ cases | length }} synapse controls on one reset_pulse against tin, one case each
* maximum step {{ step | spice }}s, one period of {tclk} from the low phase and {{ tail | spice }}s after the falling edge

* The falling clock edge stops every synapse, so by the architecture the
* window is tin long up to the time from the end of the reset pulse to the
* falling edge, and that time caps it above. Each case is judged against
* that window, measured in this run.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Vwsign wsign 0 0

Xreset clk rst rstb clkd vdd vss reset_pulse
Crst rst 0 {{ switch_load | spice }}
Crstb rstb 0 {{ switch_load | spice }}
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: {{ case.title }}
Vin{{ k }} in{{ k }} 0 PWL(0 {{ case.levels[0] }}{% for time in case.edges %} {tclk/2 + {{ time | spice }}} {{ case.levels[loop.index0] }} {tclk/2 + {{ (time + edge) | spice }}} {{ case.levels[loop.index] }}{% endfor %})
Xsynapse{{ k }} in{{ k }} wsign clk clkd pup_{{ k }} pup{{ k }} pdn{{ k }} pdn_{{ k }} vdd vss synapse_control
{% endfor %}

.tran {{ step | spice }} {tclk + {{ tail | spice }}} 0 {{ step | spice }}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran reset_end when v(rst)=$&half fall=1
meas tran clock_fall when v(clk)=$&half fall=1
let open_ns = 1e9 * (clock_fall - reset_end)
let largest = 0
{% for case in cases %}
{% set k = loop.index %}
meas tran source{{ k }} integ v(pup{{ k }})
meas tran sink{{ k }} integ v(pdn{{ k }})
let window{{ k }}_ns = 1e9 * (source{{ k }} + sink{{ k }}) / supply
let expected = ({{ (case.tin * 1e9) | round(3) }} + open_ns - abs({{ (case.tin * 1e9) | round(3) }} - open_ns)) / 2
let error = abs(window{{ k }}_ns - expected)
let largest = (largest + error + abs(largest - error)) / 2
print window{{ k }}_ns
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1 + 0 * open_ns{% for case in cases %} + 0 * window{{ loop.index }}_ns{% endfor %}

let window_error_ns = largest * complete
print open_ns
print window_error_ns
.endc

.end
