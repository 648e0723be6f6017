* clock to output of {{ cell }}, {{ cases | length }} cases, {{ corner }}
{{ header }}
{{ netlist }}
{{ supplies }}
* CLOCK, HIGH WHILE THE FIRST STAGE SETTLES, THEN ONE DECISION
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%.4g' % edge }} {{ '%.4g' % slew }} {{ '%.4g' % slew }} {{ '%.4g' % low }} {{ '%.4g' % (2 * low) }})

* CASES, INPUTS AND TAPS SET FROM THE COMMON MODE
* Each set-reset latch starts holding the opposite of the expected decision, so q must
* cross half the supply when this decision sets it.
{%- for case in cases %}
{%- set n = loop.index %}
* case {{ n }}: comparator {{ case.k }}, {{ '%+g' % case.offset_lsb }} LSB from its threshold
vinp{{ n }} inp{{ n }} cm {{ '%.8g' % case.inp }}
vinn{{ n }} inn{{ n }} cm {{ '%.8g' % case.inn }}
vtop{{ n }} top{{ n }} cm {{ '%.8g' % case.top }}
vbot{{ n }} bot{{ n }} cm {{ '%.8g' % case.bot }}
xc{{ n }} inp{{ n }} inn{{ n }} top{{ n }} bot{{ n }} clk vbn q{{ n }} qb{{ n }} avdd avss {{ cell }}
.ic v(q{{ n }})={{ '%g' % (0 if case.offset_lsb > 0 else vdd) }} v(qb{{ n }})={{ '%g' % (vdd if case.offset_lsb > 0 else 0) }}
{%- endfor %}

.control
tran {{ '%.4g' % step }} {{ '%.4g' % stop }} 0 {{ '%.4g' % step }}
meas tran supply find v(avdd) at={{ '%.4g' % read }}
{%- for case in cases %}
{%- set n = loop.index %}
meas tran output_{{ n }} trig v(clk) val={{ '%g' % (vdd / 2) }} fall=1 targ v(q{{ n }}) val={{ '%g' % (vdd / 2) }} {{ 'rise' if case.offset_lsb > 0 else 'fall' }}=1 td={{ '%.4g' % edge }}
meas tran q_{{ n }} find v(q{{ n }}) at={{ '%.4g' % read }}
meas tran qb_{{ n }} find v(qb{{ n }}) at={{ '%.4g' % read }}
{%- endfor %}
.endc
.end
