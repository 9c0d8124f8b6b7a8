{{ cell }} leakage bench, one copy of the cell for each of its {{ states | length }} input states, each on its own supply
* operating point only, so no time step or period applies

Vss vss 0 0
{% for state in states %}
{% set k = loop.index %}

* state {{ k }}: {% for port, level in state.levels.items() %}{{ port }} {{ level }}{{ ", " if not loop.last }}{% endfor %}{% for port, level in state.held.items() %}, {{ port }} held at {{ level }}{% endfor %}


Vdd{{ k }} vdd{{ k }} 0 {vdd}
{% for port, level in state.levels.items() %}
V{{ port | lower }}{{ k }} {{ port | lower }}{{ k }} 0 {{ "{vdd}" if level else "0" }}
{% endfor %}
X{{ k }} {{ state.nets | join(" ") }} {{ cell }}
{% for port, level in state.held.items() %}
.nodeset v({{ port | lower }}{{ k }})={{ "{vdd}" if level else "0" }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
op
{% for state in states %}
{% set k = loop.index %}
let state{{ k }} = abs(i(vdd{{ k }}))
{% for port in state.levels %}
let state{{ k }} = (state{{ k }} + abs(i(v{{ port | lower }}{{ k }})) + abs(state{{ k }} - abs(i(v{{ port | lower }}{{ k }})))) / 2
{% endfor %}
{% endfor %}
let leakage = state1
{% for state in states[1:] %}
let leakage = (leakage + state{{ loop.index + 1 }} + abs(leakage - state{{ loop.index + 1 }})) / 2
{% endfor %}

* a missing source leaves no vector, and then no figure is printed
let complete = 1{% for state in states %}{% set k = loop.index %} + 0 * i(vdd{{ k }}){% for port in state.levels %} + 0 * i(v{{ port | lower }}{{ k }}){% endfor %}{% endfor %}

let leakage_na = 1e9 * leakage * complete
print leakage_na
.endc

.end
