* DRUHM current-mode passive mixer, four NMOS quads
.subckt druhm_mixer ia_p ia_n ib_p ib_n ic_p ic_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vxp vxn vss

* Switch width is 2 um a transconductor unit, so every path sees the same
* switch resistance against its own current. L is minimum for the lowest
* on-resistance, because the virtual ground sits at about 0.3 V and the
* switches have more than 0.5 V of overdrive even at ss, 1.62 V, -40 C.
* Junction areas: single finger, 0.29 um source and drain extension.

* quad A, 0 deg, 5 units
xa1 ia_p lo0 vxp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa2 ia_n lo0 vxn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa3 ia_p lo4 vxn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa4 ia_n lo4 vxp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* quad B, 45 deg, 7 units
xb1 ib_p lo1 vxp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xb2 ib_n lo1 vxn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xb3 ib_p lo5 vxn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xb4 ib_n lo5 vxp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* quad C, 90 deg, 5 units
xc1 ic_p lo2 vxp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 ic_n lo2 vxn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 ic_p lo6 vxn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4 ic_n lo6 vxp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* padding on lo0 lo4 lo2 lo6, 2 units each
* Source and drain sit on the virtual ground that the real switch drives, so
* the padding sees the same channel bias and charge as a 7-unit switch.
xpa1 vxp lo0 vxp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 vxn lo0 vxn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa3 vxn lo4 vxn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa4 vxp lo4 vxp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1 vxp lo2 vxp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2 vxn lo2 vxn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3 vxn lo6 vxn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc4 vxp lo6 vxp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy quad D, 7 units on lo3 lo7
* It carries no current, so lo3 and lo7 load the divider exactly as lo1 and lo5.
xd1 vxp lo3 vxp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd2 vxn lo3 vxn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd3 vxn lo7 vxn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xd4 vxp lo7 vxp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends druhm_mixer
