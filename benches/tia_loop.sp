* DRUHM TIA loop gain, closed-loop transimpedance, common mode and supply current
.include cells/druhm_gm_array.spice

* Two copies of the channel's back end. The first is the tia cell as used
* in the channel. The second splits it into tia_amp and tia_network, the
* two halves of the same cell, so that Tian probes can open the loop at the
* op-amp outputs, where no port of tia reaches.

* supplies and bias
vsup vdd 0 {vdd}
vtia vddt 0 {vdd}
vcmf vddc 0 {vdd}
vrf rfs 0 {vdd/2}
iref vddc ibias dc 20u

* closed loop, tia as a whole
rrfp rfp rfs 50
rrfn rfn rfs 50
xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n 0 0 0 0 0 vdd 0 0 0 0 0 vdd vbn vdd 0 druhm_gm_array
xmix ia_p ia_n ib_p ib_n ic_p ic_n vdd vdd vdd vdd 0 0 0 0 vxp vxn 0 druhm_mixer
xtia vxp vxn ifp ifn vcmfb vbias vddt 0 druhm_tia
xbias ifp ifn vcmfb ibias vbn vbias vddc 0 druhm_cmfb_bias
cadcp ifp 0 2p
cadcn ifn 0 2p
radcp ifp 0 20k
radcn ifn 0 20k
iin vxn vxp dc 0 ac 0

* open loop, probes at the op-amp outputs
rrfpb rfpb rfs 50
rrfnb rfnb rfs 50
xgmb rfpb rfnb iapb ianb ibpb ibnb icpb icnb 0 0 0 0 0 vdd 0 0 0 0 0 vdd vbnb vdd 0 druhm_gm_array
xmixb iapb ianb ibpb ibnb icpb icnb vdd vdd vdd vdd 0 0 0 0 vxpb vxnb 0 druhm_mixer
xampb sumpb sumnb opb onb vcmfbb vbiasb vdd 0 druhm_tia_amp
xnetb vxpb vxnb sumpb sumnb ifpb ifnb 0 druhm_tia_network
xbiasb ifpb ifnb vcmfbb ibiasb vbnb vbiasb vdd 0 druhm_cmfb_bias
irefb vdd ibiasb dc 20u
cadcpb ifpb 0 2p
cadcnb ifnb 0 2p
radcpb ifpb 0 20k
radcnb ifnb 0 20k
vprp ifpb opb dc 0 ac 0
vprn ifnb onb dc 0 ac 0
iprp 0 ifpb dc 0 ac 0
iprn 0 ifnb dc 0 ac 0

.save v(ifp) v(ifn) v(vxp) v(vxn) v(opb) v(ifpb) i(vprp) i(vtia) i(vcmf)


.control
op
let vcm_v = (v(ifp) + v(ifn))/2
let idd_ma = -(i(vtia) + i(vcmf))*1e3
print vcm_v idd_ma

* differential loop, voltage then current injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 100 2e9
let tv = -v(opb)/v(ifpb)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 100 2e9
let ti = i(vprp)/(1 - i(vprp))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let dm_db = db(tdm)
let dm_pm = 180 + 180/pi*cph(tdm)
let fmhz = frequency/1e6
meas ac dm_gain_db find dm_db at=1e3
meas ac dm_ugf_mhz find fmhz when dm_db=0 fall=last
meas ac dm_pm_deg find dm_pm when dm_db=0 fall=last

* common-mode loop
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 100 2e9
let tv = -v(opb)/v(ifpb)
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 100 2e9
let ti = i(vprp)/(1 - i(vprp))
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let cm_db = db(tcm)
let cm_pm = 180 + 180/pi*cph(tcm)
let fmhz = frequency/1e6
meas ac cm_gain_db find cm_db at=1e3
meas ac cm_ugf_mhz find fmhz when cm_db=0 fall=last
meas ac cm_pm_deg find cm_pm when cm_db=0 fall=last

* closed-loop transimpedance
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1e5 1e9
let zt = db(v(ifp) - v(ifn))
let zt_ref = zt[0]
let zt_drop = zt_ref - zt
let fmhz = frequency/1e6
meas ac if_gain_db find zt at=1e6
meas ac if_pole_mhz find fmhz when zt_drop=3 rise=1
.endc
