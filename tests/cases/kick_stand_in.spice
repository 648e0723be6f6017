* stand-in for the kick bench, ports of comparator_sky130
* kick_stand_in: each tap couples to clk through its own capacitor, so each clock edge moves ctop * vdd and cbot * vdd
.subckt kick_stand_in vinp vinn vtop vbot clk vbn q qb avdd avss ctop=1f cbot=1f
cktop vtop clk {ctop}
ckbot vbot clk {cbot}
rq q avss 1meg
rqb qb avss 1meg
.ends kick_stand_in
