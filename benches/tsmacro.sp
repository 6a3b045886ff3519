* Ugaro temperature sensor testbench: tout inside the macro and alone
* =============================================================================
* tsmacro.sp    Sensor in the macro against one on clean rails
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* supplies and controls: antenna state, en high, hot and ext low, code 8
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u
vdk    dk     0      0
rdk    dk     dicke  100
vhot   hk     0      0
rhot   hk     hot    100
ven    ek     0      {vdd}
ren    ek     en     100
vxk    xk     0      0
rxk    xk     ext    100
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
vt3    tk3    0      {vdd}
rt3    tk3    trim3  100

* matched loads at both pads
rsrc   pad    0      50
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 tout ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p
ctout  tout   0      10p
rtout  tout   0      1meg

* the same cell on ideal rails of its own
vclean vclean 0      {vdd}
xclean tclean vclean vclean 0 tsense
ctcl   tclean 0      10p
rtcl   tclean 0      1meg

* die temperature in kelvin, for the slope through 0 K
btk    tk     0      v = temper + 273.15

.control
set num_threads=1
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

* antenna state
op
let slope = v(tclean) / v(tk)
let tout_v = v(tout)
let tclean_v = v(tclean)
let slope_mv_per_k = slope * 1e3
let delta_ant_k = abs(v(tout) - v(tclean)) / slope
let supply_ant_ma = -i(vdd) * 1e3
echo tout_v = $&tout_v
echo tclean_v = $&tclean_v
echo slope_mv_per_k = $&slope_mv_per_k
echo delta_ant_k = $&delta_ant_k
echo supply_ant_ma = $&supply_ant_ma
set ant = $&delta_ant_k
set clean = $&tclean_v

* reference state
alter vdk dc = $vhigh
op
let slope = v(tclean) / v(tk)
let tout_ref_v = v(tout)
let delta_ref_k = abs(v(tout) - v(tclean)) / slope
let supply_ref_ma = -i(vdd) * 1e3
echo tout_ref_v = $&tout_ref_v
echo delta_ref_k = $&delta_ref_k
echo supply_ref_ma = $&supply_ref_ma

* the larger of the two states, once the clean cell is seen to run in both
let delta_ant = $ant
let clean_ant = $clean
if clean_ant > 0.3 and v(tclean) > 0.3
  let delta_k = delta_ant
  if delta_ref_k > delta_ant
    let delta_k = delta_ref_k
  end
  echo delta_k = $&delta_k
else
  echo ERROR the clean sensor reads below 0.3 V
end
.endc
.end
