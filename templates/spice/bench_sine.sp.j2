* coherent sine into {{ comparators | length }} {{ cell }}, {{ cycles }} cycles in {{ samples }} samples, {{ corner }}
{{ header }}
{{ netlist }}

{{ supplies }}
* COMPARATOR SUPPLY
* The comparators sit on their own metered branch of avdd, so their current leaves out the bias reference.
vmeter avdd cavdd 0

* CLOCK, HIGH WHILE THE LATCHES RESET, SAMPLING AT ITS FALLING EDGE
vclk clk 0 pulse({{ '%g' % vdd }} 0 {{ '%g' % high }} {{ '%g' % edge }} {{ '%g' % edge }} {{ '%g' % low_width }} {{ '%g' % period }})

* INPUT, {{ '%g' % amplitude_dbfs }} DBFS IN OPPOSITE PHASES ABOUT THE COMMON MODE
vinp inp cm sin(0 {{ '%.8g' % amplitude }} {{ '%.10g' % frequency }} 0 0 {{ '%.10g' % phase_deg }})
vinn inn cm sin(0 {{ '%.8g' % -amplitude }} {{ '%.10g' % frequency }} 0 0 {{ '%.10g' % phase_deg }})

* TAPS, IDEAL SOURCES ABOUT THE COMMON MODE
{%- for tap in taps %}
vt{{ tap.j }} t{{ tap.j }} cm dc {{ '%.8g' % tap.offset }}
{%- endfor %}

* COMPARATORS, PAIR P ON TAP {{ comparators | length + 1 }} - K AND PAIR N ON TAP K
* Each set-reset latch starts in the state that its first decision sets, so none starts metastable.
{%- for comparator in comparators %}
xc{{ comparator.k }} inp inn t{{ comparator.top }} t{{ comparator.bot }} clk vbn q{{ comparator.k }} qb{{ comparator.k }} cavdd avss {{ cell }}
.ic v(q{{ comparator.k }})={{ '%g' % (vdd if comparator.first_high else 0) }} v(qb{{ comparator.k }})={{ '%g' % (0 if comparator.first_high else vdd) }}
{%- endfor %}

.control
{%- for group in comparators | batch(16) %}
save{% for comparator in group %} q{{ comparator.k }}{% endfor %}
{%- endfor %}
save vmeter#branch
tran {{ '%g' % time_step }} {{ '%.10g' % stop }} 0 {{ '%g' % max_step }}

* RECORD
echo "comparators = {{ comparators | length }}"
echo "samples = {{ samples }}"
echo "cycles = {{ cycles }}"
echo "phase = {{ '%.10g' % phase }}"
echo "supply = {{ '%g' % vdd }}"
meas tran avdd_current avg i(vmeter) from={{ '%.10g' % first }} to={{ '%.10g' % stop }}

* CODES, EVERY Q IN THE LOW PHASE AFTER ITS SAMPLING EDGE
{%- for read in reads %}
{%- set n = loop.index0 %}
{%- for comparator in comparators %}
meas tran q{{ comparator.k }}_{{ n }} find v(q{{ comparator.k }}) at={{ '%.10g' % read }}
{%- endfor %}
{%- endfor %}
.endc
.end
