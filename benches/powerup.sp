* Ugaro power-up testbench: supply ramps and bias settling
* =============================================================================
* powerup.sp    Peak supply current and bias settling after a ramp
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8
.param ramp=10u

* The reference current comes up with the supply, as from a mirror on it.
vdd    vdd    0      dc {vdd} pwl(0 0 {ramp} {vdd})
ibias  vdd    ibias  dc 100u pwl(0 0 {ramp} 100u)

* controls, antenna state, trim at code 8
vdk    dk     0      0
rdk    dk     dicke  100
vhot   hk     0      0
rhot   hk     hot    100
ren    vdd    en     100
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
rt3    vdd    trim3  100

* matched antenna
rsrc   pad    0      50

* second pad on a matched source, ext low
vxk    xk     0      0
rxk    xk     ext    100
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
save vdd#branch l.xdut.xamp.xlna.xls1.lcoil#branch xdut.xamp.irep

* DC solution at the full supply
op
let pair_dc_ma = l.xdut.xamp.xlna.xls1.lcoil#branch * 1000
let irep_dc_v = v(xdut.xamp.irep)
echo pair_dc_ma = $&pair_dc_ma
set pair_dc = $&pair_dc_ma
set irep_dc = $&irep_dc_v

* The clamp of the ESD cell sees fast ramps as a zap
alterparam ramp=1u
reset
tran 2n 25u 0 20n
let supply_ma = -i(vdd) * 1000
let ipeak_1us_ma = -1
meas tran ipeak_1us_ma max supply_ma
if ipeak_1us_ma < 0
  echo ERROR peak supply current measure failed
end

alterparam ramp=2u
reset
tran 2n 25u 0 20n
let supply_ma = -i(vdd) * 1000
let ipeak_2us_ma = -1
meas tran ipeak_2us_ma max supply_ma
if ipeak_2us_ma < 0
  echo ERROR peak supply current measure failed
end

alterparam ramp=4u
reset
tran 2n 25u 0 20n
let supply_ma = -i(vdd) * 1000
let ipeak_4us_ma = -1
meas tran ipeak_4us_ma max supply_ma
if ipeak_4us_ma < 0
  echo ERROR peak supply current measure failed
end

alterparam ramp=10u
reset
tran 2n 25u 0 20n
let supply_ma = -i(vdd) * 1000
let ipeak_10us_ma = -1
meas tran ipeak_10us_ma max supply_ma
if ipeak_10us_ma < 0
  echo ERROR peak supply current measure failed
end

* bias settling in the 10 us ramp, time from its start to 1 percent of the
* DC solution
let pair_error = abs(l.xdut.xamp.xlna.xls1.lcoil#branch * 1000 / $pair_dc - 1)
let settle = -1
meas tran settle when pair_error=0.01 cross=LAST
let last = length(pair_error) - 1
let pair_end_ma = l.xdut.xamp.xlna.xls1.lcoil#branch[last] * 1000
let irep_end_error_mv = (v(xdut.xamp.irep)[last] - $irep_dc) * 1000
let settle_us = settle * 1e6
if settle > 0
  echo settle_us = $&settle_us
  echo pair_end_ma = $&pair_end_ma
  echo irep_end_error_mv = $&irep_end_error_mv
else
  echo ERROR settling measure failed
end
.endc
.end
