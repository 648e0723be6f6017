* {{ model }} at one operating point, {{ corner }}
{{ header }}
vg g 0 dc {{ '%.6g' % (polarity * vgs) }}
vd d 0 dc {{ '%.6g' % (polarity * vds) }}
xm d g 0 0 {{ model }} w={{ '%.6g' % w }} l={{ '%.6g' % l }} nf={{ nf }} ad={{ '%.6g' % ad }} as={{ '%.6g' % ad }} pd={{ '%.6g' % pd }} ps={{ '%.6g' % pd }}

.control
op
let id = abs(@m.xm.m{{ model }}[id])
let gm = @m.xm.m{{ model }}[gm]
let gds = @m.xm.m{{ model }}[gds]
echo "id = $&id"
echo "gm = $&gm"
echo "gds = $&gds"
.endc
.end
