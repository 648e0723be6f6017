* {{ cell }}: constant-gm reference with start-up, and the diode that sets vbn
.subckt {{ cell }} iout vbn avdd avss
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

* CORE, THE WIDE DEVICE ON THE RESISTOR
{{ fet('core_n1', 'vn', 'vn', 'avss', 'avss') }}
{{ fet('core_n2', 'vp', 'vn', 'vr', 'avss') }}
{{ res('core_r', 'vr', 'avss') }}
{{ fet('core_p1', 'vn', 'vp', 'avdd', 'avdd') }}
{{ fet('core_p2', 'vp', 'vp', 'avdd', 'avdd') }}

* OUTPUT, IOUT IS TIED TO VBN OUTSIDE THE CELL
{{ fet('out_p', 'iout', 'vp', 'avdd', 'avdd') }}
{{ fet('out_n', 'vbn', 'vbn', 'avss', 'avss') }}

* START-UP, SX STAYS HIGH UNTIL VBN IS UP
{{ fet('start_pa', 'su', 'avss', 'avdd', 'avdd') }}
{{ fet('start_pb', 'sx', 'avss', 'su', 'avdd') }}
{{ fet('start_sense', 'sx', 'vbn', 'avss', 'avss') }}
{{ fet('start_kick', 'vp', 'sx', 'avss', 'avss') }}
.ends {{ cell }}
