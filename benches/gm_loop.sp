* DRUHM transconductor unit self-bias loop gain, path A, p half
.include cells/gm_array.spice

* Path A and the gate bias are the array's own subcircuits, because the loop
* has to be opened between the units' feedback node and their pfet gates,
* which the array joins. Paths B and C are left out, and their mixer inputs
* only see the switches, so vx keeps the TIA's low impedance.

vsup vdd 0 {vdd}
iref vdd ibias dc 20u

* RF source at rest, 50 ohm a side
vrf rfs 0 0
rrfp rfp rfs 50
rrfn rfn rfs 50

* shared nfet gate bias and path A at code 32, gates of the p half opened
xbias rfp rfn gnp gnn vbn 0 gm_gate_bias
xpa rfp rfn gnp gnn fbp gpn gpp gpn inp inn ia_p ia_n 0 0 0 0 0 vdd vdd 0 gm_path_trim

* Tian probe between the feedback node and the gates
vpr gpp fbp dc 0 ac 0
ipr 0 gpp dc 0 ac 0

* channel back end with the LO frozen, lo0 to lo3 high
xmix ia_p ia_n nb nb nc nc vdd vdd vdd vdd 0 0 0 0 vxp vxn 0 mixer
xtia vxp vxn ifp ifn vcmfb vbias vdd 0 tia
xbias ifp ifn vcmfb ibias vbn vbias vdd 0 cmfb_bias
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
