* DRUHM IF noise at the ADC input, whole channel, LO held
.include cells/druhm_gm_array.spice
.include cells/druhm_i.spice

* ngspice has no periodic noise analysis, so this is an estimate: the
* channel at its operating point with the divider in one state, each path
* through one pair of switches, integrated over the ADC's band. Folded
* noise from the LO harmonics is left out.

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vcode vcode 0 {vdd}
vclk clk8 0 0

vrfp rfep 0 dc 0 ac 0.5
vrfn rfen 0 dc 0 ac 0.5 180
rrfp rfep rfp 50
rrfn rfen rfn 50

xdut rfp rfn clk8 ibias 0 0 0 0 0 vcode 0 0 0 0 0 vcode ifp ifn vdd 0 druhm_i

cadp ifp 0 2p
radp ifp 0 20k
cadn ifn 0 2p
radn ifn 0 20k

.control
option numdgt=9
noise v(ifp,ifn) vrfp dec 20 20k 10meg 1
setplot noise2
let noise_v = onoise_total
echo "noise_v = $&noise_v"
.endc
.end
