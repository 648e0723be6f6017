* decision and charge per cycle of {{ cell }}, {{ corner }}
{{ header }}
{{ netlist }}
* SUPPLIES
* The charge instance has an avdd source of its own; vbn is tied to avss, because the
* cell leaves it unconnected.
vavdd avdd 0 {{ '%g' % vdd }}
vcharge avddq 0 {{ '%g' % vdd }}
vavss avss 0 0
vcm cm 0 {{ '%.4f' % common_mode }}

* CLOCK, HIGH IN RESET, FALLING AT {{ '%.4g' % first }} S AND ONCE EACH PERIOD AFTER
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%.4g' % first }} {{ '%.4g' % slew }} {{ '%.4g' % slew }} {{ '%.4g' % low }} {{ '%.4g' % period }})

* DECISION CASES, TAPS AT THEIR LADDER LEVELS FROM THE COMMON MODE
{%- for case in cases %}
{%- set n = loop.index %}
* case {{ n }}: comparator {{ case.k }}, {{ '%+g' % case.offset_lsb }} LSB from its threshold
vinp{{ n }} inp{{ n }} cm {{ '%.8g' % case.inp }}
vinn{{ n }} inn{{ n }} cm {{ '%.8g' % case.inn }}
vtop{{ n }} top{{ n }} cm {{ '%.8g' % case.top }}
vbot{{ n }} bot{{ n }} cm {{ '%.8g' % case.bot }}
xc{{ n }} inp{{ n }} inn{{ n }} top{{ n }} bot{{ n }} clk avss q{{ n }} qb{{ n }} avdd avss {{ cell }}
{%- endfor %}

* CHARGE INSTANCE, COMPARATOR {{ charge.k }}, ITS INPUT SWAPPING SIGN IN EACH HIGH PHASE
* The decision then changes in every cycle, as the charge equation takes it.
vinpq inpq cm pulse({{ '%.8g' % charge.low_inp }} {{ '%.8g' % charge.high_inp }} {{ '%.4g' % charge.swap }} {{ '%.4g' % slew }} {{ '%.4g' % slew }} {{ '%.4g' % (period - slew) }} {{ '%.4g' % (2 * period) }})
vinnq innq cm pulse({{ '%.8g' % charge.low_inn }} {{ '%.8g' % charge.high_inn }} {{ '%.4g' % charge.swap }} {{ '%.4g' % slew }} {{ '%.4g' % slew }} {{ '%.4g' % (period - slew) }} {{ '%.4g' % (2 * period) }})
vtopq topq cm {{ '%.8g' % charge.top }}
vbotq botq cm {{ '%.8g' % charge.bot }}
xq inpq innq topq botq clk avss qq qbq avddq avss {{ cell }}

.control
tran {{ '%.4g' % step }} {{ '%.4g' % stop }} 0 {{ '%.4g' % step }}
meas tran supply find v(avdd) at={{ '%.4g' % read }}
{%- for case in cases %}
{%- set n = loop.index %}
let difference_{{ n }} = abs(v(xc{{ n }}.lp) - v(xc{{ n }}.ln))
meas tran split_{{ n }} trig v(clk) val={{ '%g' % (vdd / 2) }} fall=1 td={{ '%.4g' % since }} targ difference_{{ n }} val={{ '%g' % (vdd / 2) }} rise=1 td={{ '%.4g' % since }}
meas tran q_{{ n }} find v(q{{ n }}) at={{ '%.4g' % read }}
meas tran qb_{{ n }} find v(qb{{ n }}) at={{ '%.4g' % read }}
{%- endfor %}
meas tran charge integ i(vcharge) from={{ '%.4g' % since }} to={{ '%.4g' % (since + period) }}
meas tran qq_before find v(qq) at={{ '%.4g' % since }}
meas tran qq_after find v(qq) at={{ '%.4g' % read }}
.endc
.end
