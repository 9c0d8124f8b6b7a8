comparator tail currents, a study of one comparator on its bias cell at its operating point with CAP at VMID
* no time steps and no period of {tclk}; not a bench of signoff, it needs the kit's corner models in front of it

* Each tail's current is read through the pair that it feeds, beside the
* current of one of its units and of one unit of the diode of its line. The
* currents are those of the transistors inside the kit's device
* subcircuits, so the deck needs the schematic netlist.
{% macro current(name, model) %}abs(@m.xcomparator.x{{ name }}.msky130_fd_pr__{{ model }}[id]){% endmacro %}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
Rmid reference vmid 1k
Ibias vdd ibias {{ bias_current | spice }}
Xbias ibias pbias vdd vss bias
Xcomparator reference vmid ibias comp vdd vss comparator

.control
set num_threads=1
op
let first_tail_ua = 1e6 * ({{ current("input_cap", input.model) }} + {{ current("input_vmid", input.model) }})
let second_tail_ua = 1e6 * ({{ current("second_first", second_input.model) }} + {{ current("second_mirror", second_input.model) }})
let first_unit_ua = 1e6 * {{ current("tail0", nfet_unit.model) }}
let second_unit_ua = 1e6 * {{ current("second_tail0", pfet_unit.model) }}
let nfet_diode_ua = 1e6 * ({% for index in range(first_diode_units) %}{{ current("first_diode" ~ index, nfet_unit.model) }}{{ " + " if not loop.last }}{% endfor %}) / {{ first_diode_units }}
let pfet_diode_ua = 1e6 * ({% for index in range(second_diode_units) %}{{ current("second_diode" ~ index, pfet_unit.model) }}{{ " + " if not loop.last }}{% endfor %}) / {{ second_diode_units }}
print first_tail_ua
print second_tail_ua
print first_unit_ua
print second_unit_ua
print nfet_diode_ua
print pfet_diode_ua
.endc

.end
