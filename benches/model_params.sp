* DRUHM behavioural model parameters from the blocks at one corner
.include cells/druhm_gm_array.spice
.param flo = 120e6
.param fif = 5e6
.param tclk = {1/(8*flo)}

* One netlist holds every block that the model reads, in the order of
* druhm_i: divider, array, mixer, TIA, then the CMFB and bias. The kit's
* mismatch is drawn in that order, so a seed gives these blocks the same
* die as the whole channel with that seed. The bench's own devices carry no
* mismatch, and the two off quads that load the path nodes and the virtual
* ground come last.

vsup vdd 0 {vdd}
vflo nflo 0 {flo}
vfif nfif 0 {fif}

* divider, clock through 50 ohm
vclk clkin 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clkin clk8 50
xdiv clk8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 druhm_lo_div8

* array, RF through the 100 ohm source
vrfp rfe_p 0 dc 0 ac 0.5
vrfn rfe_n 0 dc 0 ac 0.5 180
rsp rfe_p rfp 50
rsn rfe_n rfn 50
xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n c0_0 c0_1 c0_2 c0_3 c0_4 c0_5
+ c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vbn vdd 0 druhm_gm_array

* the channel's mixer, here the divider's load alone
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

* TIA and its CMFB and bias, IF loaded as the ADC loads it; the bias block
* also feeds the array, as in the channel
xtia vxp vxn ifp ifn vcmfb vbias vdd 0 druhm_tia
ibias vdd ibias 20u
xcmfb ifp ifn vcmfb ibias vbn vbias vdd 0 druhm_cmfb_bias
cwxp vxp 0 15f
cwxn vxn 0 15f
cwfp ifp 0 10f
cwfn ifn 0 10f
cadp ifp 0 2p
radp ifp 0 20k
cadn ifn 0 2p
radn ifn 0 20k
cwvbn vbn 0 30f
cwvcm vcmfb 0 10f
cwvbi vbias 0 10f

* A differential current into the virtual ground gives Z_x and the
* transimpedance.
ixp 0 vxp dc 0 ac 0
ixn 0 vxn dc 0 ac 0

* trim codes at 32, set bit by bit by the control section
vc00 c0_0 0 0
vc01 c0_1 0 0
vc02 c0_2 0 0
vc03 c0_3 0 0
vc04 c0_4 0 0
vc05 c0_5 0 {vdd}
vc90 c90_0 0 0
vc91 c90_1 0 0
vc92 c90_2 0 0
vc93 c90_3 0 0
vc94 c90_4 0 0
vc95 c90_5 0 {vdd}

* path outputs: ammeters, the channel's wire loads and a quad held off
vap ia_p pa_p 0
van ia_n pa_n 0
vbp ib_p pb_p 0
vbn2 ib_n pb_n 0
vcp ic_p pc_p 0
vcn ic_n pc_n 0
cwap pa_p 0 10f
cwan pa_n 0 10f
cwbp pb_p 0 14f
cwbn pb_n 0 14f
cwcp pc_p 0 10f
cwcn pc_n 0 10f
xmq pa_p pa_n pb_p pb_n pc_p pc_n 0 0 0 0 0 0 0 0 vx vx 0 druhm_mixer

* Each path node is held at the virtual-ground level. These sources drive
* the nodes differentially for the output admittance and are silent for
* the transconductance.
vtap pa_p vx 0 ac 0
vtan pa_n vx 0 ac 0
vtbp pb_p vx 0 ac 0
vtbn pb_n vx 0 ac 0
vtcp pc_p vx 0 ac 0
vtcn pc_n vx 0 ac 0
vvx vx 0 {vdd/7}

* an off mixer on the virtual ground, as the channel's quads load it
xmx vq vq vq vq vq vq 0 0 0 0 0 0 0 0 vxp vxn 0 druhm_mixer
vvq vq 0 {vdd/7}

