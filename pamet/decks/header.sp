{% for line in models %}
{{ line }}
{% endfor %}
.option seed=1 reltol={{ reltol|num }} vntol={{ vntol|num }} abstol={{ abstol|num }} chgtol={{ chgtol|num }}
.temp {{ temp|num }}
.param vdd={{ vdd|num }}
.include "{{ netlist }}"
Vpwr vpwr 0 {{ vdd|num }}
