* charge kicked into the taps by {{ cell }} at each clock edge, {{ corner }}
{{ header }}
{{ netlist }}
{{ supplies }}
* CLOCK, HIGH WHILE THE LATCH RESETS
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%g' % high }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % low_width }} {{ '%g' % period }})

* COMPARATORS, ONE FOR EACH DECISION, TAPS AND INPUTS HELD BY SOURCES
{%- for case in cases %}
{%- set n = loop.index %}
* {{ case.decision }}: comparator {{ case.k }}, {{ '%+g' % case.offset_lsb }} LSB from its threshold
vinp{{ n }} inp{{ n }} cm {{ '%.8g' % case.inp }}
vinn{{ n }} inn{{ n }} cm {{ '%.8g' % case.inn }}
vtop{{ n }} top{{ n }} cm {{ '%.8g' % case.top }}
vbot{{ n }} bot{{ n }} cm {{ '%.8g' % case.bot }}
xc{{ n }} inp{{ n }} inn{{ n }} top{{ n }} bot{{ n }} clk vbn q{{ n }} qb{{ n }} avdd avss {{ cell }}
{%- endfor %}

.control
tran {{ '%g' % step }} {{ '%g' % stop }} 0 {{ '%g' % step }}

* A positive current through a tap or input source leaves the comparator's pin, so
* its integral is the charge pushed into the tap or input.
{%- for case in cases %}
{%- set n = loop.index %}
{%- for port in ports %}
let q{{ port }}{{ n }} = integ(i(v{{ port }}{{ n }}))
{%- for edge in edges %}
meas tran {{ port }}_{{ case.decision }}_{{ edge.name }}_start find q{{ port }}{{ n }} at={{ '%g' % edge.start }}
meas tran {{ port }}_{{ case.decision }}_{{ edge.name }}_max max q{{ port }}{{ n }} from={{ '%g' % edge.start }} to={{ '%g' % edge.stop }}
meas tran {{ port }}_{{ case.decision }}_{{ edge.name }}_min min q{{ port }}{{ n }} from={{ '%g' % edge.start }} to={{ '%g' % edge.stop }}
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc
.end
