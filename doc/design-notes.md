# DRUHM design notes

These notes record why the first-cut circuits look the way they do, and every design failure met on the way with its cause and fix. All figures are from schematic simulations in ngspice with the kit's models. The run that made each one is named beside it.

## Transconductor unit

The unit is a pseudo-differential pair of inverters without a current header. The nfet (16/0.5) takes its gate bias from vbn, the gate of the 8/0.5 bias diode, through 3.6 kohm on a gate node shared by every unit of the same polarity, so each nfet carries twice the 20 uA reference. The RF reaches that node through 10 pF. Each pfet (32/0.5) gets the RF through its own 1 pF and its drain's DC level through 200 kohm, so the pfet settles to whatever Vsg carries the nfet's current. The stack therefore needs only Vgs(n) plus a saturated nfet drain from the supply.

That self-bias is a feedback loop with a gain of about 45, and its two poles (the drain with its 2 pF output capacitor, and the gate node with 200 kohm) both sit near 1 MHz. The 200 kohm is therefore split into 150 kohm on the drain side and 50 kohm on the gate side, with 0.3 pF across the 150 kohm. That puts a zero near 3.5 MHz in the loop and gives 61.6 to 62.5 deg of phase margin with the drawn core (gm_loop at tt, ss and ff in the sign-off run of revision 4092917). At RF the 50 kohm keeps the lead capacitor off the drain, which still shows 27.7 to 30.3 kohm of output resistance at 2 fLO + IF in the same run (gm_paths).

Every impedance that sets a path's gain or phase is part of the unit: the pfet coupling capacitor, the 200 kohm feedback resistor, the 2 pF output coupling capacitor, and the devices' own capacitance. Path A has five units, path B seven and path C five, so the three paths scale exactly. The 45 deg path carries a 7/5 copy of the trim bank, wired at code 32, which gives it the same share of slice current, gate load and switch junctions as the trimmed paths.

Every trim slice is a number of copies of one base cell: an nfet 0.42/1.5 on the shared nfet gate, a pfet 0.42/0.92 on the path's pfet gate, and two steering nfets 0.42/0.15 a side. Slice k has 2^k copies, and the base cell's lengths make its gm 1/80 of a unit's, so slice k gives 0.25% x 2^k of a 5-unit path. A slice's switches grow with its copies, so every bit has the same RC and the same threshold, and its steps stay in phase at 3 fLO. The lengths were chosen for gm, not for current, because the narrow devices run at a lower gm/Id (a copy draws about 1.3/80 of the unit current). A slice is written as one instance of the base cell with m = mult = copies, so it gets one mismatch draw with the sigma of its whole area. The code is offset binary, so code c gives (2c - 63) x 0.25% and code 32 is +0.25%. Path B carries 45 copies of the same cell on its own sign and 44 on the other, about 7/5 of a bank's 63, which leaves it 0.07% under the side paths' +0.25%.

The trim_step bench simulates all 64 codes with the paths loaded by their mixer quads and prints each bit's complex step at fLO, 3 fLO and 5 fLO and every carry at 3 fLO. On the schematic the in-phase carries lie between 0.47% (ss) and 0.57% (ff), with quadrature parts under 0.12% (trim_step runs at tt, ss and ff, 40 and 120 MHz). Under mismatch the larger bits spread more than that window allows: 30 seeds at tt give a sigma of 0.18% for bit 5 and 0.14% for the carry from 31 to 32, so single seeds reach carries from 0.15% to 0.82%, none negative. Those sigma rows are stretch rows, because the model takes each seed's own bit steps and the search's tolerance is only known once the model exists.

## Virtual ground and its common mode

The mixer switches need overdrive at ss, 1.62 V, -40 C, where nfet_01v8's threshold is near 0.72 V. The op-amp's PMOS input pair needs the opposite, because pfet_01v8's threshold is near 1.1 V there. A common mode of 0.35 VDD leaves the tail source of a PMOS pair above the supply. The common mode is therefore vdd/7 (0.25 V at ss, 0.26 V at tt, 0.28 V at ff, tia_loop runs), which leaves the on switches 0.54 V of overdrive at ss (the operating-point table below).

The mixer's 2 fLO products are large at vx, because the three paths add for them as they do for the fundamental. They fold back to the IF through every unit's output admittance, and for the H3 tone this term does not cancel. With 20 pF from each virtual ground to ground, the first channel run gave 36.0 dBc at tt, 120 MHz (channel bench, run of the first integration). Now 40 pF sits between vxp and vxn, where it counts twice against differential products, and 10 pF sits from each side to ground for the common mode. A 24 ohm resistor R_s between C_x and the op-amp's summing node keeps C_x out of the loop's feedback factor. The same run then gave 56.7 dBc, and with the final transconductor unit the sign-off run gives 57.7 to 59.7 dBc at 120 MHz and 54.3 to 56.6 dBc at 40 MHz over the three corners.

## The drawn core

The transconductor array's transistors form the leaf druhm_gm_core, drawn by
layout/druhm_gm_core.tcl from the kit's Magic device generators. The MIM
capacitors and poly resistors of every unit, and the shared gate bias, stay in
the schematic level druhm_gm_array above it. The core is 614.2 um by 105.0 um.

Four rows are mirrored about the horizontal centre line: p-half pfets, nfets,
nfets and n-half pfets from top to bottom. Every unit half is drawn as two
pieces (nfet 2 x 4/0.5, pfet 2 x 8/0.5), one in the upper pair of rows and one
at the point-mirrored place in the lower pair. The units run left to right in
the order A B C B A C B A B C B A C B A C B, so that every path's centroid,
each half's and each device type's separately, lies at the array's centre in
both axes (the script prints them). Bank A sits at the left end and bank C at
the right, mirrored, and bank B's two slices sit either side of the centre.
A dummy column closes both edges of every unit block, and a tap stripe runs
along every row.

