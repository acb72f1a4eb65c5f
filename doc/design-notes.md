# DRUHM design notes

These notes record why the first-cut circuits look the way they do, and every design failure met on the way with its cause and fix. All figures are from schematic simulations in ngspice with the kit's models. The run that made each one is named beside it.

## Transconductor unit

The unit is a pseudo-differential pair of inverters without a current header. The nfet (16/0.5) takes its gate bias from vbn, the gate of the 8/0.5 bias diode, through 3.6 kohm on a gate node shared by every unit of the same polarity, so each nfet carries twice the 20 uA reference. The RF reaches that node through 10 pF. Each pfet (32/0.5) gets the RF through its own 1 pF and its drain's DC level through 200 kohm, so the pfet settles to whatever Vsg carries the nfet's current. The stack therefore needs only Vgs(n) plus a saturated nfet drain from the supply.

That self-bias is a feedback loop with a gain of about 45, and its two poles (the drain with its 2 pF output capacitor, and the gate node with 200 kohm) both sit near 1 MHz. The 200 kohm is therefore split into 150 kohm on the drain side and 50 kohm on the gate side, with 0.3 pF across the 150 kohm. That puts a zero near 3.5 MHz in the loop and gives 65 to 67 deg of phase margin (gm_loop bench at tt, ss and ff). At RF the 50 kohm keeps the lead capacitor off the drain, which still shows 25 to 27 kohm of output resistance at 2 fLO + IF (gm_paths).

Every impedance that sets a path's gain or phase is part of the unit: the pfet coupling capacitor, the 200 kohm feedback resistor, the 2 pF output coupling capacitor, and the devices' own capacitance. Path A has five units, path B seven and path C five, so the three paths scale exactly. The 45 deg path carries a 7/5 copy of the trim bank, wired at code 32, which gives it the same share of slice current, gate load and switch junctions as the trimmed paths.

Trim slices are scaled units without passives, steered by plain nfets to either polarity. Slice k carries 2^k/80 of a unit, which is 0.25% x 2^k of a 5-unit path, and the code is offset binary. W/L scales with weight, and only the two smallest slices use a longer channel, because the width cannot go below 0.42 um.

## Virtual ground and its common mode

The mixer switches need overdrive at ss, 1.62 V, -40 C, where nfet_01v8's threshold is near 0.72 V. The op-amp's PMOS input pair needs the opposite, because pfet_01v8's threshold is near 1.1 V there. A common mode of 0.35 VDD leaves the tail source of a PMOS pair above the supply. The common mode is therefore vdd/7 (0.25 V at ss, 0.26 V at tt, 0.28 V at ff, tia_loop runs), which leaves the on switches 0.54 V of overdrive at ss (the operating-point table below).

The mixer's 2 fLO products are large at vx, because the three paths add for them as they do for the fundamental. They fold back to the IF through every unit's output admittance, and for the H3 tone this term does not cancel. With 20 pF from each virtual ground to ground, the first channel run gave 36.0 dBc at tt, 120 MHz (channel bench, run of the first integration). Now 40 pF sits between vxp and vxn, where it counts twice against differential products, and 10 pF sits from each side to ground for the common mode. A 24 ohm resistor R_s between C_x and the op-amp's summing node keeps C_x out of the loop's feedback factor. The same run then gave 56.7 dBc, and with the final transconductor unit the sign-off run gives 57.7 to 59.7 dBc at 120 MHz and 54.3 to 56.6 dBc at 40 MHz over the three corners.

## Operating point at ss, 1.62 V, -40 C

Values at 0.45 us of a channel run at fLO 120 MHz with the RF source silent, read from the transient (not from .op, since a failed operating point silently turns into a transient one). The margin is Vds - Vdsat, and the overdrive is Vgs - Vth. The virtual grounds and the IF outputs sit at 0.247 V, the unit drains at 0.410 V, the shared nfet gate node at 0.750 V and the pfet gate nodes at 0.410 V.

| Device | Vds (V) | Vdsat (V) | Margin (V) | Overdrive (V) | Id (uA) |
|---|---|---|---|---|---|
| gm unit nfet, path A | 0.410 | 0.076 | 0.334 | 0.049 | 38.4 |
| gm unit pfet, path A | 1.209 | 0.115 | 1.094 | 0.088 | 36.6 |
| gm unit nfet, path B | 0.408 | 0.076 | 0.332 | 0.049 | 38.4 |
| gm unit pfet, path B | 1.211 | 0.115 | 1.095 | 0.089 | 37.0 |
| trim slice 0 nfet | 0.414 | 0.118 | 0.297 | 0.090 | 0.63 |
| trim slice 0 pfet | 1.203 | 0.192 | 1.011 | 0.191 | 1.32 |
| trim slice 5 nfet | 0.413 | 0.075 | 0.338 | 0.047 | 14.6 |
| trim slice 5 pfet | 1.206 | 0.117 | 1.089 | 0.091 | 15.1 |
| trim steering switch, on | 0.003 | | | 0.245 | 0.56 |
| mixer switch, path A, on | 0.000 | | | 0.537 | |
| mixer switch, path B, on | 0.000 | | | 0.537 | |
| op-amp tail | 0.265 | 0.139 | 0.126 | 0.120 | 332 |
| op-amp input pair | 0.569 | 0.107 | 0.462 | 0.070 | 166 |
| op-amp first-stage load | 0.784 | 0.072 | 0.711 | 0.041 | 176 |
| op-amp output driver | 0.247 | 0.095 | 0.152 | 0.083 | 825 |
| op-amp output source | 1.372 | 0.141 | 1.231 | 0.124 | 842 |
| CMFB tail | 0.480 | 0.141 | 0.339 | 0.123 | 35.4 |
| CMFB pair | 0.397 | 0.078 | 0.320 | 0.020 | 16.9 |
| bias diode | 0.750 | 0.076 | 0.674 | 0.049 | 20.0 |

