* stand-in for the sine bench: the sampling comparator stand-in with an 18 kohm load on avdd
.subckt sine_stand_in vinp vinn vtop vbot clk vbn q qb avdd avss
xsample vinp vinn vtop vbot clk vbn q qb avdd avss comparator_stand_in
rload avdd avss 18k
.ends sine_stand_in
