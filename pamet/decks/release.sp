* pamet slave release run: {{ cell }} at {{ corner }}, data {{ edge }}, imbalance {{ imbalance|num }} V
{% include "header.sp" %}
Vclock {{ clock_net }} 0 {{ clock_level|num }}
Vdata {{ data_net }} 0 {{ data_level|num }}
{% for net, level in side_inputs %}
Vside_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ cell }}
Cload {{ output_net }} 0 {{ load|num }}

* the operating point holds the loop's two nodes apart by the imbalance, and the transient lets them go at 0
.ic v(xdut.{{ true_node }})={{ true_level|num }} v(xdut.{{ complement_node }})={{ complement_level|num }}
.tran {{ max_step|num }} {{ stop|num }} 0 {{ max_step|num }}

* loop decision and resolution
.meas tran vd_end FIND par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') AT={{ window_end|num }}
.meas tran vd_up TRIG AT=0 TARG par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') VAL={{ half|num }} RISE=LAST
.meas tran vd_down TRIG AT=0 TARG par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') VAL={{ (-half)|num }} FALL=LAST
.end
