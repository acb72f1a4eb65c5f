* DRUHM transconductor core, every transistor of the 5 : 7 : 5 array

* One unit's devices, a pseudo-differential pair of inverters.
* The nfet current is set by the vbn mirror on the shared gate node gnp/gnn.
* The pfet gate gpp/gpn is AC-coupled to the RF and held at its drain's DC
* by the unit's resistors in the array level, so there is no header and the
* supply only has to hold Vgs(n) plus a saturated nfet drain.
.subckt druhm_gm_unit gnp gnn gpp gpn intp intn vdd vss
xnp intp gnp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the 8/0.5 bias diode, 40 uA; L=0.5 for output resistance and matching
xpp intp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so Vsg leaves the nfet 0.3 V of drain at ss -40 C
xnn intn gnn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpn intn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends druhm_gm_unit

* One trim slice, a scaled unit steered to either output.
* sel high puts its current on the path's own polarity, low on the other,
* so the slice always conducts and only its sign moves.
.subckt druhm_gm_slice gnp gnn gpp gpn intp intn sel selb vdd vss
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
.ends druhm_gm_slice

* Six offset-binary slices of 1/80 x 2^k of a unit, 0.25% x 2^k of a 5-unit
* path. Code c gives (2c - 63) x 0.25%, so code 32 is +0.25% and the reach is
* +-15.75% in 0.5% steps. W/L scales with weight. Below 0.42 um of width the
* length grows instead, which is the only place where L differs from 0.5.
.subckt druhm_gm_bank gnp gnn gpp gpn intp intn b0 b1 b2 b3 b4 b5 vdd vss
xi0 b0 bb0 vdd vss druhm_gm_inv
xi1 b1 bb1 vdd vss druhm_gm_inv
xi2 b2 bb2 vdd vss druhm_gm_inv
xi3 b3 bb3 vdd vss druhm_gm_inv
xi4 b4 bb4 vdd vss druhm_gm_inv
xi5 b5 bb5 vdd vss druhm_gm_inv
xs0 gnp gnn gpp gpn intp intn b0 bb0 vdd vss druhm_gm_slice wnmos=0.42 lnmos=1.05 wpmos=0.42 lpmos=0.525
xs1 gnp gnn gpp gpn intp intn b1 bb1 vdd vss druhm_gm_slice wnmos=0.42 lnmos=0.525 wpmos=0.8 lpmos=0.5
xs2 gnp gnn gpp gpn intp intn b2 bb2 vdd vss druhm_gm_slice wnmos=0.8 lnmos=0.5 wpmos=1.6 lpmos=0.5
xs3 gnp gnn gpp gpn intp intn b3 bb3 vdd vss druhm_gm_slice wnmos=1.6 lnmos=0.5 wpmos=3.2 lpmos=0.5
xs4 gnp gnn gpp gpn intp intn b4 bb4 vdd vss druhm_gm_slice wnmos=3.2 lnmos=0.5 wpmos=6.4 lpmos=0.5
xs5 gnp gnn gpp gpn intp intn b5 bb5 vdd vss druhm_gm_slice wnmos=6.4 lnmos=0.5 wpmos=12.8 lpmos=0.5
.ends druhm_gm_bank

* The 45 deg path's copy of the bank, 7/5 of every device, wired at code 32.
* It gives the middle path the same share of slice current, gate load and
* switch junctions per unit as the trimmed paths, with the same +0.25%.
.subckt druhm_gm_bank_fixed gnp gnn gpp gpn intp intn vdd vss
xs0 gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice wnmos=0.42 lnmos=0.75 wpmos=0.56 lpmos=0.5 wsw=0.59
xs1 gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice wnmos=0.56 lnmos=0.5 wpmos=1.12 lpmos=0.5 wsw=0.59
xs2 gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice wnmos=1.12 lnmos=0.5 wpmos=2.24 lpmos=0.5 wsw=0.59
xs3 gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice wnmos=2.24 lnmos=0.5 wpmos=4.48 lpmos=0.5 wsw=0.59
xs4 gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice wnmos=4.48 lnmos=0.5 wpmos=8.96 lpmos=0.5 wsw=0.59
xs5 gnp gnn gpp gpn intp intn vdd vss vdd vss druhm_gm_slice wnmos=8.96 lnmos=0.5 wpmos=17.92 lpmos=0.5 wsw=0.59
.ends druhm_gm_bank_fixed

* code bit complement
.subckt druhm_gm_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends druhm_gm_inv

* gnp/gnn: shared nfet gates. gpXp/gpXn: path X's pfet gates.
* inXp/inXn: path X's drains, before the output coupling capacitors.
.subckt druhm_gm_core gnp gnn gpap gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vdd vss

* path A, 0 deg, 5 units and the trim bank
xua1 gnp gnn gpap gpan inap inan vdd vss druhm_gm_unit
xua2 gnp gnn gpap gpan inap inan vdd vss druhm_gm_unit
xua3 gnp gnn gpap gpan inap inan vdd vss druhm_gm_unit
xua4 gnp gnn gpap gpan inap inan vdd vss druhm_gm_unit
xua5 gnp gnn gpap gpan inap inan vdd vss druhm_gm_unit
xka gnp gnn gpap gpan inap inan c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 vdd vss druhm_gm_bank

* path B, 45 deg, 7 units and the fixed bank
xub1 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub2 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub3 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub4 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub5 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub6 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xub7 gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_unit
xkb gnp gnn gpbp gpbn inbp inbn vdd vss druhm_gm_bank_fixed

* path C, 90 deg, 5 units and the trim bank
xuc1 gnp gnn gpcp gpcn incp incn vdd vss druhm_gm_unit
xuc2 gnp gnn gpcp gpcn incp incn vdd vss druhm_gm_unit
xuc3 gnp gnn gpcp gpcn incp incn vdd vss druhm_gm_unit
xuc4 gnp gnn gpcp gpcn incp incn vdd vss druhm_gm_unit
xuc5 gnp gnn gpcp gpcn incp incn vdd vss druhm_gm_unit
xkc gnp gnn gpcp gpcn incp incn c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vdd vss druhm_gm_bank
.ends druhm_gm_core
