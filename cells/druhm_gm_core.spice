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

* One trim slice, copies of a base cell of 1/80 unit steered to either output.
* sel high puts its current on the path's own polarity, low on the other,
* so the slice always conducts and only its sign moves.
* Every bit of every bank is a number of copies of this one cell, so all
* bits share one drain RC, one threshold and one corner shift. The kit
* scales a device's corner Vth shift with its own w and w*l, so a wider or
* stacked device for some bits would step differently at ss and ff. The
* layout must keep every copy a finger of its own at w = 0.42 for the same
* reason. mult gives the copies the mismatch of their whole area.
* A copy is sized for 1/80 of the unit's gm, not its current. The narrow
* long devices run at a lower gm/Id, so at tt a copy draws about 1.3/80 of
* the unit's 40 uA a side. Its nfet and pfet stay within 10% of each other
* at tt, and the path's self-bias takes up the rest at ss and ff.
.subckt druhm_gm_slice gnp gnn gpp gpn intp intn sel selb vdd vss copies=1
xnp dp gnp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, L for 1/80 of the unit's nfet gm at tt
xpp dp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.92 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for 1/80 of the unit's pfet gm at tt
xnn dn gnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn dn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.92 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering switches
* The output node sits at 0.41 V at ss and 1.0 V at ff, where a plain nfet
* keeps only about 0.2 V of overdrive. Its few kohm are in series with a
* current source, so they cost no gain.
xs1 dp sel intp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one minimum switch a copy keeps the drain RC equal for every bit
xs2 dp selb intn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 dn sel intn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 dn selb intp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies} mult={copies} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends druhm_gm_slice

* Six offset-binary slices of 2^k copies, 0.25% x 2^k of a 5-unit path.
* Code c gives (2c - 63) x 0.25%, so code 32 is +0.25% and the reach is
* +-15.75% in 0.5% steps.
.subckt druhm_gm_bank gnp gnn gpp gpn intp intn b0 b1 b2 b3 b4 b5 vdd vss
xi0 b0 bb0 vdd vss druhm_gm_inv
xi1 b1 bb1 vdd vss druhm_gm_inv
xi2 b2 bb2 vdd vss druhm_gm_inv
xi3 b3 bb3 vdd vss druhm_gm_inv
xi4 b4 bb4 vdd vss druhm_gm_inv
xi5 b5 bb5 vdd vss druhm_gm_inv
xs0 gnp gnn gpp gpn intp intn b0 bb0 vdd vss druhm_gm_slice copies=1
xs1 gnp gnn gpp gpn intp intn b1 bb1 vdd vss druhm_gm_slice copies=2
xs2 gnp gnn gpp gpn intp intn b2 bb2 vdd vss druhm_gm_slice copies=4
xs3 gnp gnn gpp gpn intp intn b3 bb3 vdd vss druhm_gm_slice copies=8
xs4 gnp gnn gpp gpn intp intn b4 bb4 vdd vss druhm_gm_slice copies=16
xs5 gnp gnn gpp gpn intp intn b5 bb5 vdd vss druhm_gm_slice copies=32
.ends druhm_gm_bank

* The 45 deg path's copy of the bank at code 32, from the same base cell.
* 7/5 of 63 copies is 88.2, so 45 copies go to the path's own sign and 44
* to the other. Slice current, gate load and switch junctions per unit then
* match the trimmed paths within 1%, and the net +1 copy gives +0.18% of
* the path's gain where the trimmed paths have +0.25%. A cell of 7/5 width
* would fall in another model bin and track the trimmed banks' DC over
* corners far worse.
.subckt druhm_gm_bank_fixed gnp gnn gpp gpn intp intn vdd vss
xup gnp gnn gpp gpn intp intn vdd vss vdd vss druhm_gm_slice copies=45
xdown gnp gnn gpp gpn intp intn vss vdd vdd vss druhm_gm_slice copies=44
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
