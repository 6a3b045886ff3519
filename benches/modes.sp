* Ugaro mode_ctl cell testbench: gate delays and truth table
* =============================================================================
* modes.sp    Delays into 50 fF and levels over the eight input states
* =============================================================================
* The inputs walk through fifteen states of 5 ns, one input changing at each
* step, so that every state is visited and each output moves in both
* directions from every input that gates it. The drivers are the 200 ohm of
* the macro's transient bench, with 100 ps edges.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.param vdd=1.8

* supply
vdd    vdd    0      {vdd}

* inputs, state (dicke hot en) from 0 ns:
* 000 001 101 001 101 111 011 111 101 100 110 111 110 010 011
vdicke dk     0      pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd}
+                        30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 65n {vdd} 65.1n 0)
vhot   hk     0      pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
ven    ek     0      pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd}
+                        60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
rdicke dk     dicke  200
rhot   hk     hot    200
ren    ek     en     200

xdut   dicke hot en dq hq enq enb vdd 0 mode_ctl

* loads
cdq    dq     0      50f
chq    hq     0      50f
cenq   enq    0      50f
cenb   enb    0      50f

.control
set num_threads=1
save dicke hot en dq hq enq enb vdd
tran 5p 75n
let half = v(vdd)[0] / 2

* delays, 50 to 50 percent from the input at the cell to the output, from
* 0.5 ns before each step that moves the output
let failed_delays = 0
foreach name dq_2 dq_3 dq_4 dq_6 dq_7 dq_9 dq_11 dq_12
  let $name = -1
end
foreach name hq_5 hq_6 hq_7 hq_8 hq_11 hq_12
  let $name = -1
end
foreach name enq_1 enq_9 enq_11 enq_12 enq_14
  let $name = -1
end
foreach name enb_1 enb_9 enb_11 enb_12 enb_14
  let $name = -1
end
meas tran dq_2 trig v(dicke) val=$&half rise=1 td=9.5n targ v(dq) val=$&half rise=1 td=9.5n
meas tran dq_3 trig v(dicke) val=$&half fall=1 td=14.5n targ v(dq) val=$&half fall=1 td=14.5n
meas tran dq_4 trig v(dicke) val=$&half rise=1 td=19.5n targ v(dq) val=$&half rise=1 td=19.5n
meas tran dq_6 trig v(dicke) val=$&half fall=1 td=29.5n targ v(dq) val=$&half fall=1 td=29.5n
meas tran dq_7 trig v(dicke) val=$&half rise=1 td=34.5n targ v(dq) val=$&half rise=1 td=34.5n
meas tran dq_9 trig v(en) val=$&half fall=1 td=44.5n targ v(dq) val=$&half fall=1 td=44.5n
meas tran dq_11 trig v(en) val=$&half rise=1 td=54.5n targ v(dq) val=$&half rise=1 td=54.5n
meas tran dq_12 trig v(en) val=$&half fall=1 td=59.5n targ v(dq) val=$&half fall=1 td=59.5n
meas tran hq_5 trig v(hot) val=$&half rise=1 td=24.5n targ v(hq) val=$&half rise=1 td=24.5n
meas tran hq_6 trig v(dicke) val=$&half fall=1 td=29.5n targ v(hq) val=$&half fall=1 td=29.5n
meas tran hq_7 trig v(dicke) val=$&half rise=1 td=34.5n targ v(hq) val=$&half rise=1 td=34.5n
meas tran hq_8 trig v(hot) val=$&half fall=1 td=39.5n targ v(hq) val=$&half fall=1 td=39.5n
meas tran hq_11 trig v(en) val=$&half rise=1 td=54.5n targ v(hq) val=$&half rise=1 td=54.5n
meas tran hq_12 trig v(en) val=$&half fall=1 td=59.5n targ v(hq) val=$&half fall=1 td=59.5n
meas tran enq_1 trig v(en) val=$&half rise=1 td=4.5n targ v(enq) val=$&half rise=1 td=4.5n
meas tran enq_9 trig v(en) val=$&half fall=1 td=44.5n targ v(enq) val=$&half fall=1 td=44.5n
meas tran enq_11 trig v(en) val=$&half rise=1 td=54.5n targ v(enq) val=$&half rise=1 td=54.5n
meas tran enq_12 trig v(en) val=$&half fall=1 td=59.5n targ v(enq) val=$&half fall=1 td=59.5n
meas tran enq_14 trig v(en) val=$&half rise=1 td=69.5n targ v(enq) val=$&half rise=1 td=69.5n
meas tran enb_1 trig v(en) val=$&half rise=1 td=4.5n targ v(enb) val=$&half fall=1 td=4.5n
meas tran enb_9 trig v(en) val=$&half fall=1 td=44.5n targ v(enb) val=$&half rise=1 td=44.5n
meas tran enb_11 trig v(en) val=$&half rise=1 td=54.5n targ v(enb) val=$&half fall=1 td=54.5n
meas tran enb_12 trig v(en) val=$&half fall=1 td=59.5n targ v(enb) val=$&half rise=1 td=59.5n
meas tran enb_14 trig v(en) val=$&half rise=1 td=69.5n targ v(enb) val=$&half fall=1 td=69.5n
let dq_ns = 0
foreach name dq_2 dq_3 dq_4 dq_6 dq_7 dq_9 dq_11 dq_12
  let delay = $name
  if delay le 0
    let failed_delays = failed_delays + 1
  end
  if delay ge 5n
    let failed_delays = failed_delays + 1
  end
  if delay * 1e9 gt dq_ns
    let dq_ns = delay * 1e9
  end
