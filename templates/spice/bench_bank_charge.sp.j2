* avdd charge per clock cycle of {{ comparators | length }} {{ cell }} on one {{ bias_cell }}, every decision changing every cycle, {{ corner }}
{{ header }}
{{ netlist }}
{{ bias_netlist }}
* SUPPLIES
vavdd avdd 0 {{ '%g' % vdd }}
vavss avss 0 0
vcm cm 0 {{ '%.4f' % common_mode }}

* BIAS GENERATOR, IOUT TIED TO VBN, ITS AVDD THROUGH ITS OWN SENSE SOURCE
vbsense avdd bavdd 0
xbias iout vbn bavdd avss {{ bias_cell }}
viout iout vbn 0

* CLOCK, HIGH WHILE THE LATCHES RESET
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%g' % high }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % low_width }} {{ '%g' % period }})

* TAPS, IDEAL SOURCES ABOUT THE COMMON MODE
{%- for tap in taps %}
vt{{ tap.j }} t{{ tap.j }} cm dc {{ '%.8g' % tap.offset }}
{%- endfor %}

* COMPARATORS, EACH INPUT ABOVE ITS OWN THRESHOLD IN EVEN CYCLES AND BELOW IT IN ODD ONES
* Every comparator sits {{ '%+g' % offset_lsb }} and {{ '%+g' % -offset_lsb }} LSB from its threshold, so each decision changes every cycle.
vsense avdd cavdd 0
{%- for comparator in comparators %}
vinp{{ comparator.k }} inp{{ comparator.k }} cm pulse({{ '%.8g' % comparator.above.inp }} {{ '%.8g' % comparator.below.inp }} {{ '%g' % period }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % (period - edge) }} {{ '%g' % (2 * period) }})
vinn{{ comparator.k }} inn{{ comparator.k }} cm pulse({{ '%.8g' % comparator.above.inn }} {{ '%.8g' % comparator.below.inn }} {{ '%g' % period }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % (period - edge) }} {{ '%g' % (2 * period) }})
xc{{ comparator.k }} inp{{ comparator.k }} inn{{ comparator.k }} t{{ comparator.top }} t{{ comparator.bot }} clk vbn q{{ comparator.k }} qb{{ comparator.k }} cavdd avss {{ cell }}
{%- endfor %}

.control
save avdd vbn vsense#branch vbsense#branch viout#branch
{%- for group in comparators | batch(16) %}
save{% for comparator in group %} q{{ comparator.k }} qb{{ comparator.k }}{% endfor %}
{%- endfor %}
tran {{ '%g' % step }} {{ '%g' % stop }} 0 {{ '%g' % step }}
meas tran supply find v(avdd) at={{ '%g' % start }}
meas tran vbn find v(vbn) at={{ '%g' % start }}
meas tran charge integ i(vsense) from={{ '%g' % start }} to={{ '%g' % (start + 2 * period) }}
meas tran bias_charge integ i(vbsense) from={{ '%g' % start }} to={{ '%g' % (start + 2 * period) }}
meas tran iout avg i(viout) from={{ '%g' % start }} to={{ '%g' % (start + 2 * period) }}
meas tran reset_current avg i(vsense) from={{ '%g' % (start + high - reset_window) }} to={{ '%g' % (start + high) }}
{%- for read in reads %}
{%- set n = loop.index %}
{%- for comparator in comparators %}
meas tran q{{ comparator.k }}_{{ n }} find v(q{{ comparator.k }}) at={{ '%g' % read }}
meas tran qb{{ comparator.k }}_{{ n }} find v(qb{{ comparator.k }}) at={{ '%g' % read }}
{%- endfor %}
{%- endfor %}
.endc
.end