Every stack keeps at least 126 mV of saturation margin, the op-amp tail being the tightest. The mixer switches have 0.54 V of overdrive against the 0.25 V they need. With the 20 mV tone on, each IF output swings about 0.1 V, and at the bottom of that swing the output driver keeps only about 45 mV of margin at this corner.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A unit under a current header would sit in weak inversion at ss, 1.62 V, -40 C | Vgs(n) near 0.8 V plus Vsg(p) near 1.3 V already exceed the supply before any header | No header. The nfet is biased from the mirror and the pfet gate from its own drain through 200 kohm, each AC-coupled to the RF |
| A PMOS-input op-amp cannot work with its input at 0.35 VDD at ss | pfet_01v8 needs about 1.1 V of Vsg at -40 C, which puts the tail node above 1.62 V | Virtual-ground and output common mode at vdd/7, pair at L = 0.2 for a lower threshold |
| HR3 36.0 dBc at tt, 120 MHz, against 38 | 2 fLO products on the shared virtual ground, folded back through the units' output admittance | 40 pF of C_x across the pair, 10 pF to ground a side, and R_s of 24 ohm |
| DM phase margin fell to 50 deg at ff with the larger C_x | The feedback factor then dropped below the op-amp's crossover and the loop crossed at the R_F C_F zero | R_s keeps C_x out of the feedback factor, giving 63 to 78 deg |
| An R_s of 105 ohm took the closed-loop IF corner down to 9 to 15 MHz | R_s C_x made a pole inside the IF band | R_s of 24 ohm, which puts that pole near 72 MHz with the 90 pF of differential C_x a side |
| Conversion gain 16.0 dB at tt against an 18 dB target | Units give 1.0 mS each with their coupling losses, below the 1.17 mS first estimate | R_F from 750 ohm to 1 kohm, C_F from 11.4 to 8.55 pF to hold the pole |
| The op-amp outputs latched at 1.7 V | CM sinks at the outputs could not overcome the pfet sources, so an all-off state existed | vcmfb drives the first-stage loads instead |
| A second latched state at ss with the outputs at 0.84 V | With both pairs off, the CMFB's residual current through the 1:10 mirror balanced the pull-ups | Bleeder pfets from the tail to the first-stage outputs steer the tail current once the pair turns off |
| Tail headroom of 66 mV at ss | Target CM of vdd/6 with a 60/0.2 pair | Target vdd/7 and an 80/0.2 pair, 126 mV |
| CM loop crossing well above the DM loop with the first feedback network | The CMFB sensed half the output CM | It senses a third, which also lowers the CMFB pair's inputs. With the later C_x the DM loop crosses at 22 MHz and the CM loop at 38 MHz, each with its own margin |
| A held-high TSPC output dipped to 0.85 V at ff on the clock edge | The rising clock opened the output stack while y was still precharged | Middle-stage nfets 1.5 to 3 um, output stack 2 to 1 um, dip 0.28 to 0.36 V |
| 220 of 256 random starts of the two divider rails locked into wrong cycles | Mirror-image gates fed the two first stages | The b rail's first stage takes the inverse of the a rail's input, so a mismatch clears within 4 clocks |
| LO rising edge 79 ps at ss against 80 | 16/4 um final driver | 20/5 um with earlier stages scaled, 69 ps |
| The unit's pfet self-bias loop had 29 to 33 deg of phase margin | Its drain and gate poles both sat near 1 MHz under a loop gain of 45 | A lead capacitor in the feedback resistor, see below |
| A 0.25 pF lead across the whole 200 kohm cost 3 dB of gain and took nominal HR3 from 56.7 to 46.2 dBc at tt, 120 MHz | At RF the drain saw the lead in series with the gate node, about 0.2 pF to ground a unit, which took the unit's output impedance at 2 fLO + IF from 17 to 2.3 kohm | The resistor is split 150 + 50 kohm and 0.3 pF sits across the drain-side part only, 65 to 67 deg with the RF path nearly unchanged |
| The first channel run took 10 CPU-minutes for 0.6 us | A 20 ps step limit on top of the clock edges | The step limit is gone, and the H3 run lasts 0.6 us at either fLO |