Each trim copy is one row of a tile in the inner nfet rows: its nfet, its two
switches and its pfet side by side, the pfet in a small n-well island of its
own. The drains face each other in pairs and a short metal2 bar joins them, so
a slice's internal nodes never cross a routing channel and their wiring grows
with the copies (1.03 to 1.24 fF a copy from bit 5 to bit 0, from the merged
extraction). Tiles are four rows, so bits 3 to 5 use 2, 4 and 8 tiles. Sources and drains go to one channel of metal2 tracks and
gates to another, joined by metal3 spines at both ends, and every port is
labelled on its track.

Every trim copy is a gate finger of its own at 0.42 um, because the kit's
corner shift of the threshold follows each device's own width. Magic therefore
extracts 2064 fingers. The channel simulates the extraction with each set of
parallel fingers (same model, size and nets) merged into one instance with
m = mult = count (tools/merge_fingers.py, run by make layout), which keeps
every extracted capacitor and the kit's mismatch sigma of the whole area and
leaves 150 instances. The core's own sign-off checks that netlist against the
schematic, and its match rows gave the same figures on it as on Magic's flat
netlist to the printed digit.

## The HR3 measurement

At 58 dBc the H3 response is a 0.2 mV tone on nodes near 0.26 V, so the channel bench measures it in a way that cancels whatever does not follow the tone. Both 120 MHz runs start from the operating point and last 0.5 us, 0.1 us to settle and two IF periods. Each carries the fundamental at fLO - IF and the H3 tone at 3 fLO + IF, the H3 tone with opposite signs in the two runs. Half their difference is the H3 response alone and half their sum is the fundamental, so settling, LO products and drift common to both runs drop out, and both figures come from the same windows and checks. The fundamental sits below the LO on purpose, because at fLO + IF its third-order product with the H3 tone would land on fLO - IF and convert to the IF with full gain. In a one-off comparison on the schematic core at tt, 120 MHz, before the core was drawn (signoff sim of the pair against separate fundamental and H3 runs), the pair read 57.84 dBc against 57.92 dBc. The bench prints the HR3 change between the last two IF periods and voids a run that moves more than 0.5 dB, or whose bias nodes drift more than 10 mV, or whose LO is illegal in either window. Both runs of a pair set the same step control before they start, because ngspice's reset between them restores the netlist's options. Each bench that runs the pair chooses its control by the floor below. The 40 MHz run is a single 2.5 us run from the supply ramp that gives the gain, the supply current and the start-up.

## Step control of the HR3 pairs

A pair's cost is set by the clock edges, which are breakpoints for ngspice, and by the step control between them. We take the floor of a control as the distance between the H3/H1 vectors of the same deck under that control and under reltol 1e-4 with trtol 1, in dB under the fundamental and in trim steps of a side path (one step moves H3/H1 by 0.00059 at 3 fLO). A bench may use a control whose floor lies at least 10 dB under the smallest H3 that its rows judge and whose two windows still agree within 0.5 dB. Such a floor can still be a whole trim step, so a vector read from a cheap run judges nothing.

The comparisons below are plain ngspice runs of each bench's own deck on the work tree of this change, with the sign-off's ngspice settings and the corner headers of `signoff sim`. Eight to thirteen ran at once on eight cores, so their CPU seconds are inflated by the load and compare only with each other. HR3 and the window change are the pair's own, and the floor is taken in the last window.

