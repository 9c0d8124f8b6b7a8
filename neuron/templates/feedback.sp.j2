* feedback, the feedback current source with its steering, sign latch, stop latch and charge step
{% for gate in gates %}
{{ gate }}
{% endfor %}
.subckt feedback {{ ports | join(" ") }}
{% for instance in instances %}
X{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.gate }}
{% endfor %}

* source and sink of Ifb, mirrored from the bias cell
{% for index in range(source_units) %}
XMPF{{ index }} SOURCE PBIAS VDD VDD sky130_fd_pr__{{ source_unit.model }} {{ source_unit | mosfet }}
{% endfor %}
{% for index in range(sink_units) %}
XMNF{{ index }} SINK NBIAS VSS VSS sky130_fd_pr__{{ sink_unit.model }} {{ sink_unit | mosfet }}
{% endfor %}

* steering to CAP while running, to VMID while idle
XPCAP CAP FPUP_ SOURCE VDD sky130_fd_pr__{{ switch_p.model }} {{ switch_p | mosfet }}
XPMID VMID FPUP SOURCE VDD sky130_fd_pr__{{ switch_p.model }} {{ switch_p | mosfet }}
XNCAP CAP FPDN SINK VSS sky130_fd_pr__{{ switch_n.model }} {{ switch_n | mosfet }}
XNMID VMID FPDN_ SINK VSS sky130_fd_pr__{{ switch_n.model }} {{ switch_n | mosfet }}

* charge step at the falling edge, a large plate against the smallest one
XCDOWN CAP DOWN sky130_fd_pr__cap_mim_m3_1 w={{ step_large }} l={{ step_large }}
XCDOWNB CAP DOWNB sky130_fd_pr__cap_mim_m3_1 w={{ step_small }} l={{ step_small }}
XCUP CAP UP sky130_fd_pr__cap_mim_m3_1 w={{ step_large }} l={{ step_large }}
XCUPB CAP UPB sky130_fd_pr__cap_mim_m3_1 w={{ step_small }} l={{ step_small }}
.ends feedback
