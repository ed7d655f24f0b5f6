* pamet loop admittance: {{ cell }} {{ loop }} loop at {{ corner }}, {{ frequency }} Hz, drive on {{ driven }}
{% include "header.sp" %}
{% for net, level in held %}
Vheld_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ true_node }} {{ complement_node }} {{ cell }}__loop
Vtrue {{ true_node }} 0 DC {{ true_level|num }} AC {{ 1 if driven == "true" else 0 }}
Vcomplement {{ complement_node }} 0 DC {{ complement_level|num }} AC {{ 1 if driven == "complement" else 0 }}

.control
ac lin 1 {{ frequency|num }} {{ frequency|num }}
let true_re = real(i(Vtrue))
let true_im = imag(i(Vtrue))
let complement_re = real(i(Vcomplement))
let complement_im = imag(i(Vcomplement))
print true_re
print true_im
print complement_re
print complement_im
.endc
.end
