* DRUHM gm_array path gains, phases and unit output impedance
.param flo=120e6
.include cells/druhm_gm_array.spice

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

* trim codes at 32
vc05 c05 0 {vdd}
vc95 c95 0 {vdd}

xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n 0 0 0 0 0 c05 0 0 0 0 0 c95 vbn vdd 0 druhm_gm_array

* Each output is terminated at the virtual-ground DC level. The mixer
* switch and the TIA input add about 100 ohm, small against the path's
* own output impedance, so the short-circuit current is what we compare.
vap ia_p vx 0 ac 0
van ia_n vx 0
vbp ib_p vx 0
vbn2 ib_n vx 0
vcp ic_p vx 0
vcn ic_n vx 0
vvx vx 0 0.3

.ac lin 5 {flo} {5*flo}
.save i(vap) i(van) i(vbp) i(vbn2) i(vcp) i(vcn)

.control
set num_threads=1
run
let ga = (i(vap) - i(van))
let gb = (i(vbp) - i(vbn2))
let gc = (i(vcp) - i(vcn))

* per unit, against path A
let rb = gb / ga * 5 / 7
let rc = gc / ga
let eb = abs(mag(rb[0,2]) - 1) * 100
let ec = abs(mag(rc[0,2]) - 1) * 100
let pb = abs(ph(rb[0,2])) * 180 / pi
let pc = abs(ph(rc[0,2])) * 180 / pi
let gain_err_pct = vecmax(eb)
if vecmax(ec) > gain_err_pct
  let gain_err_pct = vecmax(ec)
end
let phase_err_deg = vecmax(pb)
if vecmax(pc) > phase_err_deg
  let phase_err_deg = vecmax(pc)
end
echo "gain_err_pct = $&gain_err_pct"
echo "phase_err_deg = $&phase_err_deg"

* signed, at fLO, 3 fLO and 5 fLO, for the model and the mismatch rows
foreach harmonic 1 3 5
  let index = $harmonic - 1
  let gain_b = (mag(rb[index]) - 1) * 100
  let gain_c = (mag(rc[index]) - 1) * 100
  let phase_b = ph(rb[index]) * 180 / pi
  let phase_c = ph(rc[index]) * 180 / pi
  echo "b_gain_h{$harmonic}_pct = $&gain_b"
  echo "c_gain_h{$harmonic}_pct = $&gain_c"
  echo "b_phase_h{$harmonic}_deg = $&phase_b"
  echo "c_phase_h{$harmonic}_deg = $&phase_c"
end

let gm_unit = mag(ga) / 5 * 1000
let gm_unit_ms = gm_unit[0]
let gm_unit_h3_ms = gm_unit[2]
echo "gm_unit_ms = $&gm_unit_ms"
echo "gm_unit_h3_ms = $&gm_unit_h3_ms"

* unit output impedance and resistance at 2 fLO + IF, seen from the mixer
let fz = frequency[0] * 2 + 5e6
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vap[acmag] = 1
ac lin 1 $&fz $&fz
let z_unit_kohm = 5 / mag(i(vap)) / 1000
let r_unit_kohm = 5 / real(-i(vap)) / 1000
echo "z_unit_kohm = $&z_unit_kohm"
echo "r_unit_kohm = $&r_unit_kohm"
.endc
.end
