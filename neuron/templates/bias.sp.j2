* bias, the IBIAS diode and the pfet reference of the feedback source
.subckt bias IBIAS PBIAS VDD VSS
{% for index in range(diode_units) %}
XDIODE{{ index }} IBIAS IBIAS VSS VSS sky130_fd_pr__{{ nfet_unit.model }} {{ nfet_unit | mosfet }}
{% endfor %}
{% for index in range(reference_units) %}
XSINK{{ index }} PBIAS IBIAS VSS VSS sky130_fd_pr__{{ nfet_unit.model }} {{ nfet_unit | mosfet }}
XPDIODE{{ index }} PBIAS PBIAS VDD VDD sky130_fd_pr__{{ pfet_unit.model }} {{ pfet_unit | mosfet }}
{% endfor %}
.ends bias
