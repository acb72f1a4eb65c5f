* DRUHM weighted inverter transconductor array, 5 : 7 : 5 units with trim banks

* One transconductor unit, a pseudo-differential pair of inverters.
* The nfet current is set by the vbn mirror on the shared gate node gnp/gnn.
* The pfet gate is AC-coupled to the RF and held at its drain's DC through
* rfb, so there is no header and the supply only has to hold Vgs(n) plus a
* saturated nfet drain. Every per-path impedance (cp, rfb, the lead, cout and
* the devices' own capacitance) is per unit, so the three paths scale exactly.
* The self-bias loop has a gain near 45 with its drain and gate poles both
* near 1 MHz, so the lead across the drain side of rfb adds the zero that
* gives it phase margin.
* fbp/fbn is the feedback network's side of the pfet gate node and gpp/gpn
* the gates themselves. The array joins them, and a loop bench opens them.
.subckt gm_unit rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss

* p half
xnp intp gnp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the 8/0.5 bias diode, 40 uA; L=0.5 for output resistance and matching
xpp intp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so Vsg leaves the nfet 0.3 V of drain at ss -40 C
xcpp rfp fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, ten times the pfet gate
xrfp1 intp mp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 200 kohm in all, well above the unit's own output resistance
xrfp2 mp fbp vss sky130_fd_pr__res_high_po w=0.35 l=49.5 $ 50 kohm keeps the lead off the RF path
xclp intp mp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF lead across the 150 kohm, a zero near 3.5 MHz in the self-bias loop
xcop intp outp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF output coupling, 2 kohm at 40 MHz

* n half
xnn intn gnn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn intn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcpn rfn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrfn1 intn mn vss sky130_fd_pr__res_high_po w=0.35 l=150
xrfn2 mn fbn vss sky130_fd_pr__res_high_po w=0.35 l=49.5
xcln intn mn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcon intn outn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends gm_unit

* One trim slice, a scaled unit without passives, steered to either output.
* sel high puts its current on the path's own polarity, low on the other,
* so the slice always conducts and only its sign moves.
.subckt gm_slice gnp gnn gpp gpn intp intn sel selb vdd vss
+ wnmos=0.42 lnmos=1.05 wpmos=0.42 lpmos=0.525 wsw=0.42

xnp dp gnp vss vss sky130_fd_pr__nfet_01v8 w={wnmos} l={lnmos} ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xpp dp gpp vdd vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}
xnn dn gnn vss vss sky130_fd_pr__nfet_01v8 w={wnmos} l={lnmos} ad={wnmos*0.29} as={wnmos*0.29} pd={2*(wnmos+0.29)} ps={2*(wnmos+0.29)}
xpn dn gpn vdd vdd sky130_fd_pr__pfet_01v8 w={wpmos} l={lpmos} ad={wpmos*0.29} as={wpmos*0.29} pd={2*(wpmos+0.29)} ps={2*(wpmos+0.29)}

* steering switches
* The output node sits at 0.41 V at ss and 0.9 V at ff, where a plain nfet
* keeps only about 0.2 V of overdrive. Its few kohm are in series with a
* current source, so they cost no gain.
xs1 dp sel intp vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 dp selb intn vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 dn sel intn vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 dn selb intp vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
.ends gm_slice

* Six offset-binary slices of 1/80 x 2^k of a unit, 0.25% x 2^k of a 5-unit
* path. Code c gives (2c - 63) x 0.25%, so code 32 is +0.25% and the reach is
* +-15.75% in 0.5% steps. W/L scales with weight. Below 0.42 um of width the
* length grows instead, which is the only place where L differs from 0.5.
.subckt gm_bank gnp gnn gpp gpn intp intn b0 b1 b2 b3 b4 b5 vdd vss
xi0 b0 bb0 vdd vss gm_inv
xi1 b1 bb1 vdd vss gm_inv
xi2 b2 bb2 vdd vss gm_inv
xi3 b3 bb3 vdd vss gm_inv
xi4 b4 bb4 vdd vss gm_inv
xi5 b5 bb5 vdd vss gm_inv
xs0 gnp gnn gpp gpn intp intn b0 bb0 vdd vss gm_slice wnmos=0.42 lnmos=1.05 wpmos=0.42 lpmos=0.525
xs1 gnp gnn gpp gpn intp intn b1 bb1 vdd vss gm_slice wnmos=0.42 lnmos=0.525 wpmos=0.8 lpmos=0.5
xs2 gnp gnn gpp gpn intp intn b2 bb2 vdd vss gm_slice wnmos=0.8 lnmos=0.5 wpmos=1.6 lpmos=0.5
xs3 gnp gnn gpp gpn intp intn b3 bb3 vdd vss gm_slice wnmos=1.6 lnmos=0.5 wpmos=3.2 lpmos=0.5
xs4 gnp gnn gpp gpn intp intn b4 bb4 vdd vss gm_slice wnmos=3.2 lnmos=0.5 wpmos=6.4 lpmos=0.5
xs5 gnp gnn gpp gpn intp intn b5 bb5 vdd vss gm_slice wnmos=6.4 lnmos=0.5 wpmos=12.8 lpmos=0.5
.ends gm_bank

