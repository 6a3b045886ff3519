* Ugaro reference load bench: noise at p2 against 4kT Re Z, trim units
* =============================================================================
* refload.sp    Reference end as a matched load at the die temperature
* =============================================================================
* All codes run in one deck, so they share one mismatch sample.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/wiring.spice
.param vdd=1.8

* supply
vdd    vdd    0      {vdd}

* trim pins, each from its own source through 1 kohm; code 0 to start
vt0    tk0    0      0
rt0    tk0    trim0  1k
vt1    tk1    0      0
rt1    tk1    trim1  1k
vt2    tk2    0      0
rt2    tk2    trim2  1k
vt3    tk3    0      0
rt3    tk3    trim3  1k

* p2 fed from a current source, which makes no noise, through the cell's
* wiring as the macro has it; v(p2) is then Z and its noise 4kT Re Z
iin    0      p2     dc 0 ac 1
rw     p2     p2t    {rref_wire}
xdut   p2t trim0 trim1 trim2 trim3 vdd 0 ref_trim

* one unit's switch alone, on, for its resistance at Vds = 0
vsw    gsw    0      {vdd}
isw    0      dsw    dc 0 ac 1
xsw    dsw gsw 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set sqrnoise

let kelvin = 300.15
if $?temp
  let kelvin = $temp + 273.15
end
let vhigh = @vdd[dc]
let omega = 2*pi*1.4e9
let bad = 0

* Admittance at p2 at 1.35, 1.4 and 1.45 GHz for codes 0, 1, 2, 4 and 8
let codes = vector(5)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let yre = vector(15)*0
let yim = vector(15)*0
let n = 0
while n < 5
  let code = codes[n]
  let v0 = (code % 2)*vhigh
  let v1 = (floor(code/2) % 2)*vhigh
  let v2 = (floor(code/4) % 2)*vhigh
  let v3 = (floor(code/8) % 2)*vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  ac lin 3 1.35g 1.45g
  let y = 1/v(p2)
  set acplot = $curplot
  setplot const
  let k = 0
  while k < 3
    let index = 3*n + k
    let yre[index] = real({$acplot}.y[k])
    let yim[index] = imag({$acplot}.y[k])
    let k = k + 1
  end
  let n = n + 1
end

* Noise at p2 over the band for codes 0, 8 and 15, against 4kT Re Z
let noise_codes = vector(3)
let noise_codes[1] = 8
let noise_codes[2] = 15
let noise_err = vector(3)*0
let n = 0
while n < 3
  let code = noise_codes[n]
  let v0 = (code % 2)*vhigh
  let v1 = (floor(code/2) % 2)*vhigh
  let v2 = (floor(code/4) % 2)*vhigh
  let v3 = (floor(code/8) % 2)*vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  ac lin 21 1.3g 1.5g
  let zre = real(v(p2))
  set acplot = $curplot
  noise v(p2) iin lin 21 1.3g 1.5g
  setplot previous
  let thermal = 4*boltz*const.kelvin*{$acplot}.zre
  let worst = -1
  if vecmin(thermal) > 0
    let worst = vecmax(abs(onoise_spectrum/thermal - 1))
  end
  set noiseplot = $curplot
  setplot const
  let noise_err[n] = {$noiseplot}.worst
  if noise_err[n] < 0
    let bad = bad + 1
  end
  let n = n + 1
end

* One unit's switch at Vds = 0
ac lin 1 1.4g 1.4g
set acplot = $curplot
setplot const
let ron = real({$acplot}.v(dsw))

* Each bit's step against code 0. Near theta = 1 a series R-C's conductance
* G = w^2 C^2 R / (1 + (w C R)^2) is linear in x = C^2 R and y = (C R)^2,
* so G at 1.35 and 1.45 GHz gives R and C; the off units' residue is almost
* a pure capacitance and stays out of G.
let w1 = 2*pi*1.35e9
let w2 = 2*pi*1.45e9
let g_ms = vector(4)*0
let b_ms = vector(4)*0
let theta = vector(4)*0
let rbit = vector(4)*0
let cunit_ff = vector(4)*0
let ron_ratio = vector(4)*0
let k = 0
while k < 4
  let index = 3*(k + 1)
  let g1 = yre[index] - yre[0]
  let g0 = yre[index + 1] - yre[1]
  let g2 = yre[index + 2] - yre[2]
  let g_ms[k] = 1e3*g0
  let b_ms[k] = 1e3*(yim[index + 1] - yim[1])
  let det = w1^2*w2^2*(g1 - g2)
  let units = 2^k
  if g1 > 0 and g2 > g1 and abs(det) > 0
    let xfit = g1*g2*(w1^2 - w2^2)/det
    let yfit = (w1^2*g2 - w2^2*g1)/det
    if xfit > 0 and yfit > 0
      let rbit[k] = yfit/xfit
      let cunit_ff[k] = 1e15*xfit/sqrt(yfit)/units
      let theta[k] = omega*sqrt(yfit)
      let ron_ratio[k] = (ron/units)/(rbit[k] - ron/units)
    else
      let bad = bad + 1
    end
  else
    let bad = bad + 1
  end
  let k = k + 1
end

* A figure is printed only if every step, fit and noise ratio was found and
* the switch resistance is finite and positive.
if ron > 1 and ron < 1e4
else
  let bad = bad + 1
end
if bad = 0
  let noise_err_pct = 100*vecmax(noise_err)
  let noise_code0_pct = 100*noise_err[0]
  let noise_code8_pct = 100*noise_err[1]
  let noise_code15_pct = 100*noise_err[2]
  let theta_min = vecmin(theta)
  let theta_max = vecmax(theta)
  let ron_ratio_max = vecmax(ron_ratio)
  let lsb_ms = g_ms[0]
  let lsb_b_ms = b_ms[0]
  let c_lsb_ff = cunit_ff[0]
  let r_lsb_ohm = rbit[0]
  print g_ms b_ms theta cunit_ff rbit ron_ratio
  echo noise_err_pct = $&noise_err_pct
  echo noise_code0_pct = $&noise_code0_pct
  echo noise_code8_pct = $&noise_code8_pct
  echo noise_code15_pct = $&noise_code15_pct
  echo theta_min = $&theta_min
  echo theta_max = $&theta_max
  echo ron_ohm = $&ron
  echo ron_ratio = $&ron_ratio_max
  echo lsb_ms = $&lsb_ms
  echo lsb_b_ms = $&lsb_b_ms
  echo c_lsb_ff = $&c_lsb_ff
  echo r_lsb_ohm = $&r_lsb_ohm
else
  echo refload: $&bad checks failed, so no figure is printed
  print noise_err g_ms theta rbit ron
end
.endc
.end
