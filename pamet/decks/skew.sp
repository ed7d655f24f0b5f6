* pamet skew run: {{ cell }} at {{ corner }}, data {{ edge }}, {{ purpose }}
{% include "header.sp" %}
{% if drive == "norton" %}
* Norton drive: each input a PWL current source across {{ drive_resistance|num }} ohm
Iclock 0 {{ clock_net }} {{ clock_pwl }}
Rclock {{ clock_net }} 0 {{ drive_resistance|num }}
Idata 0 {{ data_net }} {{ data_pwl }}
Rdata {{ data_net }} 0 {{ drive_resistance|num }}
{% else %}
Vclock {{ clock_net }} 0 {{ clock_pwl }}
Vdata {{ data_net }} 0 {{ data_pwl }}
{% endif %}
{% for net, level in side_inputs %}
Vside_{{ net }} {{ net }} 0 {{ level|num }}
{% endfor %}
Xdut {{ ports }} {{ cell }}
Cload {{ output_net }} 0 {{ load|num }}

.tran {{ max_step|num }} {{ stop|num }} 0 {{ max_step|num }}

* loop decision and resolution; times are printed from the edge, so they keep their digits late in a long run
.meas tran vd_end FIND par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') AT={{ window_end|num }}
.meas tran vd_up TRIG AT={{ edge_time|num }} TARG par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') VAL={{ half|num }} RISE=LAST
.meas tran vd_down TRIG AT={{ edge_time|num }} TARG par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') VAL={{ (-half)|num }} FALL=LAST

* output edge, and how far the output strays while the loop decides
.meas tran q_cross TRIG AT={{ edge_time|num }} TARG v({{ output_net }}) VAL={{ output_level|num }} {{ output_direction }}=1 TD={{ edge_time|num }}
.meas tran q_high MAX v({{ output_net }}) FROM={{ edge_time|num }} TO={{ window_end|num }}
.meas tran q_low MIN v({{ output_net }}) FROM={{ edge_time|num }} TO={{ window_end|num }}
{% for name, time in reads %}
.meas tran {{ name }} FIND par('v(xdut.{{ true_node }})-v(xdut.{{ complement_node }})') AT={{ time|num }}
{% endfor %}
.end
