* stand-ins for the clock to output bench, ports of comparator_sky130
* output_stand_in: q leaves the level it held in reset 300 ps after the falling clock edge and holds
* its decision through the next reset; invert=1 decides the wrong way
.subckt output_stand_in vinp vinn vtop vbot clk vbn q qb avdd avss invert=0
.model pass sw vt=0.9 vh=0.1 ron=100 roff=1e12
tlate clk avss late avss z0=50 td=300p
rlate late avss 50
topen clk avss open avss z0=50 td=100p
ropen open avss 50
bopenb openb avss v = v(avdd, avss) - v(open, avss)
bsign sign avss v = ((v(vinp) - v(vinn)) > (v(vtop) - v(vbot)) ? 1 : 0) != invert ? 1 : 0
bdecided decided avss v = v(sign) > 0.5 ? v(avdd) - v(late) : v(late)
spass decided q openb avss pass
cq q avss 10f
bqb qb avss v = v(avdd) - v(q)
.ends output_stand_in

* output_stuck: q holds the level it starts with, so it never crosses
.subckt output_stuck vinp vinn vtop vbot clk vbn q qb avdd avss
rq q avss 1e12
cq q avss 10f
bqb qb avss v = v(avdd) - v(q)
.ends output_stuck
