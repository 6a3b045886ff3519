* Ugaro noise_inj cell bench: hot-state noise step into 50 ohm
* =============================================================================
* injector.sp    Noise step, loading, supply and start-up of noise_inj
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/noise_inj.spice
.param vdd=1.8
.param vstart=1
.param enstart=1

* supply, ramped from 0 only in the start-up run
vsup   vdd    0      dc {vdd} pwl(0 {vstart*vdd} 4u {vdd})

* en and enb follow the supply, so they ramp with it
venc   enc    0      dc 1 pwl(0 {enstart} 2u {enstart} 2.001u 1)
ben    en     0      v = v(vdd) * v(enc)
benb   enb    0      v = v(vdd) * (1 - v(enc))

* hq held high for .op, .noise and .ac, one pulse in the transient
vhq    hq     0      dc {vdd} pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0)

xdut   inj hq en enb vdd 0 well noise_inj

* steering pair's n-well to vdd through its drawn well and ring, as
* rw_inj_well in spice/ugaro.spice
rwell  well   vdd    154.1

* reference end: bench resistor at the die temperature and the drawn branch
* from M_ref's bar to inj, from the extraction of the core's top level
.include ../build/core/lines.spice
.param cline={core_inj_line}
rload  inj    0      50
cwire  inj    0      {cline}
iprobe 0      inj    dc 0 ac 1

.control
set num_threads=1
set sqrnoise
save inj vsup#branch xdut.ns

* ---------------------------------------------------------------------------
* Operating point and the core current it settles to
* ---------------------------------------------------------------------------
op
* The core current is read as its drop across Rc, which is linear.
let core_op = v(xdut.ns)
let tdie = @rload[temp] + 273.15
let vnominal = @vsup[dc]
set core_op = "$&core_op"
set tdie = "$&tdie"
set vnominal = "$&vnominal"

* DC level at inj in each hot state, through the 50 ohm load
let v_inj_hq1 = v(inj)
set v_inj_hq1 = "$&v_inj_hq1"
alter vhq dc = 0
op
let dc_step_mv = ($v_inj_hq1 - v(inj)) * 1e3
echo dc_step_mv = $&dc_step_mv
alter vhq dc = $vnominal

* ---------------------------------------------------------------------------
* Noise step at 1.71 V, 1.89 V and the corner supply
* ---------------------------------------------------------------------------
* The bench resistor makes noise at the die temperature. Its share is scaled
* to 290 K, so the step reads as the temperature added to a 290 K source.
setplot const
let dt_supply = vector(3)
let supplies = vector(3)
let supplies[0] = 1.71
let supplies[1] = 1.89
let supplies[2] = $vnominal
setplot previous
let k = 0
while k < 3
  let vset = const.supplies[k]
  alterparam vdd = $&vset
  reset
  noise v(inj) iprobe lin 21 1.3g 1.5g 1
  setplot previous
  set hotplot = $curplot
  alter vhq dc = 0
  noise v(inj) iprobe lin 21 1.3g 1.5g 1
  setplot previous
  let step = 290 * ({$hotplot}.onoise_spectrum - onoise_spectrum) / ({$hotplot}.onoise_rload * 290 / $tdie)
  let const.dt_supply[k] = vecmin(step)
  let k = k + 1
end

let dt50_k = const.dt_supply[2]
let dt50_lo_k = const.dt_supply[0]
let dt50_hi_k = const.dt_supply[1]
let supply_pct = abs(dt50_hi_k - dt50_lo_k) / dt50_k * 100
if dt50_k gt 0
  echo dt50_k = $&dt50_k
  echo dt50_lo_k = $&dt50_lo_k
  echo dt50_hi_k = $&dt50_hi_k
  echo supply_pct = $&supply_pct
else
  echo "injector: no noise step, dt50 not printed"
end

* ---------------------------------------------------------------------------
* Admittance of the cell alone at inj, 1.4 GHz, both states
* ---------------------------------------------------------------------------
* iprobe drives 1 A into inj, so 1 / v(inj) is the whole node admittance.
* The line estimate is taken out for the cell's own figures and added back
* for cap_ff, the capacitance at p2. The last noise pass left the corner
* supply in place.
let cline_ff = @cwire[c] * 1e15
set cline_ff = "$&cline_ff"
alter cwire c = 1e-21
alter vhq dc = $vnominal
ac lin 1 1.4g 1.4g
let yinj = 1 / v(inj) - 1 / 50
let cap_hq1_ff = imag(yinj) / (2 * pi * 1.4e9) * 1e15
let g_hq1_ms = real(yinj) * 1000
echo cap_hq1_ff = $&cap_hq1_ff
echo g_hq1_ms = $&g_hq1_ms
set cap_hq1 = "$&cap_hq1_ff"
set g_hq1 = "$&g_hq1_ms"

