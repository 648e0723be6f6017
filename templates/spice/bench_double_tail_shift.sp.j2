* threshold of {{ cell }} with {{ device }}'s gate shifted by {{ '%g' % (shift * 1e3) }} mV, {{ corner }}
{{ header }}
{{ netlist }}
* SUPPLIES
vavdd avdd 0 {{ '%g' % vdd }}
vavss avss 0 0
vcm cm 0 {{ '%.4f' % common_mode }}

* CLOCK, HIGH IN RESET; THE SECOND DECISION IS READ
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%.4g' % first }} {{ '%.4g' % slew }} {{ '%.4g' % slew }} {{ '%.4g' % low }} {{ '%.4g' % period }})

* COMPARATOR 16, TAPS AT THE COMMON MODE, ONE INSTANCE FOR EACH INPUT
{%- for input in inputs %}
{%- set n = loop.index %}
vinp{{ n }} inp{{ n }} cm {{ '%.8g' % (input / 2) }}
vinn{{ n }} inn{{ n }} cm {{ '%.8g' % (-input / 2) }}
xc{{ n }} inp{{ n }} inn{{ n }} cm cm clk avss q{{ n }} qb{{ n }} avdd avss {{ cell }}
{%- endfor %}

.control
tran {{ '%.4g' % step }} {{ '%.4g' % stop }} 0 {{ '%.4g' % step }}
{%- for input in inputs %}
meas tran q_{{ loop.index }} find v(q{{ loop.index }}) at={{ '%.4g' % read }}
{%- endfor %}
.endc
.end
