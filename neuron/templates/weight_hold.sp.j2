* weight_hold, weight switch and weight capacitor of one synapse
{% from "inverter.sp.j2" import inverter %}
{{ inverter("weight_hold_inverter", inverter_p, inverter_n) }}
.subckt weight_hold LINE W SEL VMID VDD VSS
Xselect SEL SELB VDD VSS weight_hold_inverter
XNLINE LINE SEL MID VSS sky130_fd_pr__{{ line_n.model }} w={{ line_n.w }} l={{ line_n.l }}
XPLINE LINE SELB MID VDD sky130_fd_pr__{{ line_p.model }} w={{ line_p.w }} l={{ line_p.l }}
XNCAP MID SEL W VSS sky130_fd_pr__{{ cap_n.model }} w={{ cap_n.w }} l={{ cap_n.l }}
XNMID MID SELB VMID VSS sky130_fd_pr__{{ mid_n.model }} w={{ mid_n.w }} l={{ mid_n.l }}
XPLEAK W VDD VDD VDD sky130_fd_pr__{{ leak_p.model }} w={{ leak_p.w }} l={{ leak_p.l }}
XCW W VSS sky130_fd_pr__{{ capacitor.model }} w={{ capacitor.w }} l={{ capacitor.l }}
.ends weight_hold
