* DRUHM whole I channel at {flo}: conversion gain, HR3, supply current, start-up
.include cells/druhm_gm_array.spice
.include cells/druhm_i.spice

.param vdd = 1.8
.param flo = 120e6
.param fif = 5e6
.param amp = 0.01

* At 120 MHz the plus run has the H3 tone at +amp and the minus run at -amp,
* so half their difference is the H3 response alone and half their sum the
* fundamental's. Both start from the operating point, settle, and then run
* two IF periods, which are compared.
.param hsign = 1
.param settle = 0.1e-6

* At 40 MHz one run from a supply ramp, 2.5 us long with the fundamental
* alone, gives the start-up figure and the gain.
.param ramp = {flo < 60e6}
.param vstart = {ramp ? 0 : vdd}
.param amph = {ramp ? 0 : amp}
.param tstop = {ramp ? 2.5e-6 : settle + 2/fif}

* Step control of the pair. Each bench that reuses this deck sets the
* cheapest control whose numerical floor lies 10 dB under the smallest H3
* that it judges. The control section cannot read a .param, so sources
* carry the start-up flag and the step control into it.
.param pair_reltol = 1e-3
.param pair_trtol = 7
vflag flag 0 {ramp}
rflag flag 0 1meg
vpairrel pairrel 0 {pair_reltol}
rpairrel pairrel 0 1meg
vpairtr pairtr 0 {pair_trtol}
rpairtr pairtr 0 1meg

* supply, with a 20 ns ramp in the start-up run
vdd vdd 0 pwl(0 {vstart} 20n {vdd})

* bench bias current; the start-up run begins at its operating point, so the
* 20 uA already flows there and the transconductor's bias line starts charged
vbench vbench 0 pwl(0 {vstart} 20n {vdd})
ibias vbench ibias 20u

* trim codes, 32 unless a bench that reuses this deck sets them
.param c0 = 32
.param c90 = 32
vc0_0 c0_0 0 pwl(0 {vstart*(floor(c0/1) - 2*floor(c0/2))} 20n {vdd*(floor(c0/1) - 2*floor(c0/2))})
vc0_1 c0_1 0 pwl(0 {vstart*(floor(c0/2) - 2*floor(c0/4))} 20n {vdd*(floor(c0/2) - 2*floor(c0/4))})
vc0_2 c0_2 0 pwl(0 {vstart*(floor(c0/4) - 2*floor(c0/8))} 20n {vdd*(floor(c0/4) - 2*floor(c0/8))})
vc0_3 c0_3 0 pwl(0 {vstart*(floor(c0/8) - 2*floor(c0/16))} 20n {vdd*(floor(c0/8) - 2*floor(c0/16))})
vc0_4 c0_4 0 pwl(0 {vstart*(floor(c0/16) - 2*floor(c0/32))} 20n {vdd*(floor(c0/16) - 2*floor(c0/32))})
vc0_5 c0_5 0 pwl(0 {vstart*(floor(c0/32) - 2*floor(c0/64))} 20n {vdd*(floor(c0/32) - 2*floor(c0/64))})
vc90_0 c90_0 0 pwl(0 {vstart*(floor(c90/1) - 2*floor(c90/2))} 20n {vdd*(floor(c90/1) - 2*floor(c90/2))})
vc90_1 c90_1 0 pwl(0 {vstart*(floor(c90/2) - 2*floor(c90/4))} 20n {vdd*(floor(c90/2) - 2*floor(c90/4))})
vc90_2 c90_2 0 pwl(0 {vstart*(floor(c90/4) - 2*floor(c90/8))} 20n {vdd*(floor(c90/4) - 2*floor(c90/8))})
vc90_3 c90_3 0 pwl(0 {vstart*(floor(c90/8) - 2*floor(c90/16))} 20n {vdd*(floor(c90/8) - 2*floor(c90/16))})
vc90_4 c90_4 0 pwl(0 {vstart*(floor(c90/16) - 2*floor(c90/32))} 20n {vdd*(floor(c90/16) - 2*floor(c90/32))})
vc90_5 c90_5 0 pwl(0 {vstart*(floor(c90/32) - 2*floor(c90/64))} 20n {vdd*(floor(c90/32) - 2*floor(c90/64))})

* clock at 8 fLO through 50 ohm, 50 ps edges
vclk clks 0 pulse(0 {vdd} 0 50p 50p {0.5/(8*flo) - 50p} {1/(8*flo)})
rclk clks clk8 50

* RF, 100 ohm differential source
* The fundamental sits at fLO - fIF, where its third-order product with the H3
* tone falls on a 15 MHz IF. At fLO + fIF that product would land on fLO - fIF
* and convert to the 5 MHz IF with full gain.
vrfp1 rfsp 0 sin(0 {amp} {flo - fif})
vrfp3 rfsp2 rfsp sin(0 {hsign*amph} {3*flo + fif})
rrfp rfsp2 rfp 50
vrfn1 rfsn 0 sin(0 {-amp} {flo - fif})
vrfn3 rfsn2 rfsn sin(0 {-hsign*amph} {3*flo + fif})
rrfn rfsn2 rfn 50

xdut rfp rfn clk8 ibias c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c90_0 c90_1 c90_2 c90_3 c90_4 c90_5
+ ifp ifn vdd 0 druhm_i

* ADC input
cadp ifp 0 2p
radp ifp 0 20k
cadn ifn 0 2p
radn ifn 0 20k

* At 40 MHz the 0.1 ns print step, taken as the step limit, also sets the
* step between edges. A 0.3 ns limit halves the start-up run and saves 18%
* of a pair; the start-up figures move by 0.001 dB and 0.02%, and a
* calibrated seed's HR3 by 0.06 dB. At 120 MHz the edges set the step.
.param tmax = {flo < 60e6 ? 0.3e-9 : 0.1e-9}
.tran 0.1n {tstop} 0 {tmax}
.save v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
+ v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan)
+ v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn) v(flag) v(pairrel) v(pairtr)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let startup = flag
set startup = "$&startup"
let pairrel = pairrel
set pairrel = "$&pairrel"
let pairtr = pairtr
set pairtr = "$&pairtr"

if $startup
* A 10 mV band and the gain need no picosecond LO edges, so the start-up run
* keeps the default step control.
  run
  linearize v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
  wrdata startup.txt v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
else
* A reset restores the options of the netlist, so both runs set their own.
  option reltol=$pairrel trtol=$pairtr
  run
  linearize v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
  wrdata plus.txt v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)

  alterparam hsign = -1
  reset
  option reltol=$pairrel trtol=$pairtr
  run
  linearize v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
  wrdata minus.txt v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
end
.endc
.end