| Deck | Corner, fLO | reltol, trtol | HR3 (dBc) | Windows (dB) | Floor (dB under H1) | Floor (trim steps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| channel, code 32 | tt, 120 MHz | 1e-4, 1 | 47.70 | 0.028 | reference | | 2398 |
| | | 1e-3, 7 | 47.57 | 0.006 | 73.9 | 0.34 | 495 |
| | | 3e-3, 7 | 47.94 | 0.569 | 66.7 | 0.78 | 474 |
| | ss, 120 MHz | 1e-4, 1 | 47.93 | 0.019 | reference | | 2540 |
| | | 1e-3, 7 | 47.50 | 0.206 | 73.8 | 0.35 | 483 |
| | | 3e-3, 7 | 46.90 | 0.264 | 61.6 | 1.41 | 460 |
| | ff, 120 MHz | 1e-4, 1 | 47.47 | 0.023 | reference | | 2287 |
| | | 1e-3, 7 | 48.15 | 0.092 | 65.3 | 0.92 | 487 |
| | | 3e-3, 7 | 47.86 | 0.008 | 65.2 | 0.93 | 443 |
| model_agree, code (52, 32) | tt, 40 MHz | 1e-4, 1 | 37.81 | 0.061 | reference | | 893 |
| | | 1e-3, 7 | 37.80 | 0.006 | 73.3 | 0.37 | 210 |
| | | 3e-3, 7 | 37.85 | 0.238 | 65.5 | 0.90 | 182 |
| | | 1e-2, 7 | 37.95 | 0.436 | 67.9 | 0.68 | 158 |
| | ss, 40 MHz | 1e-4, 1 | 38.04 | 0.002 | reference | | 961 |
| | | 1e-3, 7 | 38.02 | 0.021 | 72.0 | 0.43 | 218 |
| | | 3e-3, 7 | 38.20 | 0.350 | 59.5 | 1.80 | 193 |
| | | 1e-2, 7 | 38.62 | 1.873 | 54.6 | 3.17 | 159 |
| | ff, 40 MHz | 1e-4, 1 | 37.29 | 0.076 | reference | | 865 |
| | | 1e-3, 7 | 37.27 | 0.060 | 72.7 | 0.39 | 207 |
| | | 3e-3, 7 | 37.30 | 0.052 | 62.6 | 1.26 | 180 |
| | | 1e-2, 7 | 33.38 | 2.798 | 34.0 | 33.9 | 150 |
| model_agree, code (52, 32) | tt, 120 MHz | 1e-4, 1 | 38.66 | 0.016 | reference | | 2515 |
| | | 1e-3, 7 | 38.65 | 0.010 | 67.0 | 0.76 | 570 |
| | ss, 120 MHz | 1e-4, 1 | 38.89 | 0.035 | reference | | 2732 |
| | | 1e-3, 7 | 38.93 | 0.028 | 79.8 | 0.17 | 568 |
| | ff, 120 MHz | 1e-3, 7 | 37.99 | 0.001 | | | 560 |
| seed_cal, die of seed 1, codes (30, 24) | tt, 40 MHz | 1e-4, 7 | 66.17 | 0.249 | reference | | |
| | | 3e-4, 7 | 67.76 | 0.521 | 81.2 | 0.15 | 405 |
| seed_cal, die of seed 2, codes (33, 24) | tt, 40 MHz | 1e-4, 7 | 68.86 | 0.308 | reference | | |
| | | 3e-4, 7 | 69.30 | 0.395 | 88.2 | 0.07 | 408 |

The channel bench's rows judge HR3 near 47.5 dBc and model_agree's between 30 and 45 dBc, so both need a floor of 57.5 dB or more. Reltol 1e-3 with trtol 7 keeps 65.3 dB at worst (ff), with windows within 0.21 dB, for a fifth to a quarter of the reference's cost, and both benches now use it where they used trtol 1 before. Reltol 3e-3 saves only 5 to 13% more and lets the tt window move 0.57 dB, which voids the pair, and 1e-2 breaks down at ff. At the figure level the change moves HR3 by -0.43 to +0.68 dB at code 32, inside what a 65 dB floor allows on a 47.5 dBc figure (1 dB). The floor itself varies from deck to deck: in the clean-clone run of this change the sign-off's own deck at ss, 120 MHz read 46.78 dBc where the reference reads 47.93 dBc, a vector distance of about one trim step (64.7 dB under the fundamental), the size of the ff floor above. Such a figure is good to about 1 dB, against 14.8 dB of margin on row hr3_nominal at ss and 9.6 dB on hr3_nominal_tt. Earlier in the design, trtol 7 had let HR3 move 1.1 dB between windows at ss with a floor of 62.6 dB (the design failure below). On the final circuits it does not, and the options of both runs of a pair are now set after the reset, which they may not have been in that experiment.

seed_cal judges 64 to 69 dBc, so it needs a floor near 79 dB, which only reltol 1e-4 gives (99.0 dB against trtol 1 at tt, 40 MHz, in the earlier comparison). At 3e-4 the pair of seed 1 moved 0.52 dB between windows and read 1.6 dB high, so seed_cal keeps reltol 1e-4 with trtol 7. The 120 MHz comparison at 3e-4 was stopped once 40 MHz had voided a pair. The reference at ff, 120 MHz on model_agree's code was stopped unfinished to free the machine for the clean-clone run, so the channel's code 32 stands for ff at 120 MHz.

Neither a larger trtol nor a larger step limit saves time, because the clock edges set the step: trtol 20 (model_agree code, ff, 40 MHz) cost 202 s for a floor of 62.9 dB, a 0.2 ns step limit at 120 MHz (channel, tt) cost 617 s for 72.7 dB, and a 0.6 ns limit at 40 MHz (model_agree code, tt) cost 249 s for 66.1 dB. The 2.5 us start-up run at tt cost 602 s with its 0.3 ns limit and 608 s with 0.6 ns, for the same start-up time (0.208 us) and gain within 0.002 dB.

Each pair settles 0.1 us before its two windows, and seed_cal's 0.2 us. Cut from the same runs, 0.05 us of settling leaves the windows of the reltol 1e-3, trtol 7 pairs up to 0.45 dB apart at 120 MHz (channel, ss) and 0.13 to 0.26 dB at 40 MHz, close to the 0.5 dB void, and no settling at all 2.8 to 4.5 dB. seed_cal's calibrated pairs at 40 MHz move 1.4 and 2.0 dB between windows with 0.1 us. Every settle time therefore stays as it was.

## Cost of the sign-off

In the clean-clone run of revision d8aabe5 held to two cores (`taskset -c 0,1 bash .ci/run`, from 00:38 UTC), each job had a core to itself, and the run times of its first benches were: 7.9 to 8.7 minutes a channel pair at 120 MHz, 9.0 to 9.5 minutes a 2.5 us start-up run, 24 minutes a seed_cal job at 120 MHz and 8.5 at 40 MHz, 7.7 to 11.1 minutes a model_cal job (twelve parameter decks and the search), and 12 to 13 minutes a model_agree job at 40 MHz, whose 120 MHz jobs need about 26. The first 23 minutes shared the machine with up to seven of the comparison runs above. After 121 minutes the run had used 236 CPU-minutes and was still in model_agree, with four of its six jobs started, so it was stopped. The drawn core's configuration, run alone afterwards in the same clone and held to the same two cores, took 57 s and 1.3 CPU-minutes. The machine itself is slower than the one that timed the issue's figures: the trtol-7 pair that took 315 CPU-seconds there takes about 500 here.

On this machine the transistor runs of the locked rows alone need about 290 CPU-minutes at the cheapest step control that keeps their floors: in the run on six cores below, 55 for the channel bench, 106 for model_agree, 75 for seed_cal and 58 for model_cal. Neither the step control nor the settle times leave more to take, so the 150 CPU-minutes of the budget would need a channel netlist that simulates faster or fewer transistor figures, and the rows fix the figures. A second clean clone of the same revision, held to six cores (`taskset -c 2-7 bash .ci/run`), ended SIGNOFF PASS on both configurations in 4287 s with `make test` at 333.9 CPU-minutes: model_agree 105.7, seed_cal 74.7, model_cal 57.7 and the channel bench 55.0 minutes of runs, the flow 12.0, the block benches 22.0, and the five planted faults 9.6 minutes side by side, where the start-up fault alone had cost three 2.5 us runs in a row before. With the HR5 mode and the 10 ps LO edges (revision 99276a1, clean clone on four cores while `make seeds` held the other four), `make test` took 477.2 CPU-minutes and 8192 s. The load inflated every run (the unchanged channel bench took 78.7 minutes of runs against 55.0), and model_cal grew from 57.7 to 127.1: about 12 s more for each of its 72 parameter decks and a second search over its 200 dies. A faster parameter deck, whose edge run need not carry the array and the TIA, would pay for it. We also tried KLU in place of ngspice's default sparse solver and gear integration on a shortened channel pair at tt, 120 MHz: KLU took 135 s against 146 s, within the load's noise, and its matrix load (the devices' evaluation) took 44 of 58 s of analysis either way, and gear took 187 s.

## Nominal HR3 and gain on the drawn core

The first cut read 57.7 to 59.7 dBc at 120 MHz with the schematic array. With the trim banks rebuilt and the core extracted, the same rows read 47.6 to 47.9 dBc (sign-off run of revision 4092917), still well above 32 and 38 dBc. The unit's output impedance at 2 fLO + IF, through which the virtual-ground products fold back (R5), fell from 15.2 kohm to 10.5 kohm with the new banks' junctions and to 5.0 kohm with the core's wiring (gm_paths at tt, 120 MHz, magnitude; its real part stays near 28 kohm). The trim reaches this residual with 26 codes to spare on the worst of 30 mismatch seeds (trim_reach). Conversion gain fell by about 1.5 dB for the same reasons and reads 15.0 dB at ff, 120 MHz, 1 dB inside the specification's 14 dB.

## Crossed corners

Beside the three locked corners, each block's shortest bench runs at the crossings the specification's ranges allow (make crossed, table in doc/crossed-corners.md): slow process at 85 C, fast process at -40 C and 1.62 V, sf and fs at both supply ends, and the passives opposite the transistors. On the first drawn core the trim_step rows failed at fs (carry up to 1.11% and quadrature 0.31% at 1.98 V) and at ff, -40 C, 1.62 V (carry 0.654%), from the fixed wiring on the small slices' internal nodes. After the slices were redrawn as local tiles every block row holds at every crossing, with the trim quadrature at fs, 1.98 V (0.249%) and the largest carry at ff, -40 C (0.649%) at their limits. Those two cases are covered by make crossed only, because the locked corners stay as they are. The IF pole of the TIA, which no row judges, falls to 13.2 MHz where the resistors are high and hot (tia_loop at ss 85 C and at ff with high R and C) and to 14.7 MHz at the locked ss corner, under the 15 to 25 MHz of the budget, which costs about 0.3 dB more gain at 5 MHz than the nominal 18.6 MHz pole.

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

## The behavioural model

The model (`model/`, real-number SystemVerilog run in Icarus) works on phasors. For a tone at K fLO + IF (K = 1, 3, 5), each path's current is its transconductance at that frequency, trimmed bit by bit from code 32 with each bit's own complex step. Each quad multiplies its path's current by the Fourier series of its switching function, which is built from the rising and falling edges of its two LO lines. The term at -K lands on the IF. The terms at the even harmonics up to 40 fLO sum on the shared virtual ground and develop a voltage across Z_x (measured at IF, 2 fLO +- IF and 4 fLO +- IF, and taken as its resistance plus a capacitance above that). Each path node holds a capacitance, fitted to its output admittance at fLO +- IF and 3 fLO +- IF. At every commutation the node's voltage steps from -v_x to +v_x or back, and the charge 2 C v_x flows through the switches that have just closed into the virtual ground, with the same sign either way. So each quad samples v_x twice a period and returns those samples to the IF, and the node's conductance returns the IF part of v_x (R5, R16). The TIA's transimpedance at the IF gives V_IF[K]. The bench ADC passes the calibration tone's phasor through the 20 kHz coupling and the 10 MHz Butterworth filter, adds the IF offset and a seeded Gaussian noise, and rounds to 14 bits over +-1 V. The model is linear and in steady state, so a code acts at once.

Every parameter comes from one ngspice deck, `benches/model_params.sp`, run by the model's command benches through the corner's header and the leaf cells with the core extracted. It places the divider, the array, the mixer, the TIA and the bias block in the order of `druhm_i` and puts nothing with mismatch ahead of them, so the kit draws the same mismatch for those blocks as in the whole channel with the same seed. We checked this on seed 7 at tt: the threshold voltage of devices in the divider, the array, the TIA and the bias block printed the same to seven digits in that deck and in the channel deck (the mixer's devices sit at other terminal voltages, so their threshold differs, but the blocks after it match). With the sign-off's own ngspice settings, seed 1 at tt gives the same threshold shift (delvto) to ten digits in both decks for a core nfet and a steering switch of the array, a divider pfet, an op-amp input device and the bias diode. seed_cal relies on this to take a seed's own values. The model's decks run with the sign-off's ngspice settings (compatibility mode hsa among them), because the same seed draws other mismatch without them. Note that ngspice keeps the first `.option seed` that it reads, and the sign-off header carries one, so the mismatch runs of model_cal put their own seed ahead of the header.

The IF noise is an estimate from `.noise` (`benches/if_noise.sp`): the channel at its operating point with the divider in one state, integrated from 20 kHz to 10 MHz. It gives 109 uV rms at tt, 120 MHz, about one LSB, and leaves out the noise folded from the LO harmonics.

model_cal draws its 200 dies from ten mismatch runs of the parameter deck (ngspice seeds 11 to 20). Each die is the nominal one plus a sum of the runs' centred deviations with independent normal weights, so every entry keeps its sigma and its correlation with the others. The first cut drew every entry on its own. That gave each path's gain a sigma of 3% at 3 fLO, most of it the bias shift that moves all three paths together, and a median HR3 before calibration of 45 dBc against the 58 dBc of the array's own mismatch. With the covariance the paths spread by 0.75% and 0.64% against path A, as gm_paths measures, and the median before calibration is 58 dBc. The draw stays within the span of the ten runs.

## Model against transistors

The first version of the model returned v_x through each path's admittance as a phasor product truncated at 3 fLO +- IF. It followed the transistors at codes far from the null (model_agree at tt, 1.9 dB) and its trim steps agreed within 5%, but near the null it missed a residual of about 0.3% of the fundamental: 69.9 dBc at code 32, tt, 120 MHz, where the channel reads 47.7 dBc. Its search then picked codes near 32, and the channel read 46.1 to 48.5 dBc there for the two seeds of seed_cal.

A linear copy of the channel with ideal switches, outside the project (paths as current sources with their node conductance and capacitance, the quads as abrupt switches with the LO edges, C_x and a single-pole op-amp with R_F and C_F), read 47.8 dBc at code 32, so the residual needs no transistor effect. Without the node capacitance it read 55.7 dBc, the 7/5 ratio error alone, and with a 16 ps overlap of the LO lines 46.6 dBc. The truncated phasor product cannot represent the charge that a node shares at each commutation, because the product of two functions that jump at the same instants converges to the midpoint. With that charge as a sampled return the model gives 46.7 dBc for the linear copy and 46.5 dBc for the channel at tt, 120 MHz.

With the sampled return the model finds the transistors' null. In the sign-off run of revision 37c318d (clean clone), seed_cal reads 56.1 and 58.0 dBc at 120 MHz and 58.0 and 62.6 dBc at 40 MHz on transistors at the codes that the model's search picks, where the phasor model's codes had read 46.1 to 48.5 dBc. The model predicts 62.8 to 75.7 dBc for those codes, so it is still optimistic near the null. At the far codes of model_agree that run read 0.99 to 1.23 dB between model and transistors at 40 MHz and up to 3.02 dB at 120 MHz, at (32, 8) at tt. The error was in the transistor runs. They asked for trtol=7 from the control section, and the reset between the two runs of a pair restores the netlist's trtol=1, so the pair did not cancel the first run's numerical error: one vector, the same at the three codes of a corner, 45 dB under the fundamental at tt, 120 MHz. Rerun at trtol=1 (outside the sign-off, on the work tree), the transistors read within 0.58 dB of the model at all 18 far-code points, and model_agree now runs at the channel bench's own step control. In the sign-off run of revision 1293f94 (clean clone) model_err reads 0.41 to 0.62 dB, and seed_cal reads 64.6 and 66.0 dBc at 120 MHz and 66.2 and 68.8 dBc at 40 MHz, with the model predicting 63.6 to 72.0 dBc for those codes. These are other dies than in the earlier run, because the seed_cal decks now run with the sign-off's ngspice settings, under which a seed draws other mismatch.

Near the null the model holds. Whole-channel pairs at trtol=1 on the work tree (tt, 120 MHz, no mismatch) read 69.75 dBc at code (33, 25), where the model's search ends and the model predicts 69.21 dBc, and 44.96 dBc at (26, 31), for 44.77 dBc in the model. A straight line through the three far codes of the trtol=7 runs put the transistors' null near (26, 31) instead, which the error above explains. Through the trtol=1 reruns it falls 1.1 to 1.9 codes from the model's null, and the model's residual at code 32 reads about 2 dB high at 40 MHz, which may be part of its optimism at the seeds' codes.

The sign-off run's figures are in the README and the datasheet.

model_agree prints, beside each far code's vectors, the residual after one rotation common to its three codes, in trim steps, with its step control's floor. It judges nothing, because at codes 20 steps from the null it measures the step scale more than the null (R24).

### The model's parameter file

`model/druhm_model_params.sv` reads the parameter file, and the model places it as `params`. The reader knows the format and nothing of the channel: one name and one plain decimal number a line, with `#` comments. It refuses a file that cannot be opened, a line with other than two fields, an unknown name, a name given twice, a value that is not a plain number (atoreal alone would read "1.5x" as 1.5), a declared name that is missing and an edge outside one LO period. The model declares its names and maps the values onto its quantities in `load_params`, after the equations, so `druhm_model.sv` opens on the switching coefficients, the commutation instants, the returned charge, V_IF and the path gains. The split changed no number: V_IF at K = 1, 3 and 5 for all 4096 code pairs of the six nominal decks and the ideal one printed the same bits before and after, and so did the search, model_null and model_trace.

### HR5 mode on the model

model_cal runs the logic's search twice on the same 200 dies. The second run holds cal_hr5 high from reset, so the search takes the HR5 mode, the model's tone moves to 5 fLO + IF, and the search nulls HR5. Row hr5_mode_cal holds the 21st-lowest die's HR5 to 55 dBc, and HR3 in that mode is printed beside it and gates nothing. The HR5 search costs HR3: a code pair that nulls H5 leaves H3 near its value at code 32. What sets the HR5 figure is the search's resolution near the null, not the trim step. At tt, 120 MHz (signoff sim of model_cal on the work tree before the node-admittance term) the best of all 4096 code pairs gives 74.3 dBc at the 21st-lowest die and 72.5 dBc on the worst, about the trim step's limit, while the search ends one to three codes away on the 21 lowest dies, at 63.6 to 68.5 dBc. Near the null the 5 fLO residual at the ADC is about one LSB, and the descent makes one pass a step. Without the IF noise the figure rises only from 68.5 to 69.8 dBc.

### The null on mismatch dies

seed_cal judges the transistors where the model's search lands on two dies, and `make seeds` runs the same measurement at tt on mismatch seeds 1 to 10 at both fLO, outside CI, into a table (`doc/seed-table.md`, written by `tools/seed_table.py`). Before the changes below (signoff sim of seed_cal over seeds 1 to 10 in a clean clone of revision 229cf4c) the eight dies that no row uses read 55.2 to 69.3 dBc at 40 MHz, six of them under 62 dBc, and 55.4 to 63.8 dBc at 120 MHz, seven of them under 62 dBc, where the model predicted 63.5 to 82.0 and 64.2 to 85.7 dBc. The transistors' residual at the model's codes is 0.6 to 3.0 trim steps. The search's codes lie within c0 = 30 to 35 and c90 = 22 to 26 on every die, near the nominal die's null, so the dies differ from the nominal one by about as much as the model errs. We looked at three causes, each by a direct comparison.

LO edges. The parameter deck read the LO edges from a transient run whose step was limited to 40 ps, by linear interpolation between time points. On the die of seed 1 (tt, 120 MHz) those edges differ from a run at a 2 ps step and reltol 1e-4 by -1.1 to +3.4 ps, the falls more than the rises, where a 10 ps step stays within 0.16 ps (20 ps: 1.2 ps, 15 ps: 0.5 ps). One picosecond is about 0.8 trim step of H3 at 120 MHz. The deck now uses 10 ps, which costs about 12 s more a deck. On seed 1 the model's vector at its codes (30, 24) moved by 0.23 step and its codes stayed. The instants at which the quads commutate, taken as the zero crossings of each pair of complementary lines, lie 0.07 to 0.31 ps from the midpoints of the lines' half-supply crossings that the model uses, the same for every quad within 0.24 ps, so the model's reading of the edges is not the cause.

Mismatch draws and the die's own steps. The threshold shift (delvto) of six mixer devices of seed 1, switches of each quad, a padding device and the dummy quad, prints the same to ten digits in the parameter deck and in the channel deck, as the other blocks did before. On the same die the path gains from AC at the whole code (30, 24) differ from code 32 plus the sum of the bit steps by 0.07 (path C) and 0.09 (path A) of a one-bit step at 3 fLO, so the steps add. Whole-channel pairs at reltol 1e-4 on seed 1 at (32, 32), (30, 32), (38, 24) and (30, 24) fit the model's field with one complex factor per trimmed path and an offset within 0.11 step: path A's steps come out 0.7% smaller than the model's and path C's 3.1% smaller, 1.1 degrees apart, and the offset at code 32 is 0.94 step. On the nominal die the model's vector at code 32 lies 1.0 to 1.2 steps from a reltol 1e-4, trtol 1 pair after the same rotation. The error is therefore not in the die's own parameters but in the vector that the model gives at a fixed code, and it is there without mismatch.

Node admittance. The model takes each path node as a conductance and one capacitance fitted to the admittance at fLO +- IF and 3 fLO +- IF. At 40 MHz that admittance is not such a node: its capacitive part is 0.46 and 0.55 pF at 35 and 45 MHz and 0.71 pF at 115 and 125 MHz (tt, seed 3). We tried commutating the difference between the measured admittance and the fit at those four frequencies as phasors, on top of the sampled charge, so that the node was exact where it is measured. At model_agree's far codes (the transistor vectors of the clean-clone run of revision d8aabe5) it took the residual after one rotation from 3.6, 4.4 and 1.3 steps to 2.8, 3.2 and 0.3 at tt, 40 MHz, the same at ss and ff, and changed 120 MHz by about 0.1 step. Near the null it did the opposite. It moved the search's codes at 40 MHz by one step, and on the transistors seeds 1 to 3 of make seeds (signoff sim in a clean clone of revision f155f2f, stopped after those dies) read 60.3, 61.2 and 55.9 dBc at the new codes (30, 23), (33, 23) and (32, 24), against 66.2, 68.9 and 60.1 dBc at (30, 24), (33, 24) and (32, 25). The term was removed again, and the far codes are no guide to the null here either (R24).

After the first attempt alone (revision 99276a1, the table in `doc/seed-table.md`), the eight dies read 57.1 to 69.3 dBc at 40 MHz and 55.4 to 61.3 dBc at 120 MHz. The codes changed on five of the twenty die and fLO points, each by one step: seed 10 at 40 MHz went from 55.2 to 57.4 dBc, seed 9 at 120 MHz from 55.6 to 61.3, seed 4 at 120 MHz from 57.6 to 57.7, seed 6 at 120 MHz from 63.8 to 59.6, and seed 2 at 40 MHz, one of row hr3_seed's dies, from 68.9 to 60.4 dBc. So the edges were worth mending, but at this model error the last step of a die's codes falls either way. What is left is the model's vector at a fixed code, about one trim step off on the nominal die and one to three on mismatch dies. A linear copy of the channel with ideal switches inside the project, which the earlier comparison (above) ran outside it, would tell whether the model's equations or the transistors' switching carry that error.

## Calibration logic

`rtl/druhm_cal_search.sv` sets the two codes by coordinate descent on the power of the ADC samples. One measurement waits 64 samples after a code change and sums 256 squared samples in a 36-bit accumulator, 323 clocks or 7.8 us with the input register. The search starts from 32, 32, measures there, then works on c0 and then c90 at steps 8, 4, 2 and 1, one pass a step. For each code it tries one step up and keeps moving while the power is strictly lower, and if the first try is not lower it tries one step down the same way. Codes saturate at 0 and 63, and a try that saturation would leave at the same code is skipped. The search ends after the pass at step 1 or after 128 measurements (about 1 ms). A fall of cal_en before done aborts it with the best codes measured so far and done low, and done clears when cal_en falls.

The 14 by 14 bit squarer is most of the logic: the stock flow on sky130hd places 1726 cells, 144 of them flip-flops, on a die of 177.7 by 177.7 um at 50% utilisation. The flow script times the final layout at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate. The inputs cal_en, cal_hr5 and rst_n have no hold check, because each passes two synchronising flip-flops.

### HR5 mode

The same search can null the fifth harmonic instead of the third. At 5 fLO the two trimmed paths' vectors still lie at right angles (path C's at -450 degrees), so nothing in the search changes but the tone. The tone comes from outside the logic, so the logic must say which one it is searching on. The input cal_hr5 passes two synchronising flip-flops like cal_en, and the search copies it into the output tone_hr5 when it leaves idle with the synchronised enable high. tone_hr5 selects the calibration tone (3 fLO + 5 MHz when low, 5 fLO + 5 MHz when high) and holds until the next start, whatever cal_hr5 does meanwhile. Reset clears it. A mode that acted at once would change the harmonic under a running search, and the search would keep the other harmonic's lower residual as an improvement (R23). Because cal_en and cal_hr5 have synchronisers of their own, cal_hr5 must be set at least two clk_adc cycles before cal_en rises, and tone_hr5 reads back the mode that was taken. The source must settle on the new tone within the 64-sample wait before the first window (1.55 us).

cal_bench runs the HR5 search on each corner's nominal die and at the lowest gain (14 dB with the 2 mV IF offset, three noise seeds), On the nominal dies the search must end within one code of the exhaustive optimum of |V_IF[5]|, as in the HR3 cases, and at the lowest gain it must leave at least 55 dBc of HR5, the mode's own row. Near the HR5 null one trim step is only about 1.6 LSB at the ADC at the lowest gain, so the search may end a few codes off there. Those cases first asked for one code too, and on the nominal dies regenerated with the 10 ps edges one of the three 14 dB seeds ended two codes off, at (35, 28) against (37, 28), with 63.9 dBc. On the six nominal dies the search ends on or next to the optimum, at 74.7 to 80.5 dBc, and at 14 dB at 63.9 to 78.8 dBc (cal_bench on the work tree of this change). On the ff, 120 MHz nominal die the HR3 and HR5 optima lie at (33, 25) and (37, 28), and two searches without a reset between them land on each in both orders. In the mode-change cases cal_hr5 changes in either direction in the middle of the sixth window of a noiseless die. The search still ends on the codes of its start mode, tone_hr5 keeps that mode through done and after cal_en falls, and the next start takes the new mode. A watch compares tone_hr5 on every cycle with the mode of the last start. On copies of the logic outside the project, a tone_hr5 that follows the synchronised cal_hr5 directly failed five cases (its mid-search searches ended at (32, 24) and (40, 24)), a tone_hr5 never latched failed 16, and one without a reset failed 14, with 12 unknown bits in cal_reset. cal_reset drives cal_hr5 unknown before the reset and high with cal_en during it, so the search after the release runs in the HR5 mode, and counts tone_hr5 among the outputs that must be known.

On the final logic (the flow script on the work tree, one thread) routing leaves no DRC or antenna violation, the worst setup slack is 5.462 ns (slow) and the worst hold slack 0.105 ns (fast, the removal check of an accumulator bit from the reset synchroniser). The new path from the synchronised mode to tone_hr5 holds with 0.150 ns at fast.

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
| Trim steps out of phase at 3 fLO (31 to 32 of path A: -0.2% in phase, 1.6% in quadrature, AC of the array at tt, 120 MHz) | Every steering switch was 0.42/0.15, so a slice's RC grew with its weight, and the two lowest slices used narrow devices with other thresholds | Every slice built from copies of one base cell with its own switches |
| Low bits as series stacks of a 0.8/0.5 base came out at 64% of their weight and lagged about 70 deg at 3 fLO | The inner nodes of the stack add poles | One base cell of 1/80 of a unit, copied 2^k times |
| That base cell at 0.42/1.05 (n) and 0.42/0.525 (p) was 1.5 to 2.9 times too strong | Narrow-width effect of the 0.42 um devices | Lengths set by simulation |
| Lengths sized for current (n 2.05, p 1.2) gave a 0.39% step and 24 deg of lag | The narrow devices run at a lower gm/Id, and the longer channel lags | Lengths sized for gm: n 1.5, p 0.92 |
| Path B's bank as a 7/5-width cell gave a path gain match of 0.30 to 0.57% | The wider devices fall in another bin of the kit's model | 45 + 44 copies of the same base cell, 0.10% |
| A subcircuit parameter named ln broke the deck | ngspice reads ln as its logarithm | Renamed |
| Path B's gain came out 1.1% high on the first extracted core (-0.05% with its devices alone) | B's drain wiring was 47 fF a unit against 62 fF for A, because full-length tracks were shared by 7 units against 5, and neighbouring tracks switched in opposite phase | Supply shields between signal tracks, a balanced track order, and partial tracks on path B |
| Close via1 pairs 0.26 to 0.32 um apart, and tap diffusion 0.22 um from the switches' gate contacts | Drawn on a coarse pitch | Close vias share one via through a metal1 bar, and the taps moved out 0.11 um |
| Bank B's two slices differ in width, which moved the units off the centre | 45 against 44 copies | The narrower slice is padded |
| Magic extracts every gate finger as its own device, 2064 in the core, five times the device count of the whole channel | Trim copies must be separate 0.42 um fingers for the kit's corner shift | Parallel fingers with the same nets and size merged into one instance with m = mult = count, 150 instances |
| On the first drawn core the low trim bits lagged more than the high ones, so the carry from 31 to 32 reached 1.11% and its quadrature part 0.31% at 3 fLO at the crossing fs, 1.98 V (trim_step on the extracted core) | Each slice's internal nodes had about 4.6 fF of wiring that did not grow with its copies, because every pfet drain crossed a whole routing channel to its nfet | Every copy drawn as a local tile row with its own switches, 1.03 to 1.24 fF a copy, 0.48% and 0.25% there |
| The H3 figure moved up to 3.5 dB between IF periods and up to 6 dB when a linear drift was removed | The H3 run started from a supply ramp, had no drift check and was read at another time than the fundamental at 40 MHz | The plus and minus runs from the operating point described above |
| A pair with one run from the supply ramp and one from the operating point read 7.7 dB of false HR3 | The divider started in another LO phase in each | Both runs of a pair start from the operating point |
| HR3 moved 1.1 dB between windows at ss and the floor was 62.6 dBc; at ff the LO settled numerically only after 0.125 us | With the default trtol the LO edge times wander by picoseconds | trtol=1 in both runs; gear integration and trtol=3 did not cure it |
| A clock source without breakpoints left the H3 tone unreadable | The LO edges jittered | Back to the pulse source |
| make test recorded zero CPU time | times in a pipe runs in a subshell with no children | Written straight to a file |
| A model die with every parameter drawn on its own spread the path gains by 3% | The bias shift that moves all three paths together counted once for each path | Dies drawn from the covariance of ten mismatch runs |
| Mismatch runs of the parameter deck with different seeds gave the same die | ngspice keeps the first `.option seed` it reads, and the header carries seed 1 | The run's seed goes ahead of the header |
| String tests in an ngspice control loop (`if $side = m`) always took one branch | The control language compares vectors, and `m` is not one | Loops run over numbers and set the name in each branch |
| Two slips meant as the planted start-up fault did not fail the start-up row at tt, 40 MHz: one unit side's 150 kohm drawn 1.5 Mohm (0.55 us) and the nfet gate feed's 3.6 kohm drawn 360 kohm (0.24 us) | The first loop still settles within the run, and the nfet gates follow vbn through their own capacitances | The planted fault draws the pfet gate's 1 pF coupling capacitor at 100 pF, which leaves gpap drifting 15 mV in the last window, so the run is void |
| The model read 69.9 dBc at code 32 (tt, 120 MHz) where the channel reads 47.7 dBc, and its search left the channel near its nominal HR3 | Its return through the path nodes was a phasor product truncated at 3 fLO, which cannot hold the charge that each node shares with the virtual ground at a commutation | The return is that charge, sampled at each quad's commutations, with v_x up to 40 fLO |
| The model's own decks took 6.5 s to read the kit's models against 1.7 s in the sign-off's runs, and a seed drew other mismatch there (one calibrated seed, 40 MHz, read 57.97 dBc without the sign-off's settings and 56.99 dBc with them, on the same codes) | ngspice reads a run folder's .spiceinit ahead of the sign-off's, and ours held only the thread count, so the decks ran without the compatibility mode and model checks that the sign-off sets | The folder's .spiceinit repeats the sign-off's settings and adds the thread count |
| A figure printed by the parameter deck came out split by a note ("g5_a" then "Note: Starting dynamic gmin stepping") and the bench stopped | ngspice buffers its output to a file by blocks and its notes go unbuffered to stderr | ngspice runs under stdbuf -oL, as the sign-off runs it |
| model_agree read up to 3.02 dB from the model at 120 MHz, with one error vector common to the three codes of a corner | Its pairs set trtol=7 in the control section, and the reset before the second run restores the netlist's options, so the two runs differed in step control and the pair kept the first run's numerical error | model_agree runs at the bench's trtol=1. The bench sets its control options again after the reset, for seed_cal's reltol 1e-4 |
| A calibrated seed near 66 to 69 dBc wandered by 0.3 to 0.8 dB between IF periods, and a 0.5 us pair at 120 MHz was void | At reltol 1e-3 the numerical noise sits about 94 dB under the fundamental at 40 MHz, 25 dB under such an H3 | seed_cal's pairs run at reltol 1e-4 with trtol 7: windows within 0.19 to 0.27 dB after 0.6 us at tt, for about the cost of trtol 1 |
| The 2.5 us start-up run cost 13 CPU-minutes at 40 MHz | The 0.1 ns print step is also ngspice's default step limit, which sets the step between the clock edges at 40 MHz | A 0.3 ns step limit at 40 MHz: 6.4 CPU-minutes, settle time unchanged, gain 0.001 dB and current 0.02% off; a 40 MHz pair costs 18% less and a calibrated seed's HR3 moved 0.06 dB. At 120 MHz it saves nothing |
| The planted start-up fault voided its start-up run at every corner, and the faults check does not count a row without a figure as caught | The channel bench refused the whole 40 MHz run once a bias node drifted in its last window | A start-up run whose bias nodes still drift at its end prints the run's length (2.5 us) as its start-up time and nothing else, so the row fails with a figure |
| Held to two cores, the clean-clone sign-off needed 157 minutes and 298.5 CPU-minutes, past CI's 120 minutes | Every HR3 pair of the channel and model_agree ran at trtol 1, twice what their floors need, model_agree started its three pairs at once inside one sign-off job, and the start-up fault reran the 2.5 us run at three corners | Those pairs at reltol 1e-3 with trtol 7 (see Step control), a command bench's runs one after another, and the start-up fault on the row's own copy at tt |
| model_agree's three ngspice runs at once took the load to 20 on eight cores, and a 120 MHz pair took 16 to 19 minutes against 7.3 in the channel bench | The sign-off counts a command bench as one job on one core | Its runs go one after another |
| seed_cal's pair at reltol 3e-4 read 1.6 dB high, and its windows moved 0.52 dB (seed 1, tt, 40 MHz) | At 66 dBc the H3 response is 69 uV at the IF on a 0.14 V fundamental, and that tolerance moved it by 12 uV | seed_cal stays at reltol 1e-4 |
| `make sim` stopped on a fresh clone with "there is no file build/layout/druhm_gm_core_merged.spice" | The target had no layout prerequisite | `make sim` builds the layout first |
| The parameter deck's LO edges read -1.1 to +3.4 ps off a reference run (seed 1, tt, 120 MHz), about a trim step of H3 a picosecond at that fLO | Each edge was interpolated between the time points of a run whose step was limited to 40 ps | A 10 ps step limit, within 0.16 ps of a 2 ps run at reltol 1e-4 |
| A model term for the path node's measured admittance at fLO and 3 fLO brought model_agree's far codes closer at 40 MHz but left three mismatch dies 4 to 8 dB lower on transistors at the codes it picked | The far codes measure the step scale, and the term moved the null by one step the wrong way | Removed again; the null is judged on the dies of make seeds before a model change stays |
| The HR5 mode's search lines lost their keyword, and a case name printed with a blank | Icarus pads the shorter of two string literals in a conditional expression | if and else in place of the conditional |
