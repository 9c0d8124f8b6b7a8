{% from "inverter.sp.j2" import inverter %}
{{ inverter("inv", p, n) }}
