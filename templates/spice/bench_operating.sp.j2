* operating point of {{ cell }} at comparators {{ cases | map(attribute='k') | join(', ') }}, {{ corner }}, tails at {{ '%g' % tail_scale }} of design
{{ header }}
{{ netlist }}
{{ supplies }}
vclk clk 0 {{ '%g' % vdd }}

* COMPARATORS AT THEIR THRESHOLDS
* Each pair is balanced, its input equal to its tap. The op solver leaves a set-reset latch
* at its balanced point, where it draws crowbar current, so each latch is set by an initial
* condition and the cell is read at the end of a short transient with the clock held high.
{%- for case in cases %}
{%- set n = loop.index %}
vtop{{ n }} top{{ n }} cm {{ '%.8g' % case.top }}
vbot{{ n }} bot{{ n }} cm {{ '%.8g' % case.bot }}
xc{{ n }} top{{ n }} bot{{ n }} top{{ n }} bot{{ n }} clk vbn q{{ n }} qb{{ n }} avdd avss {{ cell }}
.ic v(q{{ n }})={{ '%g' % vdd }} v(qb{{ n }})=0
{%- endfor %}

.control
tran {{ '%.4g' % step }} {{ '%.4g' % stop }}
meas tran avdd_current find i(vavdd) at={{ '%.4g' % stop }}
let supply = -avdd_current - {{ '%.6g' % bias }}
echo "supply = $&supply"
{%- for case in cases %}
{%- set n = loop.index %}
{%- for node in nodes %}
meas tran {{ node }}_{{ n }} find v(xc{{ n }}.{{ node }}) at={{ '%.4g' % stop }}
{%- endfor %}
{%- for device, kind in devices %}
let vdsat_{{ device }}_{{ n }} = @m.xc{{ n }}.x{{ device }}.m{{ kind }}[vdsat]
echo "vdsat_{{ device }}_{{ n }} = $&vdsat_{{ device }}_{{ n }}"
{%- endfor %}
{%- endfor %}
.endc
.end
