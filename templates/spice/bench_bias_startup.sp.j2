* {{ cell }} start-up on avdd ramps of {{ ramps | map(attribute='label') | join(' and ') }}, a comparator tail on each vbn
{%- if header %}
{{ header }}
{%- endif %}
{%- if netlist %}
{{ netlist }}
{%- endif %}
* signoff sets vdd after this default, and the last .param wins
.param vdd={{ '%g' % vdd }}

* RAMPS
* Each supply holds {vdd} for the operating point and ramps from 0 in the transient.
{%- for ramp in ramps %}
{%- set n = ramp.name %}
vavdd_{{ n }} avdd_{{ n }} 0 dc {vdd} pwl(0 0 {{ '%g' % ramp.rise }} {vdd})
x{{ n }} iout_{{ n }} vbn_{{ n }} avdd_{{ n }} 0 {{ cell }}
vtie_{{ n }} iout_{{ n }} vbn_{{ n }} 0
vdrain_{{ n }} drain_{{ n }} 0 {{ '%g' % drain }}
xtail_{{ n }} drain_{{ n }} vbn_{{ n }} 0 0 {{ tail.model }} w={{ '%.3f' % tail.w }} l={{ '%.3f' % tail.l }} nf={{ tail.nf }}
.nodeset v(x{{ n }}.vn)={{ '%g' % nodeset_vn }} v(x{{ n }}.vp)={vdd-{{ '%g' % nodeset_vp_drop }}}
{%- endfor %}

* Trapezoidal integration rings after this cell's start-up. On the schematic at ss_hot it read the fast
* tail 0.2% to 3.9% off at 3 us as the largest step went from 5 ns to 50 ns, where gear read 1.29% to 1.37%.
.option method=gear

.control
* DC TAIL CURRENTS
op
{%- for ramp in ramps %}
{%- set n = ramp.name %}
let dc_{{ n }} = -i(vdrain_{{ n }})
set dc_{{ n }} = "$&dc_{{ n }}"
let dc_{{ n }}_ua = 1e6 * dc_{{ n }}
echo "tail_dc_{{ n }}_ua = $&dc_{{ n }}_ua"
{%- endfor %}

* START-UP FROM ZERO
* uic keeps the transient off the operating point, so every node starts at 0 V.
tran {{ '%g' % step }} {{ '%g' % stop }} 0 {{ '%g' % max_step }} uic
{%- for ramp in ramps %}
{%- set n = ramp.name %}
let tail_{{ n }} = -i(vdrain_{{ n }})
if $dc_{{ n }} < {{ '%.6g' % floor }}
  echo "tail_error_pct = 100"
  echo "{{ n }} ramp: the DC tail current lies below {{ '%.6g' % floor }} A"
else
  meas tran tail_read_{{ n }} find tail_{{ n }} at={{ '%g' % ramp.read }}
  let error_{{ n }} = 100 * abs(tail_read_{{ n }} - $dc_{{ n }}) / $dc_{{ n }}
  echo "tail_error_pct = $&error_{{ n }}"
  let outside_{{ n }} = abs(tail_{{ n }} - $dc_{{ n }}) gt {{ '%g' % band }} * $dc_{{ n }}
  let entry_{{ n }} = vecmin(time + {{ '%g' % (10 * stop) }} * outside_{{ n }})
  if entry_{{ n }} < {{ '%g' % stop }}
    let startup_{{ n }}_us = 1e6 * entry_{{ n }}
    echo "startup_{{ n }}_us = $&startup_{{ n }}_us"
  else
    echo "{{ n }} ramp: the tail never comes within {{ '%g' % (100 * band) }} % of its DC current"
  end
end
{%- endfor %}
.endc
.end