alter vhq dc = 0
ac lin 1 1.4g 1.4g
let yinj = 1 / v(inj) - 1 / 50
let cap_hq0_ff = imag(yinj) / (2 * pi * 1.4e9) * 1e15
let g_hq0_ms = real(yinj) * 1000
echo cap_hq0_ff = $&cap_hq0_ff
echo g_hq0_ms = $&g_hq0_ms
let cell_cap_ff = max(cap_hq0_ff, $cap_hq1)
let cap_ff = cell_cap_ff + $cline_ff
let g_ms = max(g_hq0_ms, $g_hq1)
echo cell_cap_ff = $&cell_cap_ff
echo cap_ff = $&cap_ff
echo g_ms = $&g_ms
alter cwire c = {$cline_ff}f

* ---------------------------------------------------------------------------
* Supply current per state and settling after the hq edges
* ---------------------------------------------------------------------------
tran 10p 600n 0 10p
let idd = -vsup#branch
let idd_hq0 = 0
let idd_hq1 = 0
meas tran idd_hq0 avg idd from=100n to=200n
meas tran idd_hq1 avg idd from=300n to=400n
if idd_hq0 gt 0 and idd_hq1 gt 0
  let idd_hq0_ma = idd_hq0 * 1000
  let idd_hq1_ma = idd_hq1 * 1000
  let idd_diff_pct = abs(idd_hq1 - idd_hq0) / idd_hq0 * 100
  let power_mw = idd_hq1_ma * $vnominal
  echo idd_hq0_ma = $&idd_hq0_ma
  echo idd_hq1_ma = $&idd_hq1_ma
  echo idd_diff_pct = $&idd_diff_pct
  echo power_mw = $&power_mw
else
  echo "injector: supply current meas failed"
end

* v(inj) steps by the hot branch's current into 50 ohm. Each state settles to
* its own value, the mean of its last 50 ns, and the settling time ends at
* the last exit from a 10 uV band around it.
let v_hot = 1
let v_cold = 1
meas tran v_hot avg v(inj) from=350n to=400n
meas tran v_cold avg v(inj) from=550n to=600n
let err_rise = abs(v(inj) - v_hot)
let err_fall = abs(v(inj) - v_cold)
let t_rise = 0
let t_fall = 0
meas tran t_rise when err_rise=10u fall=last from=201n to=400n
meas tran t_fall when err_fall=10u fall=last from=401n to=600n
if t_rise gt 0 and t_fall gt 0
  let settle_rise_ns = (t_rise - 200.5n) * 1e9
  let settle_fall_ns = (t_fall - 400.5n) * 1e9
  let settle_ns = max(settle_rise_ns, settle_fall_ns)
  echo settle_rise_ns = $&settle_rise_ns
  echo settle_fall_ns = $&settle_fall_ns
  echo settle_ns = $&settle_ns
else
  echo "injector: settling meas failed"
end

* ---------------------------------------------------------------------------
* Standby current, then start-up 2 us after en rises
* ---------------------------------------------------------------------------
alterparam enstart = 0
reset
tran 1n 4.001u 0 2n
let idd = -vsup#branch
let standby = -1
meas tran standby avg idd from=1.5u to=2u
let core_en = v(xdut.ns)[length(v(xdut.ns)) - 1]
let startup_en_pct = abs(core_en - $core_op) / $core_op * 100
set startup_en = "$&startup_en_pct"
if standby gt -1
  let standby_na = standby * 1e9
  echo standby_na = $&standby_na
else
  echo "injector: standby meas failed"
end
echo startup_en_pct = $&startup_en_pct

* ---------------------------------------------------------------------------
* Start-up 2 us after a 4 us supply ramp
* ---------------------------------------------------------------------------
alterparam enstart = 1
alterparam vstart = 0
reset
tran 1n 6u 0 5n
let core_ramp = v(xdut.ns)[length(v(xdut.ns)) - 1]
let startup_ramp_pct = abs(core_ramp - $core_op) / $core_op * 100
let startup_err_pct = max(startup_ramp_pct, $startup_en)
echo startup_ramp_pct = $&startup_ramp_pct
echo startup_err_pct = $&startup_err_pct
.endc
.end
