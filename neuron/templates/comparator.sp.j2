* comparator, lvt pair with a pfet mirror load, a pfet gain stage and two inverters
.subckt comparator CAP VMID NBIAS COMP VDD VSS
{% macro device(name, drain, gate, source, bulk, size) %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ size.model }} w={{ size.w }} l={{ size.l }}
{%- endmacro %}

* first stage, FIRST falls while CAP is above VMID
{{ device("INPUT_CAP", "FIRST", "CAP", "TAIL", "VSS", input) }}
{{ device("INPUT_VMID", "MIRROR", "VMID", "TAIL", "VSS", input) }}
{{ device("TAIL", "TAIL", "NBIAS", "VSS", "VSS", tail) }}
{{ device("LOAD_DIODE", "MIRROR", "MIRROR", "VDD", "VDD", load) }}
{{ device("LOAD", "FIRST", "MIRROR", "VDD", "VDD", load) }}

* second stage
{{ device("GAIN", "SECOND", "FIRST", "VDD", "VDD", gain) }}
{{ device("SINK", "SECOND", "NBIAS", "VSS", "VSS", sink) }}

* inverters to a full-swing COMP
{{ device("FIRST_INVERTER_N", "INVERTED", "SECOND", "VSS", "VSS", first_inverter_n) }}
{{ device("FIRST_INVERTER_P", "INVERTED", "SECOND", "VDD", "VDD", first_inverter_p) }}
{{ device("OUTPUT_INVERTER_N", "COMP", "INVERTED", "VSS", "VSS", output_inverter_n) }}
{{ device("OUTPUT_INVERTER_P", "COMP", "INVERTED", "VDD", "VDD", output_inverter_p) }}

* decoupling of NBIAS
{% for index in range(decoupling_units) %}
{{ device("DECOUPLE" ~ index, "VSS", "NBIAS", "VSS", "VSS", decoupling) }}
{% endfor %}
.ends comparator
