* comparator, a standard nfet pair with an lvt pfet mirror load, an lvt pfet pair against an nfet mirror, and two inverters
.subckt comparator CAP VMID NBIAS COMP VDD VSS
{% macro device(name, drain, gate, source, bulk, size) %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ size.model }} {{ size | mosfet }}
{%- endmacro %}

* first stage, FIRST falls while CAP is above VMID
{{ device("INPUT_CAP", "FIRST", "CAP", "TAIL", "VSS", input) }}
{{ device("INPUT_VMID", "MIRROR", "VMID", "TAIL", "VSS", input) }}
{% for index in range(tail_units) %}
{{ device("TAIL" ~ index, "TAIL", "NBIAS", "VSS", "VSS", nfet_unit) }}
{% endfor %}
{{ device("LOAD_DIODE", "MIRROR", "MIRROR", "VDD", "VDD", load) }}
{{ device("LOAD", "FIRST", "MIRROR", "VDD", "VDD", load) }}
{{ device("SHUNT_MIRROR", "MIRROR", "MIRROR", "VDD", "VDD", shunt) }}
{{ device("SHUNT_FIRST", "FIRST", "FIRST", "VDD", "VDD", shunt) }}

* bias line of the second stage's tail
{% for index in range(reference_units) %}
{{ device("REFERENCE" ~ index, "SECOND_BIAS", "NBIAS", "VSS", "VSS", nfet_unit) }}
{{ device("REFERENCE_DIODE" ~ index, "SECOND_BIAS", "SECOND_BIAS", "VDD", "VDD", pfet_unit) }}
{% endfor %}

* second stage, SECOND rises while FIRST is below MIRROR
{% for index in range(second_tail_units) %}
{{ device("SECOND_TAIL" ~ index, "SECOND_TAIL", "SECOND_BIAS", "VDD", "VDD", pfet_unit) }}
{% endfor %}
{{ device("SECOND_FIRST", "SECOND", "FIRST", "SECOND_TAIL", "VDD", second_input) }}
{{ device("SECOND_MIRROR", "RETURN", "MIRROR", "SECOND_TAIL", "VDD", second_input) }}
{{ device("RETURN_DIODE", "RETURN", "RETURN", "VSS", "VSS", second_load) }}
{{ device("RETURN", "SECOND", "RETURN", "VSS", "VSS", second_load) }}

* inverters to a full-swing COMP
{{ device("FIRST_INVERTER_N", "INVERTED", "SECOND", "VSS", "VSS", first_inverter_n) }}
{{ device("FIRST_INVERTER_P", "INVERTED", "SECOND", "VDD", "VDD", first_inverter_p) }}
{{ device("OUTPUT_INVERTER_N", "COMP", "INVERTED", "VSS", "VSS", output_inverter_n) }}
{{ device("OUTPUT_INVERTER_P", "COMP", "INVERTED", "VDD", "VDD", output_inverter_p) }}
.ends comparator
