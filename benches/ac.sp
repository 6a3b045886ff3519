* Ugaro ac testbench: gain, input match and isolation
* =============================================================================
* ac.sp    Gain, S11 and isolation over the band
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* supplies and controls, trim at code 8
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u
vdk    dk     0      0
rdk    dk     dicke  100
vhot   hk     0      0
rhot   hk     hot    100
ven    ek     0      {vdd}
ren    ek     en     100
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
vt3    tk3    0      {vdd}
rt3    tk3    trim3  100

* 50 ohm antenna, EMF of 1 V
vs     src    0      dc 0 ac 1
rsrc   src    pad    50

* second pad on a matched source, ext low
vxk    xk     0      0
rxk    xk     ext    100
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
save pad outp outn vs#branch

* antenna state
ac lin 21 1.3g 1.5g
let gain_ant = db(2*(v(outp)-v(outn)))
let zin = v(pad)/(-i(vs))
let s11 = db((zin-50)/(zin+50))
meas ac gain_db min gain_ant
meas ac s11_db max s11

* output polarity at 1.4 GHz
* By design the output leads the pad by 90 degrees at the band's centre: the
* series-tuned input puts the gates in quadrature behind the pad, and the
* common-source pair inverts. polarity is the cosine of the phase's distance
* from that, so it turns negative only when the output's sign flips.
let design_deg = 90
let h_pad = (v(outp)-v(outn))/v(pad)
let h_real = real(h_pad)
let h_imag = imag(h_pad)
let h_phase = 180/pi*ph(h_pad)
let h_re = 1e30
let h_im = 1e30
let phase_deg = 1e30
meas ac h_re find h_real at=1.4g
meas ac h_im find h_imag at=1.4g
meas ac phase_deg find h_phase at=1.4g
if h_re < 1e29 and h_im < 1e29 and phase_deg < 1e29
  let polarity = (h_re*cos(pi/180*design_deg) + h_im*sin(pi/180*design_deg)) / sqrt(h_re^2 + h_im^2)
  echo polarity = $&polarity
else
  echo ERROR the output polarity measure failed
end

* flatness over the band
* Each meas is preset to a value it cannot return, because a failed meas
* keeps the value it had.
let gain_low = 1000
let gain_high = -1000
meas ac gain_low min gain_ant
meas ac gain_high max gain_ant
let power_gain = mag(2*(v(outp)-v(outn)))^2
let points = length(power_gain)
let area = integ(power_gain)
let area_square = integ(power_gain^2)
let band = real(frequency[points-1] - frequency[0])
if gain_low < 999 and gain_high > -999 and area_square[points-1] > 0
  let gain_tilt_db = gain_high - gain_low
  let enbw_ratio = area[points-1]^2 / (band * area_square[points-1])
  echo gain_tilt_db = $&gain_tilt_db
  echo enbw_ratio = $&enbw_ratio
else
  echo ERROR the gain flatness measure failed
end

* reference state, antenna still driven
let vhigh = @vdd[dc]
alter vdk dc = $&vhigh
ac lin 21 1.3g 1.5g
let gain_ref = db(2*(v(outp)-v(outn)))
let isolation = ac1.gain_ant - gain_ref
meas ac isolation_db min isolation
set wr_vecnames
set wr_singlescale
wrdata ac.txt ac1.gain_ant ac1.s11 gain_ref
.endc
.end
