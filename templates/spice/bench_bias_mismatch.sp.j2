* bias generator {{ cell }}, {{ samples }} copies with mismatch, one tail each, {{ corner }}
{{ header }}
{{ netlist }}

* SUPPLIES
vref aref 0 {{ '%g' % vdd }}
vavss avss 0 0
vdrain drain 0 {{ '%.4f' % drain }}

* ONE REFERENCE AND ONE TAIL A SAMPLE
{%- for sample in range(1, samples + 1) %}
xbias{{ sample }} iout{{ sample }} vbn{{ sample }} aref avss {{ cell }}
viout{{ sample }} iout{{ sample }} vbn{{ sample }} 0
vtail{{ sample }} drain dtail{{ sample }} 0
xtail{{ sample }} dtail{{ sample }} vbn{{ sample }} avss avss {{ tail.model }} w={{ '%.3f' % tail.w }} l={{ "%.3f" % tail.l }} nf={{ tail.nf }}
{%- endfor %}

.control
op
{%- for sample in range(1, samples + 1) %}
let iout{{ sample }} = i(viout{{ sample }})
let tail{{ sample }} = i(vtail{{ sample }})
echo "iout{{ sample }} = $&iout{{ sample }}"
echo "tail{{ sample }} = $&tail{{ sample }}"
{%- endfor %}
.endc
.end
