DRUHM lo_div8 phase skew, duty, edges and supply current with the mixer load

.param vdd=1.8 flo=120e6
.param tclk={1/(8*flo)}
.param settle={16.5*tclk}

* supplies and clock
vsup vdd 0 {vdd}
vcm vcm 0 0.3
vclk clkin 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clkin clk8 50

xdiv clk8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 druhm_lo_div8

* mixer load with its signal nodes held at 0.3 V
xmix ia ia ia ia ia ia lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ia ia 0 druhm_mixer
rcm ia vcm 1
c0 lo0 0 20f
c1 lo1 0 20f
c2 lo2 0 20f
c3 lo3 0 20f
c4 lo4 0 20f
c5 lo5 0 20f
c6 lo6 0 20f
c7 lo7 0 20f

* start in Johnson state 0000 with the clock low
.ic v(xdiv.a1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0
.ic v(xdiv.b1)={vdd} v(xdiv.b2)={vdd} v(xdiv.b3)={vdd} v(xdiv.b4)={vdd}
.ic v(xdiv.xfa1.x)={vdd} v(xdiv.xfa2.x)=0 v(xdiv.xfa3.x)=0 v(xdiv.xfa4.x)=0
.ic v(xdiv.xfb1.x)=0 v(xdiv.xfb2.x)={vdd} v(xdiv.xfb3.x)={vdd} v(xdiv.xfb4.x)={vdd}
.ic v(xdiv.xfa1.y)={vdd} v(xdiv.xfa2.y)={vdd} v(xdiv.xfa3.y)={vdd} v(xdiv.xfa4.y)={vdd}
.ic v(xdiv.xfb1.y)={vdd} v(xdiv.xfb2.y)={vdd} v(xdiv.xfb3.y)={vdd} v(xdiv.xfb4.y)={vdd}

.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vsup)

* A 5 ps step limit moves every edge by under 0.4 ps against a 2 ps one
* and halves the run, which matters for the 30 mismatch samples.
.tran 1p {34*tclk} 0 5p

* Two LO periods settle the start. Then lo k rises on clock edge 17 + k
* and falls on edge 21 + k, and each crossing is looked for from half a
* clock before that edge.
.meas tran rise0 when v(lo0)={vdd/2} rise=1 td={settle+0*tclk}
.meas tran rise1 when v(lo1)={vdd/2} rise=1 td={settle+1*tclk}
.meas tran rise2 when v(lo2)={vdd/2} rise=1 td={settle+2*tclk}
.meas tran rise3 when v(lo3)={vdd/2} rise=1 td={settle+3*tclk}
.meas tran rise4 when v(lo4)={vdd/2} rise=1 td={settle+4*tclk}
.meas tran rise5 when v(lo5)={vdd/2} rise=1 td={settle+5*tclk}
.meas tran rise6 when v(lo6)={vdd/2} rise=1 td={settle+6*tclk}
.meas tran rise7 when v(lo7)={vdd/2} rise=1 td={settle+7*tclk}
.meas tran fall0 when v(lo0)={vdd/2} fall=1 td={settle+4*tclk}
.meas tran fall1 when v(lo1)={vdd/2} fall=1 td={settle+5*tclk}
.meas tran fall2 when v(lo2)={vdd/2} fall=1 td={settle+6*tclk}
.meas tran fall3 when v(lo3)={vdd/2} fall=1 td={settle+7*tclk}
.meas tran fall4 when v(lo4)={vdd/2} fall=1 td={settle+8*tclk}
.meas tran fall5 when v(lo5)={vdd/2} fall=1 td={settle+9*tclk}
.meas tran fall6 when v(lo6)={vdd/2} fall=1 td={settle+10*tclk}
.meas tran fall7 when v(lo7)={vdd/2} fall=1 td={settle+11*tclk}

