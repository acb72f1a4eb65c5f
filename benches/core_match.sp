* DRUHM drawn transconductor core, per-unit gain and phase of the paths at 3 fLO
.include cells/druhm_gm_array.spice
.include cells/druhm_cmfb_bias.spice
.param flo=120e6

vdd vdd 0 {vdd}

* bias block, its CM sense held at the IF common mode
ibias vdd ibias 20u
vifcm ifcm 0 {vdd/7}
xbias ifcm ifcm vcmfb ibias vbn vbias vdd 0 druhm_cmfb_bias

* RF through the 100 ohm source
vrfp rfe_p 0 dc 0 ac 0.5
vrfn rfe_n 0 dc 0 ac 0.5 180
rsp rfe_p rfp 50
rsn rfe_n rfn 50

* the core at code 32 and the array's passives, joined as in the array
vc05 c05 0 {vdd}
vc95 c95 0 {vdd}
xcore gnp gnn gpap gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ 0 0 0 0 0 c05 0 0 0 0 0 c95 vdd 0 druhm_gm_core
xrc rfp rfn gnp gnn gpap gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ ia_p ia_n ib_p ib_n ic_p ic_n vbn 0 druhm_gm_passives

* outputs held at the virtual-ground DC level
vap ia_p vx 0
van ia_n vx 0
vbp ib_p vx 0
vbn2 ib_n vx 0
vcp ic_p vx 0
vcn ic_n vx 0
vvx vx 0 0.3

.ac lin 1 {3*flo} {3*flo}
.save i(vap) i(van) i(vbp) i(vbn2) i(vcp) i(vcn)

.control
set num_threads=1
run
let ga = i(vap) - i(van)
let gb = i(vbp) - i(vbn2)
let gc = i(vcp) - i(vcn)

* per unit, against path A
let rb = gb / ga * 5 / 7
let rc = gc / ga
let gain_b_pct = (mag(rb) - 1) * 100
let gain_c_pct = (mag(rc) - 1) * 100
let phase_b_deg = ph(rb) * 180 / pi
let phase_c_deg = ph(rc) * 180 / pi
let gain_err_pct = max(abs(gain_b_pct), abs(gain_c_pct))
let phase_err_deg = max(abs(phase_b_deg), abs(phase_c_deg))
echo "gain_err_pct = $&gain_err_pct"
echo "phase_err_deg = $&phase_err_deg"
echo "gain_b_pct = $&gain_b_pct"
echo "gain_c_pct = $&gain_c_pct"
echo "phase_b_deg = $&phase_b_deg"
echo "phase_c_deg = $&phase_c_deg"
.endc
.end
