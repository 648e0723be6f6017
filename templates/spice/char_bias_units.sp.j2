* bias generator units of {{ nmos }} and {{ pmos }} at {{ corner }}
{{ header }}
vg g 0 dc 0
{%- for device in devices %}
vs{{ device.index }} s{{ device.index }} 0 dc {{ '%g' % (device.polarity * device.vsb) }}
eg{{ device.index }} g{{ device.index }} s{{ device.index }} g 0 {{ device.polarity }}
vd{{ device.index }} d{{ device.index }} s{{ device.index }} dc {{ '%g' % (device.polarity * device.vds) }}
xm{{ device.index }} d{{ device.index }} g{{ device.index }} s{{ device.index }} 0 {{ device.model }} w={{ '%g' % device.w }} l={{ '%g' % device.l }} nf=1
{%- endfor %}

.control
set wr_singlescale
save {% for device in devices %}@m.xm{{ device.index }}.m{{ device.model }}[id] {% endfor %}
dc vg 0 {{ '%g' % vgs_stop }} {{ '%g' % vgs_step }}
wrdata {{ output }}{% for device in devices %} @m.xm{{ device.index }}.m{{ device.model }}[id]{% endfor %}
.endc
.end
