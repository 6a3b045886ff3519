* Ugaro standby testbench: standby current, wake-up and start-up
* =============================================================================
* standby.sp    Standby current, wake-up and injector start-up
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* run settings as fractions of the supply, changed between the transients
.param start=1 ramp=1n
.param clock=1
.param en0=0 en_time=10u en_edge=1n
.param tone=0

* supply, and the reference current from a source of its own so that the
* supply current leaves it out; both come up together in the ramp
vdd    vdd    0      pwl(0 {start*vdd} {ramp} {vdd})
vref   vr     0      pwl(0 {start*vdd} {ramp} {vdd})
iref   vr     ibias  pwl(0 {start*100u} {ramp} 100u)

* 10 MHz dicke, hot and ext clocks from 200 ohm drivers with 1 ns edges
vdk    dk     0      pulse(0 {clock*vdd} 50n 1n 1n 49n 100n)
rdk    dk     dicke  200
vhot   hk     0      pulse(0 {clock*vdd} 25n 1n 1n 49n 100n)
rhot   hk     hot    200
vxk    xk     0      pulse(0 {clock*vdd} 25n 1n 1n 49n 100n)
rxk    xk     ext    200

* en from 100 ohm
ven    ek     0      pwl(0 {en0*vdd} {en_time} {en0*vdd} {en_time+en_edge} {vdd})
ren    ek     en     100

* trim at code 8
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
rt3    vdd    trim3  100

* 1.4 GHz tone at -40 dBm from 50 ohm, in 16 ns bursts that end 0.1 to 3 us
* after en rises at 200 ns, so the steps between them can be coarse
vsin   sg     0      sin(0 6.3246m 1.4g)
venv   envelope 0 pwl(0 0 283n 0 284n {tone} 299n {tone} 300n 0 383n 0
+ 384n {tone} 399n {tone} 400n 0 483n 0 484n {tone} 499n {tone} 500n 0
+ 583n 0 584n {tone} 599n {tone} 600n 0 683n 0 684n {tone} 699n {tone}
+ 700n 0 783n 0 784n {tone} 799n {tone} 800n 0 983n 0 984n {tone}
+ 999n {tone} 1000n 0 1183n 0 1184n {tone} 1199n {tone} 1200n 0 1433n 0
+ 1434n {tone} 1449n {tone} 1450n 0 1683n 0 1684n {tone} 1699n {tone}
+ 1700n 0 2183n 0 2184n {tone} 2199n {tone} 2200n 0 3183n 0 3184n {tone}
+ 3199n {tone} 3200n 0)
bsrc   src    0      v = v(sg) * v(envelope)
rsrc   src    pad    50

* second pad on a matched source
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10

* standby with both clocks running, after 1 us to settle
save vdd#branch
tran 0.1n 2u 0 2n
let supply = -vdd#branch
let idd_a = -1e99
meas tran idd_a avg supply from=1u to=2u
if idd_a > -1e98
  let idd_ua = idd_a * 1e6
  echo idd_ua = $&idd_ua
else
  echo ERROR standby current measure failed
end

* DC value of the injector's core current, active, at the full supply. The
* current is read as its drop across the core's resistor, which is linear.
alterparam clock=0
alterparam en0=1
reset
op
let core_dc_mv = abs(v(xdut.xin.xinj.ns)) * 1e3
echo core_dc_mv = $&core_dc_mv
set core_dc = $&core_dc_mv

* wake-up from standby: en rises at 200 ns, antenna state
alterparam en0=0
alterparam en_time=200n
alterparam tone=1
reset

* The tighter truncation error keeps about 20 steps a cycle in the bursts,
* and costs little between them, where nothing moves.
option trtol=1
save vdd#branch outp outn en xdut.xin.xinj.ns
tran 10p 3.2u 0 1n
* A clamp of the ESD cell that fired on the en edge would show in the peak
* supply current against the settled one.
let supply = -vdd#branch
let wake_peak_a = -1
meas tran wake_peak_a max supply from=150n to=3.2u
let wake_idd_a = -1
meas tran wake_idd_a avg supply from=3.0u to=3.2u
if wake_peak_a > 0 and wake_idd_a > 0
  let wake_peak_ma = wake_peak_a * 1e3
  let wake_idd_ma = wake_idd_a * 1e3
  echo wake_peak_ma = $&wake_peak_ma
  echo wake_idd_ma = $&wake_idd_ma
else
  echo ERROR wake-up supply current measure failed
end
let core = abs(v(xdut.xin.xinj.ns))
let core_wake_v = -1e99
meas tran core_wake_v avg core from=3.0u to=3.2u
let core_wake_mv = core_wake_v * 1e3
echo core_wake_mv = $&core_wake_mv
set core_wake = $&core_wake_mv
wrdata standby_wake.txt v(outp)-v(outn) v(en)

* start-up after a 4 us supply ramp with en following the supply
alterparam tone=0
alterparam start=0
alterparam ramp=4u
alterparam en_time=1p
alterparam en_edge=4u
reset
save vdd#branch xdut.xin.xinj.ns
tran 2n 8u 0 20n
let core = abs(v(xdut.xin.xinj.ns))
let core_ramp_v = -1e99
meas tran core_ramp_v avg core from=7.5u to=8u
let core_ramp_mv = core_ramp_v * 1e3
echo core_ramp_mv = $&core_ramp_mv
let supply = -vdd#branch
let ramp_peak_a = -1
meas tran ramp_peak_a max supply
let ramp_peak_ma = ramp_peak_a * 1e3
echo ramp_peak_ma = $&ramp_peak_ma

* start-up error, the worse of the two against the DC value; the values of
* the earlier runs are carried in variables, since each run has its own plot
let dc_mv = $core_dc
let wake_mv = $core_wake
if wake_mv > -1e92 and core_ramp_v > -1e98 and dc_mv > 0
  let wake_error = abs(wake_mv / dc_mv - 1)
  let ramp_error = abs(core_ramp_mv / dc_mv - 1)
  let startup_err_pct = 100 * ramp_error
  if wake_error > ramp_error
    let startup_err_pct = 100 * wake_error
  end
  echo startup_err_pct = $&startup_err_pct
else
  echo ERROR core current measure failed
end
.endc
.end
