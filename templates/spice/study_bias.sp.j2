* resistor and diode tail reference at {{ corner }}
{{ header }}
vdd avdd 0 {{ vdd }}
xr avdd vbn 0 {{ resistor }} l={{ '%.3f' % length }}
xm vbn vbn 0 0 {{ nmos }} w={{ '%.3f' % w }} l={{ '%.3f' % l }}
.control
op
let ibias = -i(vdd)
echo "ibias = $&ibias"
echo "vbn = $&v(vbn)"
.endc
.end
