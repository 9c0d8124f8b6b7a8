synapse race bench, IN switching at the rising clock edge and {{ (offset * 1e9) | round(3) }} ns before and after it, in both directions
* maximum step {{ step | spice }}s, the low phase and half the high phase of one period of {tclk}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Vwsign wsign 0 0

Xreset clk rst rstb clkd vdd vss reset_pulse
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: IN from {{ case.before }} to {{ 1 - case.before }} at {{ (case.shift * 1e9) | round(3) }} ns from the edge, the latch must hold {{ case.before }}
Vin{{ k }} in{{ k }} 0 PWL(0 {{ "{vdd}" if case.before else "0" }} {tclk/2 + {{ case.shift | spice }}} {{ "{vdd}" if case.before else "0" }} {tclk/2 + {{ (case.shift + edge) | spice }}} {{ "0" if case.before else "{vdd}" }})
Xsynapse{{ k }} in{{ k }} wsign clk clkd pup_{{ k }} pup{{ k }} pdn{{ k }} pdn_{{ k }} vdd vss synapse_control
{% endfor %}

.tran {{ step | spice }} {0.75*tclk} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran clock_rise when v(clk)=$&half rise=1
let middle = clock_rise + {{ read_after | spice }}
let count = 0
{% for case in cases %}
{% set k = loop.index %}
meas tran held{{ k }} find v(xsynapse{{ k }}.held) at=$&middle
let count = count + {{ "(held" ~ k ~ " lt half)" if case.before else "(held" ~ k ~ " gt half)" }}
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1{% for case in cases %} + 0 * held{{ loop.index }}{% endfor %}

let wrong_signs = count * complete
print wrong_signs
.endc

.end