* each edge against the clock edge that launches it, for the model
* The clock crosses mid-rail 25 ps after each period starts.
.meas tran lo0_rise_ps param='1e12*(rise0-17*tclk-25p)'
.meas tran lo1_rise_ps param='1e12*(rise1-18*tclk-25p)'
.meas tran lo2_rise_ps param='1e12*(rise2-19*tclk-25p)'
.meas tran lo3_rise_ps param='1e12*(rise3-20*tclk-25p)'
.meas tran lo4_rise_ps param='1e12*(rise4-21*tclk-25p)'
.meas tran lo5_rise_ps param='1e12*(rise5-22*tclk-25p)'
.meas tran lo6_rise_ps param='1e12*(rise6-23*tclk-25p)'
.meas tran lo7_rise_ps param='1e12*(rise7-24*tclk-25p)'
.meas tran lo0_fall_ps param='1e12*(fall0-21*tclk-25p)'
.meas tran lo1_fall_ps param='1e12*(fall1-22*tclk-25p)'
.meas tran lo2_fall_ps param='1e12*(fall2-23*tclk-25p)'
.meas tran lo3_fall_ps param='1e12*(fall3-24*tclk-25p)'
.meas tran lo4_fall_ps param='1e12*(fall4-25*tclk-25p)'
.meas tran lo5_fall_ps param='1e12*(fall5-26*tclk-25p)'
.meas tran lo6_fall_ps param='1e12*(fall6-27*tclk-25p)'
.meas tran lo7_fall_ps param='1e12*(fall7-28*tclk-25p)'

* skew against lo0 plus k clock periods
.meas tran skew_rise1 param='abs(rise1-rise0-1*tclk)'
.meas tran skew_fall1 param='abs(fall1-fall0-1*tclk)'
.meas tran skew_rise2 param='abs(rise2-rise0-2*tclk)'
.meas tran skew_fall2 param='abs(fall2-fall0-2*tclk)'
.meas tran skew_rise3 param='abs(rise3-rise0-3*tclk)'
.meas tran skew_fall3 param='abs(fall3-fall0-3*tclk)'
.meas tran skew_rise4 param='abs(rise4-rise0-4*tclk)'
.meas tran skew_fall4 param='abs(fall4-fall0-4*tclk)'
.meas tran skew_rise5 param='abs(rise5-rise0-5*tclk)'
.meas tran skew_fall5 param='abs(fall5-fall0-5*tclk)'
.meas tran skew_rise6 param='abs(rise6-rise0-6*tclk)'
.meas tran skew_fall6 param='abs(fall6-fall0-6*tclk)'
.meas tran skew_rise7 param='abs(rise7-rise0-7*tclk)'
.meas tran skew_fall7 param='abs(fall7-fall0-7*tclk)'
.meas tran skew_rise param='max(max(max(max(max(max(skew_rise1,skew_rise2),skew_rise3),skew_rise4),skew_rise5),skew_rise6),skew_rise7)'
.meas tran skew_fall param='max(max(max(max(max(max(skew_fall1,skew_fall2),skew_fall3),skew_fall4),skew_fall5),skew_fall6),skew_fall7)'
.meas tran skew_ps param='1e12*max(skew_rise,skew_fall)'

* duty
.meas tran duty0 param='abs((fall0-rise0)/(8*tclk)-0.5)'
.meas tran duty1 param='abs((fall1-rise1)/(8*tclk)-0.5)'
.meas tran duty2 param='abs((fall2-rise2)/(8*tclk)-0.5)'
.meas tran duty3 param='abs((fall3-rise3)/(8*tclk)-0.5)'
.meas tran duty4 param='abs((fall4-rise4)/(8*tclk)-0.5)'
.meas tran duty5 param='abs((fall5-rise5)/(8*tclk)-0.5)'
.meas tran duty6 param='abs((fall6-rise6)/(8*tclk)-0.5)'
.meas tran duty7 param='abs((fall7-rise7)/(8*tclk)-0.5)'
.meas tran duty_err_pct param='100*max(max(max(max(max(max(max(duty0,duty1),duty2),duty3),duty4),duty5),duty6),duty7)'

