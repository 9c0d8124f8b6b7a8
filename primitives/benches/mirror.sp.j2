{{ cell }} ratio bench, {{ (reference * 1e6) | round(3) }} uA {{ "into" if rail == "VSS" else "out of" }} IN, each output held at the voltage of IN
* operating point only, so no time step or period applies

Vdd vdd 0 {vdd}
Vss vss 0 0
{% if rail == "VSS" %}
Iref vdd in {{ reference | spice }}
{% else %}
Iref in vss {{ reference | spice }}
{% endif %}
{% for output in range(1, ratios | length) %}
Eout{{ output }} hold{{ output }} 0 in 0 1
Vout{{ output }} hold{{ output }} out{{ output }} 0
{% endfor %}

X{{ cell }} in {% for output in range(1, ratios | length) %}out{{ output }} {% endfor %}{{ rail | lower }} {{ cell }}

.control
set num_threads=1
op
{% for output in range(1, ratios | length) %}
let ratio_error_pct = 100 * ({{ "" if rail == "VSS" else "-" }}i(vout{{ output }}) / {{ reference | spice }} * {{ ratios[0] }} / {{ ratios[output] }} - 1)
print ratio_error_pct
{% endfor %}
.endc

.end
