* pamet loop trip point: {{ cell }} {{ loop }} loop at {{ corner }}
{% include "header.sp" %}
{% for net, level in held %}
Vheld_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ true_node }} {{ complement_node }} {{ cell }}__loop
Vtrue {{ true_node }} 0 {{ (vdd / 2)|num }}

* the loop's own current into the forced node is zero at the trip point
.dc Vtrue {{ low|num }} {{ high|num }} {{ step|num }}
.meas dc trip WHEN i(Vtrue)=0 CROSS=1
.meas dc trip_second WHEN i(Vtrue)=0 CROSS=2
.meas dc complement FIND v({{ complement_node }}) WHEN i(Vtrue)=0 CROSS=1
.end