* 10-90% edges
.meas tran edge_rise0 trig v(lo0) val={0.1*vdd} rise=1 td={settle+0*tclk} targ v(lo0) val={0.9*vdd} rise=1 td={settle+0*tclk}
.meas tran edge_rise1 trig v(lo1) val={0.1*vdd} rise=1 td={settle+1*tclk} targ v(lo1) val={0.9*vdd} rise=1 td={settle+1*tclk}
.meas tran edge_rise2 trig v(lo2) val={0.1*vdd} rise=1 td={settle+2*tclk} targ v(lo2) val={0.9*vdd} rise=1 td={settle+2*tclk}
.meas tran edge_rise3 trig v(lo3) val={0.1*vdd} rise=1 td={settle+3*tclk} targ v(lo3) val={0.9*vdd} rise=1 td={settle+3*tclk}
.meas tran edge_rise4 trig v(lo4) val={0.1*vdd} rise=1 td={settle+4*tclk} targ v(lo4) val={0.9*vdd} rise=1 td={settle+4*tclk}
.meas tran edge_rise5 trig v(lo5) val={0.1*vdd} rise=1 td={settle+5*tclk} targ v(lo5) val={0.9*vdd} rise=1 td={settle+5*tclk}
.meas tran edge_rise6 trig v(lo6) val={0.1*vdd} rise=1 td={settle+6*tclk} targ v(lo6) val={0.9*vdd} rise=1 td={settle+6*tclk}
.meas tran edge_rise7 trig v(lo7) val={0.1*vdd} rise=1 td={settle+7*tclk} targ v(lo7) val={0.9*vdd} rise=1 td={settle+7*tclk}
.meas tran edge_fall0 trig v(lo0) val={0.9*vdd} fall=1 td={settle+4*tclk} targ v(lo0) val={0.1*vdd} fall=1 td={settle+4*tclk}
.meas tran edge_fall1 trig v(lo1) val={0.9*vdd} fall=1 td={settle+5*tclk} targ v(lo1) val={0.1*vdd} fall=1 td={settle+5*tclk}
.meas tran edge_fall2 trig v(lo2) val={0.9*vdd} fall=1 td={settle+6*tclk} targ v(lo2) val={0.1*vdd} fall=1 td={settle+6*tclk}
.meas tran edge_fall3 trig v(lo3) val={0.9*vdd} fall=1 td={settle+7*tclk} targ v(lo3) val={0.1*vdd} fall=1 td={settle+7*tclk}
.meas tran edge_fall4 trig v(lo4) val={0.9*vdd} fall=1 td={settle+8*tclk} targ v(lo4) val={0.1*vdd} fall=1 td={settle+8*tclk}
.meas tran edge_fall5 trig v(lo5) val={0.9*vdd} fall=1 td={settle+9*tclk} targ v(lo5) val={0.1*vdd} fall=1 td={settle+9*tclk}
.meas tran edge_fall6 trig v(lo6) val={0.9*vdd} fall=1 td={settle+10*tclk} targ v(lo6) val={0.1*vdd} fall=1 td={settle+10*tclk}
.meas tran edge_fall7 trig v(lo7) val={0.9*vdd} fall=1 td={settle+11*tclk} targ v(lo7) val={0.1*vdd} fall=1 td={settle+11*tclk}
.meas tran edge_rise param='max(max(max(max(max(max(max(edge_rise0,edge_rise1),edge_rise2),edge_rise3),edge_rise4),edge_rise5),edge_rise6),edge_rise7)'
.meas tran edge_fall param='max(max(max(max(max(max(max(edge_fall0,edge_fall1),edge_fall2),edge_fall3),edge_fall4),edge_fall5),edge_fall6),edge_fall7)'
.meas tran edge_ps param='1e12*max(edge_rise,edge_fall)'

* supply current over two LO periods
.meas tran isup avg i(vsup) from={settle} to={settle+16*tclk}
.meas tran idd_ma param='-1e3*isup'

.end
