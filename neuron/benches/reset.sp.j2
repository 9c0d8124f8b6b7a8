reset_pulse width bench, the rising clock edge and the falling one after it, RST loaded by the reset switch gates
* maximum step {{ step | spice }}s, one and a half periods of {tclk} from the low phase

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {tclk/2} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})

Xdut clk rst rstb clkd vdd vss reset_pulse

* gates of the reset switch and of four synapse controls
Crst rst 0 {{ switch_load | spice }}
Crstb rstb 0 {{ switch_load | spice }}
Cclkd clkd 0 {{ clock_load | spice }}

.tran {{ step | spice }} {1.5*tclk} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran clock_fall when v(clk)=$&half fall=1
meas tran start when v(rst)=$&half rise=1
meas tran stop when v(rst)=$&half fall=1
meas tran falling_edge_rst_v max v(rst) from=$&clock_fall
let width_ns = 1e9 * (stop - start)
print width_ns
print falling_edge_rst_v
.endc

.end
