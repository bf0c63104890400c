* {{ header }}
* {{ title }}

.subckt {{ cell }} {{ ports | join(" ") }}
{% for d in devices %}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.body }} sky130_fd_pr__{{ d.model }} W={{ d.w }} L={{ d.l }} mult={{ d.fingers }} m={{ d.fingers }}
{% endfor %}
.ends {{ cell }}
