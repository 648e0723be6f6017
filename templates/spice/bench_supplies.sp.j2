* SUPPLIES AND BIAS
vavdd avdd 0 {{ '%g' % vdd }}
vavss avss 0 0
vcm cm 0 {{ '%.4f' % common_mode }}
{%- if current > 0 %}
ibias avdd vbn {{ '%.5g' % current }}
xbias vbn vbn avss avss {{ model }} w={{ "%.3f" % w }} l={{ "%.3f" % l }}
{%- else %}
vvbn vbn avss 0
{%- endif %}
