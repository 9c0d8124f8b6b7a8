* {{ name }}, current mirror of {{ model }} {{ w }}/{{ l }}, IN is the diode
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices %}
X{{ device.name }} {{ device.drain }} IN {{ rail }} {{ rail }} sky130_fd_pr__{{ model }} {{ size | mosfet }}
{% endfor %}
.ends {{ name }}
