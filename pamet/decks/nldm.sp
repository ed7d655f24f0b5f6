* pamet clock-to-output run: {{ cell }} at {{ corner }}, clock slew {{ clock_slew_ns }} ns, load {{ load_pf }} pF
{% include "header.sp" %}
Vclock {{ clock_net }} 0 {{ clock_pwl }}
Vdata {{ data_net }} 0 {{ data_pwl }}
{% for net, level in side_inputs %}
Vside_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ cell }}
Cload {{ output_net }} 0 {{ load|num }}

.tran {{ max_step|num }} {{ stop|num }} 0 {{ max_step|num }}

* output rises at the first measured edge, falls at the second
{% for name, level, direction, after in crossings %}
.meas tran {{ name }} WHEN v({{ output_net }})={{ level|num }} {{ direction }}=1 TD={{ after|num }}
{% endfor %}
.end
