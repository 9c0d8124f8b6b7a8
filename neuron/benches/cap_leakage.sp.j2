cap_leakage bench, the current into CAP from every cell on it with each of their switches open, CAP at VMID and at VMID +- {{ swing | spice }}V
* maximum step {{ step | spice }}s, {{ stop | spice }}s in all, less than one period of {tclk}

* The switches open only through the clock, so a short run takes the cells
* there: the weights are written at the operating point, the weight switches
* open, the rising edge ends the reset, and an edge on every input stops its
* synapse. The feedback is off while CLK is high. CAP is then held by a source
* on VMID that steps by the swing, and the mean current in a settled part of
* each level is the leakage.

* The default gmin of 1e-12 S across each junction on CAP would read as about
* 1 pA each, so it is lowered to a value that no junction reaches. The
* trapezoidal rule leaves the current of a capacitor on an ideal source ringing
* from step to step after each ramp, which biases a mean by tenths of a
* nanoampere, and Gear integration damps it.
.option gmin=1e-15 method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ ibias | spice }}
Iweight vdd iw {{ iw | spice }}
Vsel sel 0 PWL(0 {vdd} {{ open | spice }} {vdd} {{ (open + edge) | spice }} 0)
Vclk clk 0 PWL(0 0 {{ rise | spice }} 0 {{ (rise + edge) | spice }} {vdd})
Vin in 0 PWL(0 {vdd} {{ input_edge | spice }} {vdd} {{ (input_edge + edge) | spice }} 0)
Vsign wsign_high 0 {vdd}
Vcap cap vmid PWL(0 0 {{ high_step | spice }} 0 {{ (high_step + ramp) | spice }} {{ swing | spice }} {{ low_step | spice }} {{ swing | spice }} {{ (low_step + ramp) | spice }} {{ -swing | spice }})

Xweight_line iw vss weight_line
Xbias ibias pbias vdd vss bias
Xreset_pulse clk rst rstb clkd vdd vss reset_pulse
Xintegrator cap vmid rst rstb vdd vss integrator
Xcomparator cap vmid ibias comp vdd vss comparator
Xfeedback cap vmid comp clk ibias pbias sign out vdd vss feedback
{% for k in range(1, synapses + 1) %}
Xsynapse{{ k }} in {{ "wsign_high" if k % 2 == 0 else "vss" }} sel iw clk clkd cap vmid vdd vss synapse
{% endfor %}

.tran {{ step | spice }} {{ stop | spice }} 0 {{ step | spice }}

.control
set num_threads=1
run
meas tran at_vmid avg i(vcap) from={{ windows[0][0] | spice }} to={{ windows[0][1] | spice }}
meas tran at_high avg i(vcap) from={{ windows[1][0] | spice }} to={{ windows[1][1] | spice }}
meas tran at_low avg i(vcap) from={{ windows[2][0] | spice }} to={{ windows[2][1] | spice }}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1 + 0 * at_vmid + 0 * at_high + 0 * at_low
let leakage_na = 1e9 * abs(at_vmid) * complete
let leakage_high_na = 1e9 * abs(at_high) * complete
let leakage_low_na = 1e9 * abs(at_low) * complete
let signed_vmid_na = 1e9 * at_vmid * complete
print signed_vmid_na
print leakage_high_na
print leakage_low_na
print leakage_na
.endc

.end
