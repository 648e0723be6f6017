* mismatch samples of {{ nmos }}, {{ pmos }} and {{ resistor }} at {{ corner }}
{{ header }}
vgn gn 0 dc 0
egp gp 0 gn 0 -1
vdn dn 0 dc {{ '%g' % vds }}
vdp dp 0 dc {{ '%g' % -vds }}

* NFETS
{%- for device in nfets %}
xn{{ device.index }} dn gn 0 0 {{ nmos }} w={{ '%g' % device.w }} l={{ '%g' % device.l }} nf=1
{%- endfor %}

* PFETS
{%- for device in pfets %}
xp{{ device.index }} dp gp 0 0 {{ pmos }} w={{ '%g' % device.w }} l={{ '%g' % device.l }} nf=1
{%- endfor %}

* RESISTORS
{%- for device in resistors %}
vr{{ device.index }} r{{ device.index }} 0 dc {{ '%g' % vres }}
xr{{ device.index }} r{{ device.index }} 0 0 {{ resistor }} l={{ '%g' % device.l }}
{%- endfor %}

.control
set wr_singlescale
{%- if nfets %}
save {% for device in nfets %}@m.xn{{ device.index }}.m{{ nmos }}[id] {% endfor %}
{%- endif %}
{%- if pfets %}
save {% for device in pfets %}@m.xp{{ device.index }}.m{{ pmos }}[id] {% endfor %}
{%- endif %}
{%- if resistors %}
save {% for device in resistors %}i(vr{{ device.index }}) {% endfor %}
{%- endif %}
dc vgn {{ '%g' % vgs_start }} {{ '%g' % vgs_stop }} {{ '%g' % vgs_step }}
wrdata {{ output }}{% for device in nfets %} @m.xn{{ device.index }}.m{{ nmos }}[id]{% endfor %}{% for device in pfets %} @m.xp{{ device.index }}.m{{ pmos }}[id]{% endfor %}{% for device in resistors %} i(vr{{ device.index }}){% endfor %}
.endc
.end
