* {{ cell }}: clocked double-tail comparator, NAND set-reset latch
* vbn is a port of the bank's comparator cell and is left unconnected here, because
* neither stage draws a bias current. Every device carries the source and drain
* diffusions the gm/ID tables were swept with, so that the schematic holds the junctions
* the sizing counts.
.subckt {{ cell }} vinp vinn vtop vbot clk vbn q qb avdd avss
{%- macro fet(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
{%- set area = dev.w * diffusion -%}
{%- set perimeter = 2 * (dev.w / dev.nf + diffusion) * dev.nf -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ '%.3f' % dev.w }} l={{ "%.3f" % dev.l }} nf={{ dev.nf }} ad={{ '%.4g' % area }} as={{ '%.4g' % area }} pd={{ '%.4g' % perimeter }} ps={{ '%.4g' % perimeter }}
{%- endmacro %}

* CLOCK INVERTER, THE FIRST STAGE INTEGRATES WHILE CLK IS LOW
{{ fet('ckinv_n', 'clkb', 'clk', 'avss', 'avss') }}
{{ fet('ckinv_p', 'clkb', 'clk', 'avdd', 'avdd') }}

* FIRST STAGE, PAIR P AGAINST THE HIGH TAP
{{ fet('pin_p', 'dn', 'vinp', 'sp', 'avss') }}
{{ fet('pref_p', 'dp', 'vtop', 'sp', 'avss') }}
{{ fet('ftail_p', 'sp', 'clkb', 'avss', 'avss') }}

* FIRST STAGE, PAIR N AGAINST THE LOW TAP
{{ fet('pin_n', 'dp', 'vinn', 'sn', 'avss') }}
{{ fet('pref_n', 'dn', 'vbot', 'sn', 'avss') }}
{{ fet('ftail_n', 'sn', 'clkb', 'avss', 'avss') }}

* FIRST STAGE PRECHARGE
{{ fet('fpre_p', 'dp', 'clkb', 'avdd', 'avdd') }}
{{ fet('fpre_n', 'dn', 'clkb', 'avdd', 'avdd') }}

* KICKBACK NEUTRALISATION
* Each input sees the drain opposite its own device through a dummy whose source and
* drain both sit on that drain, so a split of dp and dn reaches no input.
{{ fet('kn_inp', 'dp', 'vinp', 'dp', 'avss') }}
{{ fet('kn_ref_p', 'dn', 'vtop', 'dn', 'avss') }}
{{ fet('kn_inn', 'dn', 'vinn', 'dn', 'avss') }}
{{ fet('kn_ref_n', 'dp', 'vbot', 'dp', 'avss') }}

* SECOND STAGE, OUTPUTS HELD LOW UNTIL DP AND DN FALL
{{ fet('ltail', 'lt', 'clk', 'avdd', 'avdd') }}
{{ fet('lin_p', 'lp', 'dn', 'avss', 'avss') }}
{{ fet('lin_n', 'ln', 'dp', 'avss', 'avss') }}
{{ fet('lxn_p', 'lp', 'ln', 'avss', 'avss') }}
{{ fet('lxn_n', 'ln', 'lp', 'avss', 'avss') }}
{{ fet('lxp_p', 'lp', 'ln', 'lt', 'avdd') }}
{{ fet('lxp_n', 'ln', 'lp', 'lt', 'avdd') }}

* OUTPUT INVERTERS, LOW ACTIVE SET AND RESET
{{ fet('oinv_pn', 'sb', 'lp', 'avss', 'avss') }}
{{ fet('oinv_pp', 'sb', 'lp', 'avdd', 'avdd') }}
{{ fet('oinv_nn', 'rb', 'ln', 'avss', 'avss') }}
{{ fet('oinv_np', 'rb', 'ln', 'avdd', 'avdd') }}

* SET-RESET LATCH, Q HIGH WHEN VINP - VINN IS ABOVE VTOP - VBOT
{{ fet('srq_pa', 'q', 'sb', 'avdd', 'avdd') }}
{{ fet('srq_pb', 'q', 'qb', 'avdd', 'avdd') }}
{{ fet('srq_na', 'q', 'sb', 'sq', 'avss') }}
{{ fet('srq_nb', 'sq', 'qb', 'avss', 'avss') }}
{{ fet('srqb_pa', 'qb', 'rb', 'avdd', 'avdd') }}
{{ fet('srqb_pb', 'qb', 'q', 'avdd', 'avdd') }}
{{ fet('srqb_na', 'qb', 'rb', 'sqb', 'avss') }}
{{ fet('srqb_nb', 'sqb', 'q', 'avss', 'avss') }}
.ends {{ cell }}
