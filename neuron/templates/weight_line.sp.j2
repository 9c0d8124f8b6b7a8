* weight_line, the IW diode of {{ units }} devices of MN1's size, shared by the synapses
.subckt weight_line IW VSS
{% for index in range(units) %}
XDIODE{{ index }} IW IW VSS VSS sky130_fd_pr__{{ diode.model }} {{ diode | mosfet }}
{% endfor %}
.ends weight_line
