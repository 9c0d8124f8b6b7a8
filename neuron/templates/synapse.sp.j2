* synapse, weight-biased sink MN1 and its pfet mirror MP1, each steered to CAP or to VMID
.subckt synapse IN WSIGN SEL LINE CLK CLKD CAP VMID VDD VSS
Xhold LINE W SEL VMID VDD VSS weight_hold
Xcontrol IN WSIGN CLK CLKD PUP_ PUP PDN PDN_ VDD VSS synapse_control
XMN1 SINK W VSS VSS sky130_fd_pr__{{ sink.model }} {{ sink | mosfet }}
XNCAP CAP PDN SINK VSS sky130_fd_pr__{{ sink_switch.model }} {{ sink_switch | mosfet }}
XNMID VMID PDN_ SINK VSS sky130_fd_pr__{{ sink_switch.model }} {{ sink_switch | mosfet }}
XMN1COPY MIRROR W VSS VSS sky130_fd_pr__{{ sink.model }} {{ sink | mosfet }}
XMPDIODE MIRROR MIRROR VDD VDD sky130_fd_pr__{{ mirror.model }} {{ mirror | mosfet }}
XMP1 SOURCE MIRROR VDD VDD sky130_fd_pr__{{ mirror.model }} {{ mirror | mosfet }}
XPCAP CAP PUP_ SOURCE VDD sky130_fd_pr__{{ source_switch.model }} {{ source_switch | mosfet }}
XPMID VMID PUP SOURCE VDD sky130_fd_pr__{{ source_switch.model }} {{ source_switch | mosfet }}
.ends synapse
