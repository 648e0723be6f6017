* avdd charge per clock cycle of {{ cell }}, decision changing every cycle, {{ corner }}
{{ header }}
{{ netlist }}
{{ supplies }}
* CLOCK, HIGH WHILE THE LATCH RESETS
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%g' % high }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % low_width }} {{ '%g' % period }})

* INPUT, ABOVE THE THRESHOLD IN EVEN CYCLES AND BELOW IT IN ODD ONES
* The input steps at each rising clock edge, so it has the whole reset phase to settle.
* comparator {{ k }}, {{ '%+g' % offset_lsb }} and {{ '%+g' % -offset_lsb }} LSB from its threshold
vinp inp cm pulse({{ '%.8g' % above.inp }} {{ '%.8g' % below.inp }} {{ '%g' % period }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % (period - edge) }} {{ '%g' % (2 * period) }})
vinn inn cm pulse({{ '%.8g' % above.inn }} {{ '%.8g' % below.inn }} {{ '%g' % period }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % (period - edge) }} {{ '%g' % (2 * period) }})
vtop top cm {{ '%.8g' % above.top }}
vbot bot cm {{ '%.8g' % above.bot }}

* COMPARATOR, ITS AVDD THROUGH ITS OWN SENSE SOURCE
vsense avdd avddc 0
xc inp inn top bot clk vbn q qb avddc avss {{ cell }}

.control
tran {{ '%g' % step }} {{ '%g' % stop }} 0 {{ '%g' % step }}
meas tran supply find v(avdd) at={{ '%g' % start }}
meas tran charge integ i(vsense) from={{ '%g' % start }} to={{ '%g' % (start + 2 * period) }}
meas tran reset_current avg i(vsense) from={{ '%g' % (start + high - reset_window) }} to={{ '%g' % (start + high) }}
{%- for read in reads %}
meas tran q_{{ loop.index }} find v(q) at={{ '%g' % read }}
meas tran qb_{{ loop.index }} find v(qb) at={{ '%g' % read }}
{%- endfor %}
.endc
.end