* divider start in Johnson state 0000 with the clock low
.ic v(xdiv.a1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0
.ic v(xdiv.b1)={vdd} v(xdiv.b2)={vdd} v(xdiv.b3)={vdd} v(xdiv.b4)={vdd}
.ic v(xdiv.xfa1.x)={vdd} v(xdiv.xfa2.x)=0 v(xdiv.xfa3.x)=0 v(xdiv.xfa4.x)=0
.ic v(xdiv.xfb1.x)=0 v(xdiv.xfb2.x)={vdd} v(xdiv.xfb3.x)={vdd} v(xdiv.xfb4.x)={vdd}
.ic v(xdiv.xfa1.y)={vdd} v(xdiv.xfa2.y)={vdd} v(xdiv.xfa3.y)={vdd} v(xdiv.xfa4.y)={vdd}
.ic v(xdiv.xfb1.y)={vdd} v(xdiv.xfb2.y)={vdd} v(xdiv.xfb3.y)={vdd} v(xdiv.xfb4.y)={vdd}

.save v(nflo) v(nfif) v(vdd) i(vap) i(van) i(vbp) i(vbn2) i(vcp) i(vcn)
+ i(vtap) i(vtan) i(vtbp) i(vtbn) i(vtcp) i(vtcn) v(vxp) v(vxn) v(ifp) v(ifn)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

.control
option numdgt=9
op
let fvector = v(nflo)
let ifvector = v(nfif)
let highvector = v(vdd)
let offset = v(ifp) - v(ifn)
set flo = $&fvector
set fif = $&ifvector
set high = $&highvector
echo "flo = $flo"
echo "offset_v = $&offset"

* path transconductance at fLO, 3 fLO and 5 fLO plus IF, codes at 32, then
* with one bit of both trimmed paths changed; they share only the gate bias
* and the RF source. The steps are taken by the post script.
let fvector = $flo + $fif
set fl = $&fvector
let fvector = 5 * $flo + $fif
set fh = $&fvector
foreach bit 32 0 1 2 3 4 5
  if $bit = 5
    alter @vc05[dc] = 0
    alter @vc95[dc] = 0
  end
  if $bit < 5
    alter @vc0{$bit}[dc] = $high
    alter @vc9{$bit}[dc] = $high
  end
  ac lin 3 $fl $fh
  let ga = i(vap) - i(van)
  let gb = i(vbp) - i(vbn2)
  let gc = i(vcp) - i(vcn)
  foreach harmonic 1 3 5
    let index = ($harmonic - 1) / 2
    foreach path a b c
      let part = real(g{$path}[index])
      echo "g{$bit}_{$path}_h{$harmonic}_re = $&part"
      let part = imag(g{$path}[index])
      echo "g{$bit}_{$path}_h{$harmonic}_im = $&part"
    end
  end
  if $bit = 5
    alter @vc05[dc] = $high
    alter @vc95[dc] = $high
  end
  if $bit < 5
    alter @vc0{$bit}[dc] = 0
    alter @vc9{$bit}[dc] = 0
  end
end

* output admittance and virtual-ground impedance, RF off, 1 V and 1 A
* differential
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vtap[acmag] = 0.5
alter @vtan[acmag] = 0.5
alter @vtan[acphase] = 180
alter @vtbp[acmag] = 0.5
alter @vtbn[acmag] = 0.5
alter @vtbn[acphase] = 180
alter @vtcp[acmag] = 0.5
alter @vtcn[acmag] = 0.5
alter @vtcn[acphase] = 180
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180

* The sources' currents flow into their + nodes, so the current they push
* into a path node is -i.
foreach harmonic 1 3
  foreach sign -1 1
    let fvector = $harmonic * $flo + $sign * $fif
    if $sign < 0
      set side = m
    else
      set side = p
    end
    set frequency = $&fvector
    ac lin 1 $frequency $frequency
    let ya = i(vtan) - i(vtap)
    let yb = i(vtbn) - i(vtbp)
    let yc = i(vtcn) - i(vtcp)
    foreach path a b c
      let part = real(y{$path})
      echo "y_{$path}_h{$harmonic}_{$side}_re = $&part"
      let part = imag(y{$path})
      echo "y_{$path}_h{$harmonic}_{$side}_im = $&part"
    end
  end
end

ac lin 1 $fif $fif
let zx = v(vxp) - v(vxn)
let zt = v(ifp) - v(ifn)
let part = real(zx)
echo "zx_h0_re = $&part"
let part = imag(zx)
echo "zx_h0_im = $&part"
let part = real(zt)
echo "zt_re = $&part"
let part = imag(zt)
echo "zt_im = $&part"
foreach harmonic 2 4
  foreach sign -1 1
    let fvector = $harmonic * $flo + $sign * $fif
    if $sign < 0
      set side = m
    else
      set side = p
    end
    set frequency = $&fvector
    ac lin 1 $frequency $frequency
    let zx = v(vxp) - v(vxn)
    let part = real(zx)
    echo "zx_h{$harmonic}_{$side}_re = $&part"
    let part = imag(zx)
    echo "zx_h{$harmonic}_{$side}_im = $&part"
  end
end

* LO edges at the mixer gates, as trim_reach takes them
* Each edge is interpolated between time points, so the step is held to
* 10 ps. At 40 ps the edges of a mismatch die read up to 3.4 ps off a 2 ps
* run at reltol 1e-4 (120 MHz), and at 10 ps within 0.16 ps.
let fvector = 21 / (8 * $flo)
set tstop = $&fvector
tran 10p $tstop
set wr_singlescale
set wr_vecnames
wrdata lo_edges.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
.end
