* comparator decisions on differential ramps of {{ slope }} LSB/ns, {{ corner }}
{{ header }}
{{ netlist }}
vdd avdd 0 {{ vdd }}
vss avss 0 0
vbn vbn 0 {{ vbn }}
vref vref 0 {{ common_mode }}
vclk clk 0 pulse({{ vdd }} 0 {{ edge }} 50p 50p 10n 40n)
{%- for ramp in ramps %}
vp{{ loop.index }} p{{ loop.index }} 0 pwl({{ ramp.positive }})
vn{{ loop.index }} n{{ loop.index }} 0 pwl({{ ramp.negative }})
x{{ loop.index }} p{{ loop.index }} n{{ loop.index }} vref vref clk vbn q{{ loop.index }} qb{{ loop.index }} avdd avss {{ cell }}
{%- endfor %}
.control
tran 20p {{ stop }}
{%- for ramp in ramps %}
meas tran q{{ loop.index }} find v(q{{ loop.index }}) at={{ read }}
{%- endfor %}
.endc
.end
