{% macro integration() %}
* Trapezoidal integration at a 50 ns step let the sign latch flip while CLK
* was low as the comparator switched, where a step of 20 ns, a reltol of 1e-4
* or Gear integration read the same deck correctly. Gear costs no more time
* than the trapezoidal rule here.
.option method=gear
{%- endmacro %}
{% macro start(name) %}
* CAP floats while the clock is low, so the operating point would leave it
* wherever the leakage of its switches balances, and the comparator, the sign
* latch and OUT with it. The neuron starts with CAP at VMID, where a period
* leaves it.
.ic v({{ name | lower }}.cap)={vdd/2}
{% endmacro %}
{% macro supplies(ibias, iw) %}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ ibias | spice }}
Iweight vdd iw {{ iw | spice }}
{%- endmacro %}
{% macro source(name, node, points) %}
{{ name }} {{ node }} 0 PWL({% for time, level in points %}{{ " " if not loop.first }}{{ time }} {{ level }}{% endfor %})
{%- endmacro %}
{% macro clock(name, node, first, edge, inverted=false) %}
{{ name }} {{ node }} 0 PULSE({{ "{vdd} 0" if inverted else "0 {vdd}" }} {{ "{" }}{{ first | spice }} - {{ (edge / 2) | spice }}{{ "}" }} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
{%- endmacro %}
{% macro dout(tag, clock, sign, out, period, inverted=false) %}
meas tran rise{{ tag }} when v({{ clock }})=$&half rise={{ period }}
meas tran fall{{ tag }} when v({{ clock }})=$&half fall={{ period + (1 if inverted else 0) }}
let span{{ tag }} = fall{{ tag }} - rise{{ tag }}
let middle{{ tag }} = fall{{ tag }} + span{{ tag }} / 2
let end{{ tag }} = fall{{ tag }} + span{{ tag }}
meas tran sign{{ tag }} find v({{ sign }}) at=$&middle{{ tag }}
meas tran high{{ tag }} integ v({{ out }}) from=$&fall{{ tag }} to=$&end{{ tag }}
let level{{ tag }} = sign{{ tag }} gt half
let tout{{ tag }} = level{{ tag }} * high{{ tag }} / supply + (1 - level{{ tag }}) * (span{{ tag }} - high{{ tag }} / supply)
let dout{{ tag }} = (2 * level{{ tag }} - 1) * tout{{ tag }} / span{{ tag }}
{%- endmacro %}
{% macro stimulus(bench, tag="") %}
{{ source("Vsel" ~ tag, "sel" ~ tag, bench.select) }}
{% for points in bench.inputs %}
{% if points %}
{{ source("Vin" ~ loop.index ~ tag, "in" ~ loop.index ~ tag, points) }}
{% endif %}
{% endfor %}
{% for points in bench.signs %}
{{ source("Vwsign" ~ loop.index ~ tag, "wsign" ~ loop.index ~ tag, points) }}
{% endfor %}
{%- endmacro %}
{% macro instance(name, tag="", clock="clk", out="out", first_input="") %}
{{ name }} {{ first_input or "in1" ~ tag }} in2{{ tag }} in3{{ tag }} in4{{ tag }} wsign1{{ tag }} wsign2{{ tag }} wsign3{{ tag }} wsign4{{ tag }} sel{{ tag }} sel{{ tag }} sel{{ tag }} sel{{ tag }} iw{{ tag }} ibias{{ tag }} {{ clock }} {{ out }} vmid vmid vdd vss neuron
{%- endmacro %}
