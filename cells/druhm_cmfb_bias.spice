* DRUHM bias and common-mode feedback for the transimpedance amplifier
.subckt druhm_cmfb_bias ifp ifn vcmfb ibias vbn vbias vdd vss

* bias reference
* ibias and vbn are separate ports, so a short poly link joins them. Its
* 20 mV drop is outside the diode and moves no mirrored current.
xlink ibias vbn vss sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kohm
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fixed by the transconductor units, 20 uA
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF against RF on vbn

* pfet bias line
xmirp vbias vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the diode, 40 uA
xpdiode vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/sq, low overdrive for the tails' headroom at ss

* reference divider, 1 of 21 equal segments
* The sense takes a third of the common mode, so the outputs settle at 1/7 of vdd.
xref1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm unit for every divider resistor
xref2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref13 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref14 r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref15 r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref16 r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref17 r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref18 r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref19 r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=19
xref20 r19 ref vss sky130_fd_pr__res_high_po w=0.35 l=19
xref21 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xcfilt ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, filters supply noise off the reference

* output common-mode sense
* Two units from each output and two in parallel to vss take a third of the
* common mode. That keeps the CMFB pair's sources low and its loop gain
* below the op-amp's own.
xsensep1 ifp sp vss sky130_fd_pr__res_high_po w=0.35 l=19
xsensep2 sp cms vss sky130_fd_pr__res_high_po w=0.35 l=19
xsensen1 ifn sn vss sky130_fd_pr__res_high_po w=0.35 l=19
xsensen2 sn cms vss sky130_fd_pr__res_high_po w=0.35 l=19
xsensed1 cms vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xsensed2 cms vss vss sky130_fd_pr__res_high_po w=0.35 l=19

* CMFB amplifier
xctail ctail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1x the bias diode, 40 uA
xcsense vcmfb cms ctail ctail sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L=0.2 for low Vth, as the op-amp's pair
xcref dref ref ctail ctail sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcmfb vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, 1/10 of each first-stage load
xdref dref dref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the vcmfb diode
.ends druhm_cmfb_bias
