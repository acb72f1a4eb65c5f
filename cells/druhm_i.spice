* DRUHM I channel, top level
.subckt druhm_i rfp rfn clk8 ibias c0_0 c0_1 c0_2 c0_3 c0_4 c0_5
+ c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 ifp ifn vdd vss

xlo clk8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss druhm_lo_div8

xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n c0_0 c0_1 c0_2 c0_3 c0_4 c0_5
+ c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vbn vdd vss druhm_gm_array

xmix ia_p ia_n ib_p ib_n ic_p ic_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vxp vxn vss druhm_mixer

xtia vxp vxn ifp ifn vcmfb vbias vdd vss druhm_tia

xcmfb ifp ifn vcmfb ibias vbn vbias vdd vss druhm_cmfb_bias

* Estimated wire loads
* Metal 2 and 3 at about 0.1 fF/um. The LO lines run 200 um from the
* divider to the quads and are equal by construction, because their
* skew goes straight into HR3.
cwlo0 lo0 vss 20f
cwlo1 lo1 vss 20f
cwlo2 lo2 vss 20f
cwlo3 lo3 vss 20f
cwlo4 lo4 vss 20f
cwlo5 lo5 vss 20f
cwlo6 lo6 vss 20f
cwlo7 lo7 vss 20f

* transconductor outputs, 100 um to the quads, scaled with the path weight
* so that the three paths keep equal phase
cwiap ia_p vss 10f
cwian ia_n vss 10f
cwibp ib_p vss 14f
cwibn ib_n vss 14f
cwicp ic_p vss 10f
cwicn ic_n vss 10f

* virtual ground, 150 um summing bus a side
cwvxp vxp vss 15f
cwvxn vxn vss 15f

* IF outputs to the ports, 100 um
cwifp ifp vss 10f
cwifn ifn vss 10f

* bias lines across the array, 300 um
cwvbn vbn vss 30f
cwvcm vcmfb vss 10f
cwvbi vbias vss 10f
.ends druhm_i
