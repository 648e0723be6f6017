* bias generator {{ cell }} feeding one first stage of {{ comparator }}, {{ corner }}
{{ header }}
{{ netlist }}
{%- macro fet(name, d, g, s) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} avss {{ dev.model }} w={{ '%.3f' % dev.w }} l={{ "%.3f" % dev.l }} nf={{ dev.nf }}
{%- endmacro %}

* SUPPLIES, THE REFERENCE ON ITS OWN SOURCE
vref aref 0 {{ '%g' % vdd }}
vstage avdd 0 {{ '%g' % vdd }}
vavss avss 0 0
vcm cm 0 {{ '%.4f' % common_mode }}
xbias iout vbn aref avss {{ cell }}
viout iout vbn 0

* FIRST STAGE AT ITS BALANCED POINT, TAIL CURRENTS THROUGH VTAILP AND VTAILN
{{ fet('pin_p', 'o1n', 'cm', 'tailp') }}
{{ fet('pref_p', 'o1p', 'cm', 'tailp') }}
vtailp tailp dtailp 0
{{ fet('ptail_p', 'dtailp', 'vbn', 'avss') }}
{{ fet('pin_n', 'o1p', 'cm', 'tailn') }}
{{ fet('pref_n', 'o1n', 'cm', 'tailn') }}
vtailn tailn dtailn 0
{{ fet('ptail_n', 'dtailn', 'vbn', 'avss') }}
vloadp avdd loadp 0
{%- for strip in range(devices.pload_p.nf) %}
xpload_p_{{ strip }} loadp o1p avss {{ devices.pload_p.model }} l={{ '%.3f' % devices.pload_p.l }}
{%- endfor %}
vloadn avdd loadn 0
{%- for strip in range(devices.pload_n.nf) %}
xpload_n_{{ strip }} loadn o1n avss {{ devices.pload_n.model }} l={{ '%.3f' % devices.pload_n.l }}
{%- endfor %}

.control
op
let iout = i(viout)
let tail = i(vtailp)
let supply = -i(vref)
let gm = @m.xpin_p.m{{ devices.pin_p.model }}[gm]
let gmr = gm * ({{ '%g' % vdd }} - v(o1p)) / i(vloadp)
let drain = v(dtailp)
echo "iout = $&iout"
echo "tail = $&tail"
echo "supply = $&supply"
echo "gm = $&gm"
echo "gmr = $&gmr"
echo "tail_drain = $&drain"
.endc
.end
