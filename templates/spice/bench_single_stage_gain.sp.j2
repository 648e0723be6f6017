* first stage gain of {{ cell }} at the balanced point, {{ corner }}
{{ header }}
{{ netlist }}
{{ supplies }}
vclk clk 0 {{ '%g' % vdd }}

* INPUTS A STEP EITHER SIDE OF THE THRESHOLD
vdp dp 0 {{ '%g' % (step / 2) }}
ep1 inp1 cm dp 0 1
en1 inn1 cm dp 0 -1
ep2 inp2 cm dp 0 -1
en2 inn2 cm dp 0 1
xabove inp1 inn1 cm cm clk vbn qa qba avdd avss {{ cell }}
xbelow inp2 inn2 cm cm clk vbn qb qbb avdd avss {{ cell }}

.control
op
let first = (v(xabove.o1p) - v(xabove.o1n) - v(xbelow.o1p) + v(xbelow.o1n)) / {{ '%g' % (2 * step) }}
let out1 = (v(xabove.o1p) + v(xabove.o1n)) / 2
echo "gain_first = $&first"
echo "out1 = $&out1"
.endc
.end
