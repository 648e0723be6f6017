* stand-in for the kick bench, ports of comparator_sky130
* kick_input_stand_in: vtop and vinp couple to clk through their own capacitors, so each clock edge
* moves ctop * vdd and cinp * vdd
.subckt kick_input_stand_in vinp vinn vtop vbot clk vbn q qb avdd avss ctop=1f cinp=1f
cktop vtop clk {ctop}
ckinp vinp clk {cinp}
rq q avss 1meg
rqb qb avss 1meg
.ends kick_input_stand_in
