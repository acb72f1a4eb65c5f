* DRUHM transconductor unit self-bias loop gain, path A, p half
.include cells/druhm_gm_array.spice

* The core and the array's passives are instanced apart, because the loop
* has to be opened between path A's feedback node and its pfet gates, which
* the array joins. Paths B and C stay closed.

vsup vdd 0 {vdd}
iref vdd ibias dc 20u

* RF source at rest, 50 ohm a side
vrf rfs 0 0
rrfp rfp rfs 50
rrfn rfn rfs 50

* the array at code 32, path A's p half opened
xcore gnp gnn gpp gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 druhm_gm_core
xrc rfp rfn gnp gnn fbp gpan gpbp gpbn gpcp gpcn inap inan inbp inbn incp incn
+ ia_p ia_n ib_p ib_n ic_p ic_n vbn 0 druhm_gm_passives

* Tian probe between the feedback node and the gates
vpr gpp fbp dc 0 ac 0
ipr 0 gpp dc 0 ac 0

* channel back end with the LO frozen, lo0 to lo3 high
xmix ia_p ia_n ib_p ib_n ic_p ic_n vdd vdd vdd vdd 0 0 0 0 vxp vxn 0 druhm_mixer
xtia vxp vxn ifp ifn vcmfb vbias vdd 0 druhm_tia
xbias ifp ifn vcmfb ibias vbn vbias vdd 0 druhm_cmfb_bias
cadcp ifp 0 2p
cadcn ifn 0 2p
radcp ifp 0 20k
radcn ifn 0 20k

.save v(fbp) v(gpp) i(vpr)

.control
op

* voltage then current injection
alter @vpr[acmag] = 1
ac dec 40 1e4 1e9
let tv = -v(fbp)/v(gpp)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 1e4 1e9
let ti = i(vpr)/(1 - i(vpr))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_pm = 180 + 180/pi*cph(loop)
let fmhz = frequency/1e6
meas ac gain_db find loop_db at=1e4
meas ac ugf_mhz find fmhz when loop_db=0 fall=last
meas ac pm_deg find loop_pm when loop_db=0 fall=last
.endc
.end
