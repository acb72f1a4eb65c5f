* DRUHM weighted inverter transconductor array, 5 : 7 : 5 units with trim banks
* The transistors are the drawn leaf druhm_gm_core. The MIM capacitors and
* poly resistors of every unit stay in this schematic level.

* One unit's passives.
* The pfet gate fbp/fbn gets the RF through cp and its drain's DC through
* rfb, 150 + 50 kohm. The self-bias loop has a gain near 45 with its drain
* and gate poles both near 1 MHz, so the lead across the drain side of rfb
* adds the zero that gives it phase margin. Every per-path impedance is per
* unit, so the three paths scale exactly.
.subckt druhm_gm_unit_rc rfp rfn fbp fbn intp intn outp outn vss
xcpp rfp fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, ten times the pfet gate
xrfp1 intp mp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 200 kohm in all, well above the unit's own output resistance
xrfp2 mp fbp vss sky130_fd_pr__res_high_po w=0.35 l=49.5 $ 50 kohm keeps the lead off the RF path
xclp intp mp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF lead across the 150 kohm, a zero near 3.5 MHz in the self-bias loop
xcop intp outp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF output coupling, 2 kohm at 40 MHz

xcpn rfn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrfn1 intn mn vss sky130_fd_pr__res_high_po w=0.35 l=150
xrfn2 mn fbn vss sky130_fd_pr__res_high_po w=0.35 l=49.5
xcln intn mn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcon intn outn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends druhm_gm_unit_rc

* shared nfet gate bias
* 10 pF against about 1.2 pF of nfet gates, and 3.6 kohm to vbn: a 4 MHz
* corner, which settles in 0.2 us and costs 1.4% of the 50 ohm source.
.subckt druhm_gm_gate_bias rfp rfn gnp gnn vbn vss
xcgp rfp gnp sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcgn rfn gnn sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xrgp vbn gnp vss sky130_fd_pr__res_high_po w=1 l=10.1
xrgn vbn gnn vss sky130_fd_pr__res_high_po w=1 l=10.1
.ends druhm_gm_gate_bias

* Every passive of the array. fbXp/fbXn are path X's feedback nodes, which
* the array joins to the core's pfet gates and a loop bench opens.
.subckt druhm_gm_passives rfp rfn gnp gnn fbap fban fbbp fbbn fbcp fbcn
+ inap inan inbp inbn incp incn ia_p ia_n ib_p ib_n ic_p ic_n vbn vss
xbias rfp rfn gnp gnn vbn vss druhm_gm_gate_bias

* path A, 5 units
xra1 rfp rfn fbap fban inap inan ia_p ia_n vss druhm_gm_unit_rc
xra2 rfp rfn fbap fban inap inan ia_p ia_n vss druhm_gm_unit_rc
xra3 rfp rfn fbap fban inap inan ia_p ia_n vss druhm_gm_unit_rc
xra4 rfp rfn fbap fban inap inan ia_p ia_n vss druhm_gm_unit_rc
xra5 rfp rfn fbap fban inap inan ia_p ia_n vss druhm_gm_unit_rc

* path B, 7 units
xrb1 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb2 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb3 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb4 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb5 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb6 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc
xrb7 rfp rfn fbbp fbbn inbp inbn ib_p ib_n vss druhm_gm_unit_rc

* path C, 5 units
xrc1 rfp rfn fbcp fbcn incp incn ic_p ic_n vss druhm_gm_unit_rc
xrc2 rfp rfn fbcp fbcn incp incn ic_p ic_n vss druhm_gm_unit_rc
xrc3 rfp rfn fbcp fbcn incp incn ic_p ic_n vss druhm_gm_unit_rc
xrc4 rfp rfn fbcp fbcn incp incn ic_p ic_n vss druhm_gm_unit_rc
xrc5 rfp rfn fbcp fbcn incp incn ic_p ic_n vss druhm_gm_unit_rc
.ends druhm_gm_passives

.subckt druhm_gm_array rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vbn vdd vss
xcore gnp gnn gpap gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vdd vss druhm_gm_core
xrc rfp rfn gnp gnn gpap gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ ia_p ia_n ib_p ib_n ic_p ic_n vbn vss druhm_gm_passives
.ends druhm_gm_array
