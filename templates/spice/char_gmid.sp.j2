* gm/ID sweep of {{ model }} at {{ corner }}, L = {{ '%g' % l }} um
{{ header }}
vg g 0 dc 0
{% for device in devices %}
vd{{ device.index }} d{{ device.index }} 0 dc {{ '%g' % (polarity * device.vds) }}
xm{{ device.index }} d{{ device.index }} g 0 0 {{ model }} w={{ '%g' % device.w }} l={{ '%g' % l }} nf=1 ad={{ '%g' % device.ad }} as={{ '%g' % device.ad }} pd={{ '%g' % device.pd }} ps={{ '%g' % device.pd }}
{%- endfor %}

.control
set wr_singlescale
{%- for device in devices %}
save {% for probe in probes %}@m.xm{{ device.index }}.m{{ model }}[{{ probe }}] {% endfor %}
{%- endfor %}
dc vg 0 {{ '%g' % (polarity * vgs_stop) }} {{ '%g' % (polarity * vgs_step) }}
wrdata {{ output }}{% for device in devices %}{% for probe in probes %} @m.xm{{ device.index }}.m{{ model }}[{{ probe }}]{% endfor %}{% endfor %}
.endc
.end
