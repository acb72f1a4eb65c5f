* DRUHM transimpedance amplifier, RC feedback around a two-stage Miller op-amp

* Fully differential two-stage Miller op-amp.
* A rising inp lowers outp, so tia wires vxp to inp and ifp to outp.
* vcmfb sets the first-stage loads and through them the output common mode.
.subckt druhm_tia_amp inp inn outp outn vcmfb vbias vdd vss

* input pair and tail
xtail tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ 10x the 20/0.5 bias diode, 400 uA
xinp stn inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ L=0.2 for its low Vth, near weak inversion for tail headroom at ss
xinn stp inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* first-stage loads
xloadp stp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10x the 8/0.5 vcmfb diode, 200 uA
xloadn stn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* start-up steering
* With the virtual grounds high the pair is off and vcmfb falls to zero. The
* bleeders then take the tail current into stp and stn, and the pull-ups hold
* them up, so the drivers pull the outputs back down. In normal operation the
* bleeders' gates sit above the pair's and they carry well under 1 uA.
xbleedp stp vbias tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak, only has to beat the loads' residual current
xbleedn stn vbias tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpullp stp vbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/4 of the bias diode, 10 uA
xpulln stn vbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage
xsrcp outp vbias vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ 22.5x the bias diode, 0.9 mA for 0.2 mA peak into R_F
xsrcn outn vbias vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
xdrvp outp stp vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ low Vdsat at the 0.25 V output common mode of ss
xdrvn outn stn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* Miller compensation
xccp outp zp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
xccn outn zn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xrzp zp stp vss sky130_fd_pr__res_high_po w=1 l=0.5 $ nulling resistor, puts the zero in the left half plane
xrzn zn stn vss sky130_fd_pr__res_high_po w=1 l=0.5
.ends druhm_tia_amp

* Feedback network and virtual-ground capacitors
* The mixer's 2 fLO products must see a low impedance at vx, because they
* fold back to the IF through every unit's output admittance. C_x does that
* job, and mostly between vxp and vxn, where one pF counts twice against the
* differential products. R_s keeps C_x out of the op-amp's feedback factor,
* so the loop still crosses above the R_F C_F zero.
.subckt druhm_tia_network vxp vxn sump sumn ifp ifn vss

* R_F, 3 x 3 kohm
* The channel gain scales with R_F, so change the segment count to move it.
xrfp1 ifp sump vss sky130_fd_pr__res_high_po w=1 l=8.07 $ 3 kohm segment, 1 kohm a side
xrfp2 ifp sump vss sky130_fd_pr__res_high_po w=1 l=8.07
xrfp3 ifp sump vss sky130_fd_pr__res_high_po w=1 l=8.07
xrfn1 ifn sumn vss sky130_fd_pr__res_high_po w=1 l=8.07
xrfn2 ifn sumn vss sky130_fd_pr__res_high_po w=1 l=8.07
xrfn3 ifn sumn vss sky130_fd_pr__res_high_po w=1 l=8.07

* C_F
xcfp ifp sump sky130_fd_pr__cap_mim_m3_1 w=65.2 l=65.2 $ 8.55 pF, R_F C_F at 18.6 MHz
xcfn ifn sumn sky130_fd_pr__cap_mim_m3_1 w=65.2 l=65.2

* R_s
xrsp vxp sump vss sky130_fd_pr__res_high_po w=20 l=0.2 $ 24 ohm, R_s C_x pole near 72 MHz with the 90 pF of differential C_x a side
xrsn vxn sumn vss sky130_fd_pr__res_high_po w=20 l=0.2

* C_x
xcxd vxp vxn sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27 $ 40 pF across the pair, 80 pF a side for the differential products
xcxp vxp vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF, common-mode return
xcxn vxn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends druhm_tia_network

.subckt druhm_tia vxp vxn ifp ifn vcmfb vbias vdd vss
xamp sump sumn ifp ifn vcmfb vbias vdd vss druhm_tia_amp
xnet vxp vxn sump sumn ifp ifn vss druhm_tia_network
.ends druhm_tia
