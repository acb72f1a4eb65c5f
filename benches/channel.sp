* DRUHM whole I channel at {flo}: conversion gain, HR3, supply current, start-up
.include cells/druhm_gm_array.spice
.include cells/druhm_i.spice

.param fif = 5e6
.param ampf = 0.01
.param amph = 0
* 120 MHz: 0.4 us to settle and one IF period. 40 MHz: the start-up run.
.param tstop = {flo < 60e6 ? 2.5e-6 : 0.6e-6}

* supply, 20 ns ramp
vdd vdd 0 pwl(0 0 20n {vdd})

* bench bias current and trim code 32
vbench vbench 0 pwl(0 0 20n {vdd})
ibias vbench ibias 20u
vcode vcode 0 pwl(0 0 20n {vdd})

* clock at 8 fLO through 50 ohm, 50 ps edges
vclk clks 0 pulse(0 {vdd} 0 50p 50p {0.5/(8*flo) - 50p} {1/(8*flo)})
rclk clks clk8 50

* RF, 100 ohm differential source, fLO + IF and 3 fLO + IF tones
vrfp1 rfsp 0 sin(0 {ampf} {flo + fif})
vrfp3 rfsp2 rfsp sin(0 {amph} {3*flo + fif})
rrfp rfsp2 rfp 50
vrfn1 rfsn 0 sin(0 {-ampf} {flo + fif})
vrfn3 rfsn2 rfsn sin(0 {-amph} {3*flo + fif})
rrfn rfsn2 rfn 50

xdut rfp rfn clk8 ibias 0 0 0 0 0 vcode 0 0 0 0 0 vcode ifp ifn vdd 0 druhm_i

* ADC input
cadp ifp 0 2p
radp ifp 0 20k
cadn ifn 0 2p
radn ifn 0 20k

.tran 0.1n {tstop}
.save v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
+ v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan)
+ v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* fundamental tone, with the start-up and bias records
run
linearize v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)
wrdata fund.txt v(ifp) v(ifn) i(vdd) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.xgm.gnp) v(xdut.xgm.gnn) v(xdut.xgm.gpap) v(xdut.xgm.gpan) v(xdut.xgm.gpbp) v(xdut.xgm.gpbn) v(xdut.xgm.gpcp) v(xdut.xgm.gpcn)

* third-harmonic tone, same EMF
* 0.6 us at either fLO, because start-up is taken from the first run.
alterparam ampf = 0
alterparam amph = 0.01
reset
tran 0.1n 0.6u
linearize v(ifp) v(ifn)
wrdata h3.txt v(ifp) v(ifn)
.endc
.end
