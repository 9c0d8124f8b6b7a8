* neuron, four synapses on one integration capacitor with the weight line, bias, reset pulse, comparator and feedback
.subckt neuron {{ ports | join(" ") }}
Xbias IBIAS PBIAS VDD VSS bias
Xweight_line IW VSS weight_line
Xreset_pulse CLK RST RSTB CLKD VDD VSS reset_pulse
Xintegrator CAP VREF RST RSTB VDD VSS integrator
Xcomparator CAP VMID IBIAS COMP VDD VSS comparator
Xfeedback CAP VMID COMP CLK IBIAS PBIAS SIGN OUT VDD VSS feedback
{% for k in range(1, synapses + 1) %}
Xsynapse{{ k }} IN{{ k }} WSIGN{{ k }} WSEL{{ k }} IW CLK CLKD CAP VMID VDD VSS synapse
{% endfor %}
.ends neuron
