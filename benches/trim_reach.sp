* DRUHM trim reach: the codes that null this die's H3 vector
.include cells/druhm_gm_array.spice

.param flo = 120e6
.param tclk = {1/(8*flo)}
.param settle = {16.5*tclk}

* The transconductor array and the divider with its mixer load share one
* netlist, so a mismatch sample gives both parts the same die. The array is
* measured by AC at 3 fLO and the LO edges by a short transient.

vsup vdd 0 {vdd}
vflo nflo 0 {flo}

* array with its bias, RF through the 100 ohm source
ibias vdd ibias 20u
vifcm ifcm 0 {vdd/7}
xbias ifcm ifcm vcmfb ibias vbn vbias vdd 0 druhm_cmfb_bias
vrfp rfe_p 0 dc 0 ac 0.5
vrfn rfe_n 0 dc 0 ac 0.5 180
rsp rfe_p rfp 50
rsn rfe_n rfn 50

* code bits, 0 V or vdd, set by the control section
vc00 c00 0 0
vc01 c01 0 0
vc02 c02 0 0
vc03 c03 0 0
vc04 c04 0 0
vc05 c05 0 {vdd}
vc90 c90 0 0
vc91 c91 0 0
vc92 c92 0 0
vc93 c93 0 0
vc94 c94 0 0
vc95 c95 0 {vdd}

xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n c00 c01 c02 c03 c04 c05 c90 c91 c92 c93 c94 c95
+ vbn vdd 0 druhm_gm_array

* outputs held at the virtual-ground level, as the mixer and TIA hold them
vap ia_p vx 0
van ia_n vx 0
vbp ib_p vx 0
vbn2 ib_n vx 0
vcp ic_p vx 0
vcn ic_n vx 0
vvx vx 0 {vdd/7}

* divider and its mixer load, clock through 50 ohm
vclk clkin 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clkin clk8 50
xdiv clk8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 druhm_lo_div8
xmix mx mx mx mx mx mx lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mx mx 0 druhm_mixer
rmx mx vx 1
clo0 lo0 0 20f
clo1 lo1 0 20f
clo2 lo2 0 20f
clo3 lo3 0 20f
clo4 lo4 0 20f
clo5 lo5 0 20f
clo6 lo6 0 20f
clo7 lo7 0 20f

* divider start in Johnson state 0000 with the clock low
.ic v(xdiv.a1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0
.ic v(xdiv.b1)={vdd} v(xdiv.b2)={vdd} v(xdiv.b3)={vdd} v(xdiv.b4)={vdd}
.ic v(xdiv.xfa1.x)={vdd} v(xdiv.xfa2.x)=0 v(xdiv.xfa3.x)=0 v(xdiv.xfa4.x)=0
.ic v(xdiv.xfb1.x)=0 v(xdiv.xfb2.x)={vdd} v(xdiv.xfb3.x)={vdd} v(xdiv.xfb4.x)={vdd}
.ic v(xdiv.xfa1.y)={vdd} v(xdiv.xfa2.y)={vdd} v(xdiv.xfa3.y)={vdd} v(xdiv.xfa4.y)={vdd}
.ic v(xdiv.xfb1.y)={vdd} v(xdiv.xfb2.y)={vdd} v(xdiv.xfb3.y)={vdd} v(xdiv.xfb4.y)={vdd}

.save v(nflo) v(vdd) i(vap) i(van) i(vbp) i(vbn2) i(vcp) i(vcn) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

.control
option numdgt=9
op
let fvector = v(nflo)
let f3vector = 3 * v(nflo)
let highvector = v(vdd)
set flo = $&fvector
set f3 = $&f3vector
set high = $&highvector

* path gains at code 32, then with each side path at either end of its range
ac lin 1 $f3 $f3
let ga32 = i(vap) - i(van)
let gb32 = i(vbp) - i(vbn2)
let gc32 = i(vcp) - i(vcn)

* A at 0, C at 63
alter @vc05[dc] = 0
alter @vc90[dc] = $high
alter @vc91[dc] = $high
alter @vc92[dc] = $high
alter @vc93[dc] = $high
alter @vc94[dc] = $high
ac lin 1 $f3 $f3
let ga0 = ac2.i(vap) - ac2.i(van)
let gc63 = ac2.i(vcp) - ac2.i(vcn)

* A at 63, C at 0
alter @vc00[dc] = $high
alter @vc01[dc] = $high
alter @vc02[dc] = $high
alter @vc03[dc] = $high
alter @vc04[dc] = $high
alter @vc05[dc] = $high
alter @vc90[dc] = 0
alter @vc91[dc] = 0
alter @vc92[dc] = 0
alter @vc93[dc] = 0
alter @vc94[dc] = 0
alter @vc95[dc] = 0
ac lin 1 $f3 $f3
let ga63 = ac3.i(vap) - ac3.i(van)
let gc0 = ac3.i(vcp) - ac3.i(vcn)

* phasors for the post script, in A per volt of differential EMF
let ga32_re = real(ac1.ga32)
let ga32_im = imag(ac1.ga32)
let gb32_re = real(ac1.gb32)
let gb32_im = imag(ac1.gb32)
let gc32_re = real(ac1.gc32)
let gc32_im = imag(ac1.gc32)
let ga0_re = real(ac2.ga0)
let ga0_im = imag(ac2.ga0)
let gc63_re = real(ac2.gc63)
let gc63_im = imag(ac2.gc63)
let ga63_re = real(ga63)
let ga63_im = imag(ga63)
let gc0_re = real(gc0)
let gc0_im = imag(gc0)
echo "flo_hz = $flo"
echo "ga32_re = $&ga32_re"
echo "ga32_im = $&ga32_im"
echo "gb32_re = $&gb32_re"
echo "gb32_im = $&gb32_im"
echo "gc32_re = $&gc32_re"
echo "gc32_im = $&gc32_im"
echo "ga0_re = $&ga0_re"
echo "ga0_im = $&ga0_im"
echo "ga63_re = $&ga63_re"
echo "ga63_im = $&ga63_im"
echo "gc0_re = $&gc0_re"
echo "gc0_im = $&gc0_im"
echo "gc63_re = $&gc63_re"
echo "gc63_im = $&gc63_im"

* LO edges at the mixer gates, the second LO period from the start state
* The step limit is left to the truncation error, which moved the codes by
* 0.05 against a 10 ps limit at tt.
let tstop = 21 / (8 * $flo)
tran 40p $&tstop
set wr_singlescale
set wr_vecnames
wrdata lo_edges.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
.end
