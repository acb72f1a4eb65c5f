DRUHM trim bank steps of the transconductor array
.param flo=120e6
.include cells/druhm_gm_array.spice

vsup vdd 0 {vdd}

* bias block, its CM sense held at the IF common mode
ibias vdd ibias 20u
vifcm ifcm 0 {vdd/7}
xbias ifcm ifcm vcmfb ibias vbn vbias vdd 0 druhm_cmfb_bias

* RF through the 100 ohm source
vrfp rfe_p 0 dc 0 ac 0.5
vrfn rfe_n 0 dc 0 ac 0.5 180
rsp rfe_p rfp 50
rsn rfe_n rfn 50

* trim codes, both trimmed paths at the same code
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

xgm rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n c0_0 c0_1 c0_2 c0_3 c0_4 c0_5
+ c90_0 c90_1 c90_2 c90_3 c90_4 c90_5 vbn vdd 0 druhm_gm_array

* mixer load with the LO held
* Each path drives a quad of its own with its straight pair on and its
* crossed pair off, so it sees the channel's switch resistance and
* junctions, and its current is read apart from the other paths.
xma ia_p ia_n xap xan xap xan vdd 0 0 0 0 0 0 0 xap xan 0 druhm_mixer
xmb xbp xbn ib_p ib_n xbp xbn 0 vdd 0 0 0 0 0 0 xbp xbn 0 druhm_mixer
xmc xcp xcn xcp xcn ic_p ic_n 0 0 vdd 0 0 0 0 0 xcp xcn 0 druhm_mixer

* virtual ground at the IF common mode
vmap xap vx 0
vman xan vx 0
vmbp xbp vx 0
vmbn xbn vx 0
vmcp xcp vx 0
vmcn xcn vx 0
vvx vx 0 {vdd/7}

.ac lin 5 {flo} {5*flo}
.save i(vmap) i(vman) i(vmcp) i(vmcn)

* Every one of the 64 codes is simulated, with c0 = c90, and each carry is
* the difference of two neighbouring codes, so no step relies on
* superposition. The paths share only the gate bias and the RF source, so
* moving both codes together leaves each path's own step as it is.

.control
set num_threads=1
setplot new
set store = $curplot
let vhigh = @vsup[dc]
let ar = vector(192) * 0
let ai = vector(192) * 0
let cr = vector(192) * 0
let ci = vector(192) * 0

* one AC run a code, fLO to 5 fLO
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = vhigh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter @vc0{$bit}[dc] = $&level
    alter @vc9{$bit}[dc] = $&level
  end
  run
  let ga = i(vmap) - i(vman)
  let gc = i(vmcp) - i(vmcn)
  set result = $curplot
  setplot $store
  let ar[3*code] = real({$result}.ga[0])
  let ai[3*code] = imag({$result}.ga[0])
  let ar[3*code+1] = real({$result}.ga[2])
  let ai[3*code+1] = imag({$result}.ga[2])
  let ar[3*code+2] = real({$result}.ga[4])
  let ai[3*code+2] = imag({$result}.ga[4])
  let cr[3*code] = real({$result}.gc[0])
  let ci[3*code] = imag({$result}.gc[0])
  let cr[3*code+1] = real({$result}.gc[2])
  let ci[3*code+1] = imag({$result}.gc[2])
  let cr[3*code+2] = real({$result}.gc[4])
  let ci[3*code+2] = imag({$result}.gc[4])
  destroy $result
  let code = code + 1
end

* steps in % of the path's own gain at code 32, in phase and in quadrature
let carry_min = vector(3) * 0 + 1e3
let carry_max = vector(3) * 0 - 1e3
let carry_quad = vector(3) * 0
foreach path a c
  foreach harmonic 1 3 5
    let index = ($harmonic - 1) / 2
    let gr = vector(64)
    let gi = vector(64)
    let code = 0
    while code < 64
      let gr[code] = {$path}r[3*code+index]
      let gi[code] = {$path}i[3*code+index]
      let code = code + 1
    end
    let gain = gr + j(gi)
    let rel = (gain - gain[32]) / gain[32] * 100

    * each bit from 0 to 1, the others as at code 32
    foreach bit 0 1 2 3 4 5
      if $bit < 5
        let step = rel[32 + 2^$bit]
      else
        let step = -rel[0]
      end
      let step_ip = real(step)
      let step_quad = imag(step)
      echo "{$path}_bit{$bit}_h{$harmonic}_ip = $&step_ip"
      echo "{$path}_bit{$bit}_h{$harmonic}_quad = $&step_quad"
    end

    * carries from every odd code to the next
    let code = 1
    while code < 62
      let step = rel[code + 1] - rel[code]
      let step_ip = real(step)
      let step_quad = abs(imag(step))
      if step_ip < carry_min[index]
        let carry_min[index] = step_ip
      end
      if step_ip > carry_max[index]
        let carry_max[index] = step_ip
      end
      if step_quad > carry_quad[index]
        let carry_quad[index] = step_quad
      end
      let code = code + 2
    end
    foreach code 15 31 47
      let step = rel[$code + 1] - rel[$code]
      let step_ip = real(step)
      let step_quad = imag(step)
      echo "{$path}_carry{$code}_h{$harmonic}_ip = $&step_ip"
      echo "{$path}_carry{$code}_h{$harmonic}_quad = $&step_quad"
    end
  end
end

* worst carries over both paths, 3 fLO first
let carry_min_pct = carry_min[1]
let carry_max_pct = carry_max[1]
let carry_quad_pct = carry_quad[1]
let carry_min_h1_pct = carry_min[0]
let carry_max_h1_pct = carry_max[0]
let carry_quad_h1_pct = carry_quad[0]
let carry_min_h5_pct = carry_min[2]
let carry_max_h5_pct = carry_max[2]
let carry_quad_h5_pct = carry_quad[2]
echo "carry_min_pct = $&carry_min_pct"
echo "carry_max_pct = $&carry_max_pct"
echo "carry_quad_pct = $&carry_quad_pct"
echo "carry_min_h1_pct = $&carry_min_h1_pct"
echo "carry_max_h1_pct = $&carry_max_h1_pct"
echo "carry_quad_h1_pct = $&carry_quad_h1_pct"
echo "carry_min_h5_pct = $&carry_min_h5_pct"
echo "carry_max_h5_pct = $&carry_max_h5_pct"
echo "carry_quad_h5_pct = $&carry_quad_h5_pct"
.endc
.end
