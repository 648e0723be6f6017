* stand-in for the start-up bench, ports of bias_sky130, and a tail whose current is known
* bias_stand_in: vbn settles to 0.42 avdd through an RC of time constant tau, and is at 0.42 vdd in DC
.subckt bias_stand_in iout vbn avdd avss tau=1n
evbn follow avss avdd avss 0.42
rvbn follow vbn 1meg
cvbn vbn avss {tau / 1meg}
rvn vn avss 1meg
rvp vp avss 1meg
.ends bias_stand_in
* tail_stand_in: drain current 10 uA/V of gate voltage for each unit of w / l
.subckt tail_stand_in d g s b w=1 l=1 nf=1
gtail d s g s {1e-5 * w / l}
.ends tail_stand_in