end
let hq_ns = 0
foreach name hq_5 hq_6 hq_7 hq_8 hq_11 hq_12
  let delay = $name
  if delay le 0
    let failed_delays = failed_delays + 1
  end
  if delay ge 5n
    let failed_delays = failed_delays + 1
  end
  if delay * 1e9 gt hq_ns
    let hq_ns = delay * 1e9
  end
end
let enq_ns = 0
foreach name enq_1 enq_9 enq_11 enq_12 enq_14
  let delay = $name
  if delay le 0
    let failed_delays = failed_delays + 1
  end
  if delay ge 5n
    let failed_delays = failed_delays + 1
  end
  if delay * 1e9 gt enq_ns
    let enq_ns = delay * 1e9
  end
end
let enb_ns = 0
foreach name enb_1 enb_9 enb_11 enb_12 enb_14
  let delay = $name
  if delay le 0
    let failed_delays = failed_delays + 1
  end
  if delay ge 5n
    let failed_delays = failed_delays + 1
  end
  if delay * 1e9 gt enb_ns
    let enb_ns = delay * 1e9
  end
end

if failed_delays = 0
  let delay_ns = dq_ns
  if hq_ns gt delay_ns
    let delay_ns = hq_ns
  end
  if enq_ns gt delay_ns
    let delay_ns = enq_ns
  end
  if enb_ns gt delay_ns
    let delay_ns = enb_ns
  end
  echo delay_dq_ns = $&dq_ns
  echo delay_hq_ns = $&hq_ns
  echo delay_enq_ns = $&enq_ns
  echo delay_enb_ns = $&enb_ns
  echo delay_ns = $&delay_ns
else
  echo "modes: $&failed_delays delay measures failed or ran past their step, no delay printed"
end

* truth table, 0.5 ns before each step, read on a uniform 5 ps grid
linearize v(dq) v(hq) v(enq) v(enb) v(vdd)
let rail = v(vdd)[0]
let points = length(v(dq))
compose sequence values 0 1 5 1 5 7 3 7 5 4 6 7 6 2 3
let seen = vector(8) * 0
let truth_errors = 0
let k = 0
while k < 15
  let state = sequence[k]
  let d = floor(state / 4)
  let h = floor(state / 2) - 2 * floor(state / 4)
  let e = state - 2 * floor(state / 2)
  let index = k * 1000 + 900
  let level_dq = -1
  let level_hq = -1
  let level_enq = -1
  let level_enb = -1
  let expect_dq = d * e
  let expect_hq = d * h * e
  let expect_enq = e
  let expect_enb = 1 - e
  foreach out dq hq enq enb
    let vout = v($out)[index]
    if vout > 0.9 * rail
      let level_$out = 1
    end
    if vout < 0.1 * rail
      let level_$out = 0
    end
    let level = level_$out
    let expect = expect_$out
    if level ne expect
      let truth_errors = truth_errors + 1
    end
    let first = 1 - seen[state]
    if first = 1
      echo {$out}_s$&d$&h$&e = $&level
    end
  end
  let seen[state] = 1
  let k = k + 1
end

if points = 15001
  echo truth_errors = $&truth_errors
else
  echo "modes: the linearized run has $&points points, not 15001, no truth table count printed"
end
.endc
.end
