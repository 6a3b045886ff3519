* Ugaro tsense cell testbench: slope, range, supply change, start-up, steps, noise
* =============================================================================
* tsdyn.sp    Temperature sensor range, start-up, stability and noise
* =============================================================================
* xdut's supply has a DC value for the operating point, a 4 us ramp for the
* transient with en tied to it, and an AC value for the noise run. xen has
* its supply up from the start of the transient and en rising at 20 us, and
* no supply in the DC runs: an instance left in standby there, with its
* nodes floating, spoils the operating point's convergence. Both drive
* 10 pF and 1 Mohm. The slope that refers the figures to kelvin is taken
* from 26 to 28 C at the corner's supply. The DC runs here are those that
* the calibrated error does not need, so the mismatch samples of
* benches/tsense.sp skip them.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tsense.spice
.param vdd=1.8

* supplies and enables
vdd    vdd    0      dc {vdd} ac 1 pwl(0 0 4u {vdd})
vdde   vdde   0      dc 0 pwl(0 {vdd} 1 {vdd})
ven    ene    0      pwl(0 0 20u 0 20.1u {vdd})

xdut   tout   vdd    vdd    0      tsense
xen    toute  ene    vdde   0      tsense

* loads
cl     tout   0      10p
rl     tout   0      1meg
cle    toute  0      10p
rle    toute  0      1meg

* steps for the stability figures: a current into the divider tap v1, which
* moves tout as an input would, and a load step on tout
iloop  0      xdut.v1  pwl(0 0 40u 0 40.01u 20n)
iload  tout   0      pwl(0 0 70u 0 70.01u 1u)

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Slope at 27 C
* ---------------------------------------------------------------------------
option reltol=1e-6
save tout
dc temp 26 28 1
let slope_mv_k = (v(tout)[2] - v(tout)[0]) / 2 * 1000
set slope = "$&slope_mv_k"
echo slope_mv_k = $&slope_mv_k

* ---------------------------------------------------------------------------
* Range at 1.71 V and the change from 1.71 to 1.89 V, 0 to 85 C
* ---------------------------------------------------------------------------
dc vdd 1.71 1.89 0.18 temp 0 85 5
let both = v(tout)
let low = vector(18)
let high = vector(18)
let index = 0
while index < 18
  let low[index] = both[2 * index]
  let high[index] = both[2 * index + 1]
  let index = index + 1
end
let tout_min_v = vecmin(low)
let tout_max_v = vecmax(low)
let supply_k = vecmax(abs(high - low)) / ($slope / 1000)
echo tout_min_v = $&tout_min_v
echo tout_max_v = $&tout_max_v
echo supply_k = $&supply_k

* ---------------------------------------------------------------------------
* DC level at the corner's temperature, and output noise from 10 Hz to 1 kHz
* ---------------------------------------------------------------------------
option reltol=1e-4 vntol=1e-6
delete all
op
let tout_dc = v(tout)
set level = "$&tout_dc"
noise v(tout) vdd dec 20 10 1k
let noise_uv = onoise_total * 1e6
let noise_k = onoise_total / ($slope / 1000)
echo noise_uv = $&noise_uv
echo noise_k = $&noise_k

* ---------------------------------------------------------------------------
* Start-up, supply current, standby and the two steps
* ---------------------------------------------------------------------------
save tout toute i(vdd) i(vdde)
tran 50n 100u
let unset = -1e30
let ramp_v = unset
let edge_v = unset
let edge_final = unset
let idd_a = unset
let standby_a = unset
meas tran ramp_v find v(tout) at=14u
meas tran edge_v find v(toute) at=30.1u
meas tran edge_final find v(toute) at=99.9u
meas tran idd_a find i(vdd) at=39.9u
meas tran standby_a find i(vdde) at=19.9u

* loop step from 40 us: overshoot of tout over its final change
let loop_start = unset
let loop_peak = unset
let loop_final = unset
meas tran loop_start find v(tout) at=39.9u
meas tran loop_peak max v(tout) from=40u to=70u
meas tran loop_final find v(tout) at=69.9u

* load step from 70 us: how far tout swings back past its final value,
* against its first excursion
let load_start = loop_final
let load_low = unset
let load_back = unset
let load_final = unset
meas tran load_low min v(tout) from=70u to=100u
meas tran load_back max v(tout) from=70.2u to=100u
meas tran load_final find v(tout) at=99.9u

* ---------------------------------------------------------------------------
* Figures of the transient
* ---------------------------------------------------------------------------
let slope_v_k = $slope / 1000
let tout_dc = $level
if ramp_v gt unset and edge_v gt unset and edge_final gt unset
  let startup_ramp_k = abs(ramp_v - tout_dc) / slope_v_k
  let startup_edge_k = abs(edge_v - edge_final) / slope_v_k
  let startup_k = startup_ramp_k
  if startup_edge_k gt startup_k
    let startup_k = startup_edge_k
  end
  echo startup_ramp_k = $&startup_ramp_k
  echo startup_edge_k = $&startup_edge_k
  echo startup_k = $&startup_k
else
  echo ERROR a start-up measure failed
end
if idd_a gt unset and standby_a gt unset
  let idd_ua = -idd_a * 1e6
  let standby_ua = abs(standby_a) * 1e6
  echo idd_ua = $&idd_ua
  echo standby_ua = $&standby_ua
else
  echo ERROR a supply current measure failed
end
if loop_start gt unset and loop_peak gt unset and loop_final gt unset
  let loop_overshoot_pct = (loop_peak - loop_final) / (loop_final - loop_start) * 100
  echo loop_overshoot_pct = $&loop_overshoot_pct
else
  echo ERROR the loop step measure failed
end
if load_low gt unset and load_back gt unset and load_final gt unset
  let buf_overshoot_pct = (load_back - load_final) / (load_start - load_low) * 100
  echo buf_overshoot_pct = $&buf_overshoot_pct
else
  echo ERROR the load step measure failed
end
.endc
.end