* The 45 deg path's copy of the bank, 7/5 of every device, wired at code 32.
* It gives the middle path the same share of slice current, gate load and
* switch junctions per unit as the trimmed paths, with the same +0.25%.
.subckt gm_bank_fixed gnp gnn gpp gpn intp intn vdd vss
xs0 gnp gnn gpp gpn intp intn vss vdd vdd vss gm_slice wnmos=0.42 lnmos=0.75 wpmos=0.56 lpmos=0.5 wsw=0.59
xs1 gnp gnn gpp gpn intp intn vss vdd vdd vss gm_slice wnmos=0.56 lnmos=0.5 wpmos=1.12 lpmos=0.5 wsw=0.59
xs2 gnp gnn gpp gpn intp intn vss vdd vdd vss gm_slice wnmos=1.12 lnmos=0.5 wpmos=2.24 lpmos=0.5 wsw=0.59
xs3 gnp gnn gpp gpn intp intn vss vdd vdd vss gm_slice wnmos=2.24 lnmos=0.5 wpmos=4.48 lpmos=0.5 wsw=0.59
xs4 gnp gnn gpp gpn intp intn vss vdd vdd vss gm_slice wnmos=4.48 lnmos=0.5 wpmos=8.96 lpmos=0.5 wsw=0.59
xs5 gnp gnn gpp gpn intp intn vdd vss vdd vss gm_slice wnmos=8.96 lnmos=0.5 wpmos=17.92 lpmos=0.5 wsw=0.59
.ends gm_bank_fixed

* code bit complement
.subckt gm_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gm_inv

* shared nfet gate bias
* 10 pF against about 1.2 pF of nfet gates, and 3.6 kohm to vbn: a 4 MHz
* corner, which settles in 0.2 us and costs 1.4% of the 50 ohm source.
.subckt gm_gate_bias rfp rfn gnp gnn vbn vss
xcgp rfp gnp sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcgn rfn gnn sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xrgp vbn gnp vss sky130_fd_pr__res_high_po w=1 l=10.1
xrgn vbn gnn vss sky130_fd_pr__res_high_po w=1 l=10.1
.ends gm_gate_bias

* A trimmed path, 5 units and the bank
.subckt gm_path_trim rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn
+ b0 b1 b2 b3 b4 b5 vdd vss
xu1 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu2 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu3 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu4 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu5 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xbank gnp gnn gpp gpn intp intn b0 b1 b2 b3 b4 b5 vdd vss gm_bank
.ends gm_path_trim

* The 45 deg path, 7 units and the fixed bank
.subckt gm_path_fixed rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss
xu1 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu2 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu3 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu4 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu5 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu6 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xu7 rfp rfn gnp gnn fbp fbn gpp gpn intp intn outp outn vdd vss gm_unit
xbank gnp gnn gpp gpn intp intn vdd vss gm_bank_fixed
.ends gm_path_fixed

.subckt gm_array rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vbn vdd vss
xbias rfp rfn gnp gnn vbn vss gm_gate_bias

* path A, 0 deg
xpa rfp rfn gnp gnn gpap gpan gpap gpan inap inan ia_p ia_n
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 vdd vss gm_path_trim

* path B, 45 deg
xpb rfp rfn gnp gnn gpbp gpbn gpbp gpbn inbp inbn ib_p ib_n vdd vss gm_path_fixed

* path C, 90 deg
xpc rfp rfn gnp gnn gpcp gpcn gpcp gpcn incp incn ic_p ic_n
+ c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vdd vss gm_path_trim
.ends gm_array
