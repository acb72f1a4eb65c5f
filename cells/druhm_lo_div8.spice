* DRUHM LO divider, eight phases at clk8 / 8
* Each Johnson stage is a pair of TSPC flip-flops, one for Q and one for !Q,
* so all eight lo lines leave identical flip-flops on the same clock edge.

* TSPC flip-flop: out is the inverse of d taken at the rising clock edge
.subckt druhm_lo_div8_tspc d clk out vdd vss
* input stage, transparent while clk is low
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-pfet stack, 0.5 V overdrive at ss cold
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xp1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ single nfet, light input load

* precharged stage
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a clock at ss
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ y falls before xn4 and xn5 can pull out down
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xn2

* output stage
* While y is still precharged, the rising clock opens xn4 and xn5 and a high
* out dips until y has fallen. The stack is kept narrow and stage 2 wide to
* hold that dip under 0.4 V at every corner.
xp4 out y vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives three inputs, 0.5 V overdrive at ss cold
xn4 out clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow against xn2 and xn3, see above
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn4
.ends druhm_lo_div8_tspc

* LO line driver, three inversions
.subckt druhm_lo_div8_drive in out vdd vss
xp1 m1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the flip-flop
xn1 m1 in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as xp1
xp2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out of three
xn2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out of three
xp3 out m2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ rising edge under 70 ps into the mixer line at ss
xn3 out m2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ falling edge near 60 ps into the mixer line at ss
.ends druhm_lo_div8_drive

.subckt druhm_lo_div8 clk8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* input clock buffer
xpc1 clkb clk8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ light load on the 50 ohm line
xnc1 clkb clk8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpc1
xpc2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp edges into 55 um of clocked gates
xnc2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xpc2

* Johnson counter, a and b rails
* Stage 1 of the b rail takes the inverse of the a rail input, so a start
* with b not the complement of a clears itself within four clocks.
xfa1 g1 clk a1 vdd vss druhm_lo_div8_tspc
xfb1 d1 clk b1 vdd vss druhm_lo_div8_tspc
xfa2 b1 clk a2 vdd vss druhm_lo_div8_tspc
xfb2 a1 clk b2 vdd vss druhm_lo_div8_tspc
xfa3 b2 clk a3 vdd vss druhm_lo_div8_tspc
xfb3 a2 clk b3 vdd vss druhm_lo_div8_tspc
xfa4 b3 clk a4 vdd vss druhm_lo_div8_tspc
xfb4 a3 clk b4 vdd vss druhm_lo_div8_tspc

* feedback, g1 = !(!Q4 & (Q1 | !Q3))
xpg1 g1 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input load as a dummy gate
xpg2 ng a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpg1
xpg3 g1 b3 ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpg1
xng1 g1 b4 mg vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same input load as a dummy gate
xng2 mg a1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xng1
xng3 mg b3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xng1
xpi d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flip-flop input
xni d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as xpi

* dummy gates, one logic input on every rail output
xpda2 za2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a feedback input
xnda2 za2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a feedback input
xpda3 za3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a feedback input
xnda3 za3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a feedback input
xpda4 za4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a feedback input
xnda4 za4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a feedback input
xpdb1 zb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a feedback input
xndb1 zb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a feedback input
xpdb2 zb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a feedback input
xndb2 zb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a feedback input

* dummy flip-flop inputs on the last stage
xpsa1 sa1 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a flip-flop input stage
xpsa2 sa2 clk sa1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a flip-flop input stage
xnsa1 sa2 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a flip-flop input stage
xpsb1 sb1 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a flip-flop input stage
xpsb2 sb2 clk sb1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of a flip-flop input stage
xnsb1 sb2 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of a flip-flop input stage

* LO drivers, lo k = !b and lo k+4 = !a of stage k+1
xdr0 b1 lo0 vdd vss druhm_lo_div8_drive
xdr1 b2 lo1 vdd vss druhm_lo_div8_drive
xdr2 b3 lo2 vdd vss druhm_lo_div8_drive
xdr3 b4 lo3 vdd vss druhm_lo_div8_drive
xdr4 a1 lo4 vdd vss druhm_lo_div8_drive
xdr5 a2 lo5 vdd vss druhm_lo_div8_drive
xdr6 a3 lo6 vdd vss druhm_lo_div8_drive
xdr7 a4 lo7 vdd vss druhm_lo_div8_drive
.ends druhm_lo_div8
