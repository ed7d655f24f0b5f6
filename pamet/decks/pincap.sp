* pamet pin capacitance: {{ cell }} pin {{ pin }} at {{ corner }}, {{ direction }} edge
{% include "header.sp" %}
Vpin {{ pin_net }} 0 {{ pin_pwl }}
{% for net, level in held %}
Vheld_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ cell }}

.tran {{ max_step|num }} {{ stop|num }} 0 {{ max_step|num }}

* charge drawn from the driver over the edge
.meas tran charge INTEG i(Vpin) FROM={{ start|num }} TO={{ stop|num }}
.end
