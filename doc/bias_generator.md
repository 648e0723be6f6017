# Bias generator

bias_sky130 sets the tail current of every first stage of the comparator bank. It is a constant-gm
(beta-multiplier) reference on avdd with its own start-up, an output mirror and the diode that sets vbn.
The resistor is made of the first-stage load's own strips of res_high_po_0p35, so gm times R of a first
stage follows the ratio of two resistors of one kind rather than the absolute sheet resistance. The cell
holds kit devices only and is signed off on its own in signoff/flash5_sky130.toml. It has no place in the
converter yet, which stays a row of signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| iout | output | the reference's output current, drain of out_p |
| vbn | input/output | gate and drain of the diode out_n, and the gate level of every tail |
| avdd | supply | 1.62 to 1.98 V |
| avss | supply | ground, also the body of every NMOS |

iout must be tied to vbn at the level above. The two are separate ports so that a bench can read the
reference's output current through a 0 V source.

## Circuit

| Device | Function |
|---|---|
| core_n1, core_n2 | the core pair; core_n2 holds K = 4 times the units of core_n1, its source on the resistor |
| core_r | strips of the first-stage load's length in parallel, as many as the load holds |
| core_p1, core_p2 | the PMOS mirror; core_p2 is the diode over core_n2 and sets vp |
| out_p | copies the core current into iout, a whole number of core_p2's units |
| out_n | the vbn diode, drawn as the comparator's reference device, so every tail mirrors it |
| start_pa, start_pb | a weak pull-up of sx, two long devices in series |
| start_sense | pulls sx to avss once vbn is up |
| start_kick | pulls vp low while sx is high |

The core can rest with no current, so the start-up watches vbn, which only rises once the core and the
output mirror both carry current. While vbn is low, sx is high and start_kick pulls vp down, which turns
the PMOS mirror on. Once the tails' gate level is up, start_sense holds sx near avss and start_kick is off.

## Sizing

`python -m mearung.bias size RECORD` sizes the cell for a comparator's sizing record (its load, its tail,
its reference device and its design tail current) and writes bias_sky130.sizing.json with every step, check
and prediction. The equations are these.

- The core solves VGS1(I1) = VGS2(I2, VSB = I2 R) + I2 R, with I1 the copy of I2 through the PMOS mirror at
  each device's own drain level. core_n2's source sits I2 R above avss while its body is on avss, so the body
  effect enters the loop. The tool reads the drain current of each unit from a sweep of the kit's own devices
  over VGS, VDS and VSB at every corner (`python -m mearung.bias characterise sky130`, bias_units.npz), rather
  than from the gm/ID tables, which hold no VSB.
- In weak inversion that loop gives I = U_T ln(K) / R, since the body effect cancels n. In strong inversion
  it gives gm R = 2 (1 - 1/sqrt(K)) / n. The core runs in moderate inversion at every corner (inversion
  coefficient 0.18 to 0.33), between the two, so neither closed form is used for the prediction. The record
  states the region at each corner. Tests hold the tool's loop against both closed forms on devices that
  follow each law exactly.
- The core's units are the fewest whose relative sigma, from the VT of core_n2 against core_n1, the current
  factor, the PMOS mirror and the resistor, leaves the output mirror an equal share of 1.5%. Each term is the
  loop's own sensitivity times the Pelgrom spread of that device pair.
- out_p carries one design tail current at tt into out_n, so vbn sits at the level the tails were sized for.
- The start-up is checked at every corner: start_sense at vbn must carry five times what one pull-up device
  alone carries, so that sx stays below 0.1 V, and start_kick's leak at that sx must stay below 0.1% of the
  core current.

The tail current that the comparator sizing takes at each corner is the prediction for one tail at its own
drain level, at minus three tail sigmas for gain, offset and decision time, at plus three for saturation, and
at plus three sigmas of the shared reference for the power of the 62 tails.
