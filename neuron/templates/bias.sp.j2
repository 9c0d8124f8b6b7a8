* bias, the IBIAS diode and the pfet reference of the feedback source
.subckt bias IBIAS PBIAS VDD VSS
{% for index in range(diode_units) %}
XDIODE{{ index }} IBIAS IBIAS VSS VSS sky130_fd_pr__{{ nfet_unit.model }} w={{ nfet_unit.w }} l={{ nfet_unit.l }}
{% endfor %}
{% for index in range(reference_units) %}
XSINK{{ index }} PBIAS IBIAS VSS VSS sky130_fd_pr__{{ nfet_unit.model }} w={{ nfet_unit.w }} l={{ nfet_unit.l }}
XPDIODE{{ index }} PBIAS PBIAS VDD VDD sky130_fd_pr__{{ pfet_unit.model }} w={{ pfet_unit.w }} l={{ pfet_unit.l }}
{% endfor %}
.ends bias
