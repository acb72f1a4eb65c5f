DRUHM lo_div8 start from each of the 16 flip-flop states at 960 MHz

.param vdd=1.8 state=0
.param tclk={1/960e6}

* start state, state = Q1 + 2 Q2 + 4 Q3 + 8 Q4
.param q1={state-2*floor(state/2)}
.param q2={floor(state/2)-2*floor(state/4)}
.param q3={floor(state/4)-2*floor(state/8)}
.param q4={floor(state/8)}
.param d1={(1-q4)*(q1+1-q3-q1*(1-q3))}

* supplies and clock
vsup vdd 0 {vdd}
vcm vcm 0 0.3
vclk clkin 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clkin clk8 50

* copy of the state for the check below
vstate start 0 {state}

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

* flip-flop outputs
.ic v(xdiv.a1)={vdd*q1} v(xdiv.a2)={vdd*q2} v(xdiv.a3)={vdd*q3} v(xdiv.a4)={vdd*q4}
.ic v(xdiv.b1)={vdd*(1-q1)} v(xdiv.b2)={vdd*(1-q2)} v(xdiv.b3)={vdd*(1-q3)} v(xdiv.b4)={vdd*(1-q4)}

* input nodes, the inverse of each flip-flop input with the clock low
.ic v(xdiv.xfa1.x)={vdd*d1} v(xdiv.xfb1.x)={vdd*(1-d1)}
.ic v(xdiv.xfa2.x)={vdd*q1} v(xdiv.xfb2.x)={vdd*(1-q1)}
.ic v(xdiv.xfa3.x)={vdd*q2} v(xdiv.xfb3.x)={vdd*(1-q2)}
.ic v(xdiv.xfa4.x)={vdd*q3} v(xdiv.xfb4.x)={vdd*(1-q3)}

* precharged nodes
.ic v(xdiv.xfa1.y)={vdd} v(xdiv.xfb1.y)={vdd} v(xdiv.xfa2.y)={vdd} v(xdiv.xfb2.y)={vdd}
.ic v(xdiv.xfa3.y)={vdd} v(xdiv.xfb3.y)={vdd} v(xdiv.xfa4.y)={vdd} v(xdiv.xfb4.y)={vdd}

.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(vdd) v(start)
.tran {tclk/16} {25*tclk} 0 10p

* Each clock edge is sampled a sixteenth of a period before it rises, so
* sample n is the state after n edges. A sample is legal when lo0 to lo3
* hold a Johnson state, lo4 to lo7 their inverse, and the next sample is
* the Johnson successor.
.control
run
linearize v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(vdd) v(start)
let half = v(vdd)[0]/2
let q1 = v(lo0) gt half
let q2 = v(lo1) gt half
let q3 = v(lo2) gt half
let q4 = v(lo3) gt half
let paired = ((v(lo4) gt half) ne q1) * ((v(lo5) gt half) ne q2) * ((v(lo6) gt half) ne q3) * ((v(lo7) gt half) ne q4)
let code = q1 + 2*q2 + 4*q3 + 8*q4
let johnson = (code eq 0) + (code eq 1) + (code eq 3) + (code eq 7) + (code eq 15) + (code eq 14) + (code eq 12) + (code eq 8)
let successor = 1 - q4 + 2*q1 + 4*q2 + 8*q3

let samples = 24
let legal = vector(samples)
let stepped = vector(samples)
let n = 0
while n < samples
  let i = 15 + 16*n
  let legal[n] = johnson[i] * paired[i]
  let stepped[n] = 1
  if n > 0
    let k = i - 16
    if code[i] ne successor[k]
      let stepped[n] = 0
    end
  end
  let n = n + 1
end

* the earliest legal sample that eight legal steps follow
let cycles = 99
let n = samples - 9
while n >= 0
  let streak = legal[n]
  let j = n + 1
  while j <= n + 8
    let streak = streak * legal[j] * stepped[j]
    let j = j + 1
  end
  if streak > 0
    let cycles = n
  end
  let n = n - 1
end

* a start that missed the requested state counts as a failure
let first = code[15]
let asked = v(start)[15]
if abs(first - asked) > 0.5
  let cycles = 99
end
echo "cycles = $&cycles"
.endc

.end
