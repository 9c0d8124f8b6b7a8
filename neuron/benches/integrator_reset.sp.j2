integrator reset bench, two integrators from VMID + {{ offset }} V and VMID - {{ offset }} V, each cleared by its own reset_pulse
* maximum step {{ step | spice }}s, {{ rise | spice }}s of the low phase and {{ (stop - rise) | spice }}s of the high phase, a small part of one period of {tclk}
{% set copies = [("above", "+"), ("below", "-")] %}

* Each CAP starts at its offset from VMID by an initial condition, and the
* rising clock edge fires the reset_pulse of its copy, which carries the
* gate load of one integrator as in the neuron. The residue is read
* {{ read_after | spice }}s after RST falls through half the supply, once the
* charge that the switch leaves as it opens is on CAP.

* At the default reltol of 1e-3 the floating CAP and the VMID node drift by
* millivolts after the reset, the size of the limit.
.option reltol={{ reltol }}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}
Vclk clk 0 PULSE(0 {vdd} {{ rise | spice }} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
{% for name, sign in copies %}

* CAP {{ name }} VMID
Rmid_{{ name }} mid vmid_{{ name }} 1k
Xreset_{{ name }} clk rst_{{ name }} rstb_{{ name }} clkd_{{ name }} vdd vss reset_pulse
Cclkd_{{ name }} clkd_{{ name }} 0 {{ clock_load | spice }}
Xintegrator_{{ name }} cap_{{ name }} vmid_{{ name }} rst_{{ name }} rstb_{{ name }} vdd vss integrator
.ic v(cap_{{ name }})={vdd/2 {{ sign }} {{ offset }}}
{% endfor %}

.tran {{ step | spice }} {{ stop | spice }} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
{% for name, sign in copies %}

meas tran start_{{ name }} when v(rst_{{ name }})=$&half rise=1
meas tran end_{{ name }} when v(rst_{{ name }})=$&half fall=1
let read_{{ name }} = end_{{ name }} + {{ read_after }}
let offset_{{ name }} = v(cap_{{ name }}) - v(vmid_{{ name }})
meas tran left_{{ name }} find offset_{{ name }} at=$&read_{{ name }}
let pulse_{{ name }}_ns = 1e9 * (end_{{ name }} - start_{{ name }})
let residue_{{ name }}_mv = 1000 * abs(left_{{ name }})
print pulse_{{ name }}_ns
print residue_{{ name }}_mv
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1{% for name, sign in copies %} + 0 * pulse_{{ name }}_ns + 0 * residue_{{ name }}_mv{% endfor %}

let residue_mv = complete * (residue_above_mv + residue_below_mv + abs(residue_above_mv - residue_below_mv)) / 2
print residue_mv
.endc

.end
