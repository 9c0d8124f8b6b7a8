feedback late edge bench, the comparator edge {{ '%g' | format(offset * 1e9) }} ns before and after the falling clock edge in both directions, one feedback cell a case on one bias cell
* maximum step {{ step | spice }}s, {{ fine_step | spice }}s from {{ fine_before | spice }}s before to {{ fine_after | spice }}s after the falling edge,
* one period of {tclk} from the operating point, the high phase first

* Each CAP is held {{ (approach * 1e3) | round(3) }} mV from VMID and released so that {{ ramp_current | spice }}A, one synapse at
* full weight, ramps its {{ capacitance | spice }}F through VMID until the falling clock edge. The
* comparator of each case compares CAP with VMID and shows its decision
* {{ comparator_delay | spice }}s later through a digital delay, so its edge lands where the
* case puts it and it answers the feedback that drives CAP back. A miss is
* OUT at the end of the low phase still at the level of SIGN, the sign
* latched at the falling edge.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid vmid_source 0 {vdd/2}
Rmid vmid_source vmid 1k
Ibias vdd ibias {{ bias_current | spice }}
Vclk clk 0 PULSE({vdd} 0 {tclk/2 - {{ (edge / 2) | spice }}} {{ edge | spice }} {{ edge | spice }} {tclk/2 - {{ edge | spice }}} {tclk})
Xbias ibias pbias vdd vss bias

* every point of this source is a breakpoint, so the step near the falling edge stays short
Vfine fine 0 PWL(0 0
{% for row in fine_times | batch(8) %}
+{% for time in row %} {tclk/2 {{ "-" if time < 0 else "+" }} {{ time | abs | spice }}} 0{% endfor %}

{% endfor %}
+ )
Rfine fine 0 1k
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.model comparator_decision adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model comparator_delay d_buffer(rise_delay={{ comparator_delay | spice }} fall_delay={{ comparator_delay | spice }})
.model comparator_output dac_bridge(out_low=0 out_high={vdd} t_rise={{ edge | spice }} t_fall={{ edge | spice }})
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: comparator {{ "rising" if case.direction > 0 else "falling" }} {{ '%g' | format(case.shift | abs * 1e9) }} ns {{ "before" if case.shift < 0 else "after" }} the falling edge
Vrelease{{ k }} release{{ k }} 0 PWL(0 1 {tclk/2 - {{ (-case.release) | spice }}} 1 {tclk/2 - {{ (-case.release - edge) | spice }}} 0)
Bstart{{ k }} start{{ k }} 0 V = v(vmid) {{ "+" if case.start > 0 else "-" }} {{ case.start | abs | spice }}
Shold{{ k }} cap{{ k }} start{{ k }} release{{ k }} 0 hold_switch
Ccap{{ k }} cap{{ k }} 0 {{ capacitance | spice }}
Iramp{{ k }} 0 cap{{ k }} PWL(0 {{ (case.direction * ramp_current) | spice }} {tclk/2 - {{ (edge / 2) | spice }}} {{ (case.direction * ramp_current) | spice }} {tclk/2 + {{ (edge / 2) | spice }}} 0)
Bcompare{{ k }} compare{{ k }} 0 V = v(vdd) / 2 * (1 + tanh((v(cap{{ k }}) - v(vmid)) / {{ comparator_width | spice }}))
Adecide{{ k }} [compare{{ k }}] [decision{{ k }}] comparator_decision
Adelay{{ k }} decision{{ k }} delayed{{ k }} comparator_delay
Aoutput{{ k }} [delayed{{ k }}] [comp{{ k }}] comparator_output
Xfeedback{{ k }} cap{{ k }} vmid comp{{ k }} clk ibias pbias sign{{ k }} out{{ k }} vdd vss feedback
{% endfor %}

.tran {{ step | spice }} {tclk} 0 {{ step | spice }}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran clock_fall when v(clk)=$&half fall=1
let middle = 1.5 * clock_fall
let finish = 2 * clock_fall - {{ read_before | spice }}
let span = finish - clock_fall
let window_start = clock_fall - {{ window | spice }}
let window_end = clock_fall + {{ window | spice }}
let count = 0
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}
meas tran latched{{ k }} find v(sign{{ k }}) at=$&middle
meas tran ending{{ k }} find v(out{{ k }}) at=$&finish
meas tran high{{ k }} integ v(out{{ k }}) from=$&clock_fall to=$&finish
meas tran compared{{ k }} integ v(comp{{ k }}) from=$&window_start to=$&window_end
let level = latched{{ k }} gt half
let flip{{ k }}_ns = 1e9 * (level * high{{ k }} / supply + (1 - level) * (span - high{{ k }} / supply))
{% if case.direction > 0 %}
let comp_edge{{ k }}_ns = 1e9 * (window_end - compared{{ k }} / supply - clock_fall)
{% else %}
let comp_edge{{ k }}_ns = 1e9 * (window_start + compared{{ k }} / supply - clock_fall)
{% endif %}
let count = count + level * (ending{{ k }} gt half) + (1 - level) * (ending{{ k }} lt half)
print comp_edge{{ k }}_ns
print flip{{ k }}_ns
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1 + 0 * clock_fall{% for case in cases %} + 0 * latched{{ loop.index }} + 0 * ending{{ loop.index }} + 0 * high{{ loop.index }} + 0 * compared{{ loop.index }}{% endfor %}

let misses = count * complete
print misses
.endc

.end
