comparator delay bench, {{ cases | length }} comparators each on its own bias cell, CAP on a 0.06 V/us ramp or a step to 1 mV past VMID, both directions
* maximum step {{ step | spice }}s, {{ stop | spice }}s from the settled operating point, about a tenth of a period of {tclk}

* Each step case settles 1 mV on the far side of VMID and steps to 1 mV
* past it, because at CAP = VMID itself the comparator rests on the side of
* its own offset and a step towards that side never switches COMP. Each
* copy has its own bias cell and VMID resistor, so no copy's edges reach
* another through NBIAS or VMID, and each supply copy has its own VDD
* source, so its mean current is the comparator's alone.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vreference reference 0 {vdd/2}
{% for case in cases %}
{% set k = loop.index %}

* case {{ k }}: {{ case.title }}
Rmid{{ k }} reference vmid{{ k }} 1k
Ibias{{ k }} vdd ibias{{ k }} {{ bias_current | spice }}
Xbias{{ k }} ibias{{ k }} pbias{{ k }} vdd vss bias
Vcap{{ k }} cap{{ k }} reference PWL({% for time, level in case.points %}{{ time | spice }} {{ level | spice }}{{ " " if not loop.last }}{% endfor %})
Xcomparator{{ k }} cap{{ k }} vmid{{ k }} ibias{{ k }} comp{{ k }} vdd vss comparator
{% endfor %}
{% for copy in supplies %}
{% set k = cases | length + loop.index %}

* supply copy: {{ copy.title }}
Vdd{{ k }} vdd{{ k }} 0 {vdd}
Rmid{{ k }} reference vmid{{ k }} 1k
Ibias{{ k }} vdd ibias{{ k }} {{ bias_current | spice }}
Xbias{{ k }} ibias{{ k }} pbias{{ k }} vdd vss bias
Vcap{{ k }} cap{{ k }} reference {{ copy.offset | spice }}
Xcomparator{{ k }} cap{{ k }} vmid{{ k }} ibias{{ k }} comp{{ k }} vdd{{ k }} vss comparator
{% endfor %}

.tran {{ step | spice }} {{ stop | spice }} 0 {{ step | spice }}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let largest = 0
{% for case in cases %}
{% set k = loop.index %}
{% set edge = "rise" if case.direction > 0 else "fall" %}
meas tran cross{{ k }} when v(cap{{ k }})=v(vmid{{ k }}) {{ edge }}=1
meas tran switch{{ k }} when v(comp{{ k }})=$&half {{ edge }}=1 td=$&cross{{ k }}
let {{ case.name }}_ns = 1e9 * (switch{{ k }} - cross{{ k }})
let largest = (largest + {{ case.name }}_ns + abs(largest - {{ case.name }}_ns)) / 2
print {{ case.name }}_ns
{% endfor %}

* a failed measure leaves its vector undefined, and then no figure is printed
let complete = 1{% for case in cases %} + 0 * {{ case.name }}_ns{% endfor %}

let delay_ns = largest * complete
print delay_ns
{% for copy in supplies %}
{% set k = cases | length + loop.index %}
meas tran supply{{ k }} avg i(Vdd{{ k }})
let {{ copy.name }}_ua = -1e6 * supply{{ k }}
print {{ copy.name }}_ua
{% endfor %}
.endc

.end
