* {{ cell }}: one preamp stage, StrongARM latch, NAND set-reset latch
.subckt {{ cell }} vinp vinn vtop vbot clk vbn q qb avdd avss
{%- macro fet(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ '%.3f' % dev.w }} l={{ "%.3f" % dev.l }} nf={{ dev.nf }}
{%- endmacro %}
{%- macro res(name, a, b) -%}
{%- set dev = devices[name] -%}
{%- for strip in range(dev.nf) %}
x{{ name }}{% if dev.nf > 1 %}_{{ strip }}{% endif %} {{ a }} {{ b }} avss {{ dev.model }} l={{ '%.3f' % dev.l }}
{%- endfor %}
{%- endmacro %}

* PREAMP, PAIR P AGAINST THE HIGH TAP
{{ fet('pin_p', 'o1n', 'vinp', 'tailp', 'avss') }}
{{ fet('pref_p', 'o1p', 'vtop', 'tailp', 'avss') }}
{{ fet('ptail_p', 'tailp', 'vbn', 'avss', 'avss') }}

* PREAMP, PAIR N AGAINST THE LOW TAP
{{ fet('pin_n', 'o1p', 'vinn', 'tailn', 'avss') }}
{{ fet('pref_n', 'o1n', 'vbot', 'tailn', 'avss') }}
{{ fet('ptail_n', 'tailn', 'vbn', 'avss', 'avss') }}

* PREAMP LOADS, ONE SUBCIRCUIT A STRIP
{{ res('pload_p', 'avdd', 'o1p') }}
{{ res('pload_n', 'avdd', 'o1n') }}

* CLOCK INVERTER, THE LATCH EVALUATES WHILE CLK IS LOW
{{ fet('ckinv_n', 'clkb', 'clk', 'avss', 'avss') }}
{{ fet('ckinv_p', 'clkb', 'clk', 'avdd', 'avdd') }}

* STRONGARM LATCH ON THE PREAMP OUTPUTS
{{ fet('lfoot', 'lf', 'clkb', 'avss', 'avss') }}
{{ fet('lin_p', 'lx', 'o1p', 'lf', 'avss') }}
{{ fet('lin_n', 'ly', 'o1n', 'lf', 'avss') }}
{{ fet('lxn_p', 'lon', 'lop', 'lx', 'avss') }}
{{ fet('lxn_n', 'lop', 'lon', 'ly', 'avss') }}
{{ fet('lxp_p', 'lon', 'lop', 'avdd', 'avdd') }}
{{ fet('lxp_n', 'lop', 'lon', 'avdd', 'avdd') }}
{{ fet('lpre_op', 'lop', 'clkb', 'avdd', 'avdd') }}
{{ fet('lpre_on', 'lon', 'clkb', 'avdd', 'avdd') }}
{{ fet('lpre_x', 'lx', 'clkb', 'avdd', 'avdd') }}
{{ fet('lpre_y', 'ly', 'clkb', 'avdd', 'avdd') }}

* SET-RESET LATCH, Q HIGH WHEN VINP - VINN IS ABOVE VTOP - VBOT
{{ fet('srq_pa', 'q', 'lon', 'avdd', 'avdd') }}
{{ fet('srq_pb', 'q', 'qb', 'avdd', 'avdd') }}
{{ fet('srq_na', 'q', 'lon', 'sq', 'avss') }}
{{ fet('srq_nb', 'sq', 'qb', 'avss', 'avss') }}
{{ fet('srqb_pa', 'qb', 'lop', 'avdd', 'avdd') }}
{{ fet('srqb_pb', 'qb', 'q', 'avdd', 'avdd') }}
{{ fet('srqb_na', 'qb', 'lop', 'sqb', 'avss') }}
{{ fet('srqb_nb', 'sqb', 'q', 'avss', 'avss') }}
.ends {{ cell }}
