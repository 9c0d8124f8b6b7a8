* weight_hold, weight switch and weight capacitor of one synapse
{% from "inverter.sp.j2" import inverter %}
{{ inverter("weight_hold_inverter", inverter_p, inverter_n) }}
.subckt weight_hold LINE W SEL VMID VDD VSS
Xselect SEL SELB VDD VSS weight_hold_inverter
XNLINE LINE SEL MID VSS sky130_fd_pr__{{ line_n.model }} {{ line_n | mosfet }}
XPLINE LINE SELB MID VDD sky130_fd_pr__{{ line_p.model }} {{ line_p | mosfet }}
XNCAP MID SEL W VSS sky130_fd_pr__{{ cap_n.model }} {{ cap_n | mosfet }}
XNMID MID SELB VMID VSS sky130_fd_pr__{{ mid_n.model }} {{ mid_n | mosfet }}
XPLEAK W VMID VMID VDD sky130_fd_pr__{{ leak_p.model }} {{ leak_p | mosfet }}
XCW W VSS sky130_fd_pr__{{ capacitor.model }} w={{ capacitor.w }} l={{ capacitor.l }}
.ends weight_hold
