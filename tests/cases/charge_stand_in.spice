* stand-ins for the charge bench, ports of comparator_sky130, each deciding through comparator_stand_in
* charge_stand_in: rstatic draws vdd / rstatic from avdd all the time, and cdump, filled from avdd while
* clk is high and emptied into avss while clk is low, takes cdump * vdd from avdd in every cycle
.subckt charge_stand_in vinp vinn vtop vbot clk vbn q qb avdd avss cdump=100f rstatic=100k threshold=0
.model charge_switch sw vt=0.9 vh=0.1 ron=10 roff=1e12
xdecide vinp vinn vtop vbot clk vbn q qb avdd avss comparator_stand_in threshold={threshold}
rstatic avdd avss {rstatic}
bclkb clkb avss v = v(avdd, avss) - v(clk, avss)
sfill avdd dump clk avss charge_switch
sempty dump avss clkb avss charge_switch
cdump dump avss {cdump}
.ends charge_stand_in
