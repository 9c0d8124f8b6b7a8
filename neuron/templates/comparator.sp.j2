* comparator, a standard nfet pair with an lvt pfet mirror load, an lvt pfet pair against an nfet mirror, and two inverters
.subckt comparator CAP VMID NBIAS COMP VDD VSS
{% macro device(name, drain, gate, source, bulk, size) %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ size.model }} {{ size | mosfet }}
{%- endmacro %}
{% macro units(name, count, drain, gate, source, size) %}
{% for index in range(count) %}{{ device(name ~ index, drain, gate, source, source, size) }}{{ "\n" if not loop.last }}{% endfor %}
{%- endmacro %}

* first stage, FIRST falls while CAP is above VMID
{{ device("INPUT_CAP", "FIRST", "CAP", "TAIL", "VSS", input) }}
{{ device("INPUT_VMID", "MIRROR", "VMID", "TAIL", "VSS", input) }}
{{ units("TAIL", tail_units, "TAIL", "FIRST_BIAS", "VSS", nfet_unit) }}
{{ device("LOAD_DIODE", "MIRROR", "MIRROR", "VDD", "VDD", load) }}
{{ device("LOAD", "FIRST", "MIRROR", "VDD", "VDD", load) }}
{{ device("SHUNT_MIRROR", "MIRROR", "MIRROR", "VDD", "VDD", shunt) }}
{{ device("SHUNT_FIRST", "FIRST", "FIRST", "VDD", "VDD", shunt) }}

* bias lines of both tails, bias cell units on NBIAS into diodes of the wide units
{{ units("REFERENCE", reference_units, "SECOND_BIAS", "NBIAS", "VSS", bias_unit) }}
{{ units("SECOND_DIODE", second_diode_units, "SECOND_BIAS", "SECOND_BIAS", "VDD", pfet_unit) }}
{{ units("FIRST_FEED", first_feed_units, "FIRST_BIAS", "SECOND_BIAS", "VDD", pfet_unit) }}
{{ units("FIRST_DIODE", first_diode_units, "FIRST_BIAS", "FIRST_BIAS", "VSS", nfet_unit) }}

* second stage, SECOND rises while FIRST is below MIRROR
{{ units("SECOND_TAIL", second_tail_units, "SECOND_TAIL", "SECOND_BIAS", "VDD", pfet_unit) }}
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
