* Ugaro mode_ctl cell testbench: gate delays and truth table
* =============================================================================
* modes.sp    Delays into 50 fF and levels over the sixteen input states
* =============================================================================
* The inputs walk through nineteen states of 5 ns, one input changing at each
* step, so that every state is visited and each output moves in both
* directions from every input that gates it. The drivers are the 200 ohm of
* the macro's transient bench, with 100 ps edges.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.param vdd=1.8

* supply
vdd    vdd    0      {vdd}

* inputs, state (dicke hot ext en) from 0 ns:
* 0000 1000 1100 0100 0110 1110 1111 0111 1111 1011
* 1001 1101 1111 1110 1010 0010 0011 0001 0101
vdicke dk     0      pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd}
+                        35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 75n {vdd} 75.1n 0)
vhot   hk     0      pwl(0 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd}
+                        70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
vext   xk     0      pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd}
+                        85n {vdd} 85.1n 0)
ven    ek     0      pwl(0 0 30n 0 30.1n {vdd} 65n {vdd} 65.1n 0 80n 0 80.1n {vdd})
rdicke dk     dicke  200
rhot   hk     hot    200
rext   xk     ext    200
ren    ek     en     200

xdut   dicke hot ext en dq hq xq enq enb vdd 0 mode_ctl

* loads
cdq    dq     0      50f
chq    hq     0      50f
cxq    xq     0      50f
cenq   enq    0      50f
cenb   enb    0      50f

.control
set num_threads=1
save dicke hot ext en dq hq xq enq enb vdd
tran 5p 95n
let half = v(vdd)[0] / 2

* delays, 50 to 50 percent from the input at the cell to the output, from
* 0.5 ns before each step that moves the output
let failed_delays = 0
foreach name dq_6 dq_7 dq_8 dq_13
  let $name = -1
end
foreach name hq_6 hq_7 hq_8 hq_9 hq_11 hq_13
  let $name = -1
end
foreach name xq_6 xq_7 xq_8 xq_10 xq_12 xq_13
  let $name = -1
end
foreach name enq_6 enq_13 enq_16
  let $name = -1
end
foreach name enb_6 enb_13 enb_16
  let $name = -1
end
meas tran dq_6 trig v(en) val=$&half rise=1 td=29.5n targ v(dq) val=$&half rise=1 td=29.5n
meas tran dq_7 trig v(dicke) val=$&half fall=1 td=34.5n targ v(dq) val=$&half fall=1 td=34.5n
meas tran dq_8 trig v(dicke) val=$&half rise=1 td=39.5n targ v(dq) val=$&half rise=1 td=39.5n
meas tran dq_13 trig v(en) val=$&half fall=1 td=64.5n targ v(dq) val=$&half fall=1 td=64.5n
meas tran hq_6 trig v(en) val=$&half rise=1 td=29.5n targ v(hq) val=$&half rise=1 td=29.5n
meas tran hq_7 trig v(dicke) val=$&half fall=1 td=34.5n targ v(hq) val=$&half fall=1 td=34.5n
meas tran hq_8 trig v(dicke) val=$&half rise=1 td=39.5n targ v(hq) val=$&half rise=1 td=39.5n
meas tran hq_9 trig v(hot) val=$&half fall=1 td=44.5n targ v(hq) val=$&half fall=1 td=44.5n
meas tran hq_11 trig v(hot) val=$&half rise=1 td=54.5n targ v(hq) val=$&half rise=1 td=54.5n
meas tran hq_13 trig v(en) val=$&half fall=1 td=64.5n targ v(hq) val=$&half fall=1 td=64.5n
meas tran xq_6 trig v(en) val=$&half rise=1 td=29.5n targ v(xq) val=$&half rise=1 td=29.5n
meas tran xq_7 trig v(dicke) val=$&half fall=1 td=34.5n targ v(xq) val=$&half fall=1 td=34.5n
meas tran xq_8 trig v(dicke) val=$&half rise=1 td=39.5n targ v(xq) val=$&half rise=1 td=39.5n
meas tran xq_10 trig v(ext) val=$&half fall=1 td=49.5n targ v(xq) val=$&half fall=1 td=49.5n
meas tran xq_12 trig v(ext) val=$&half rise=1 td=59.5n targ v(xq) val=$&half rise=1 td=59.5n
meas tran xq_13 trig v(en) val=$&half fall=1 td=64.5n targ v(xq) val=$&half fall=1 td=64.5n
meas tran enq_6 trig v(en) val=$&half rise=1 td=29.5n targ v(enq) val=$&half rise=1 td=29.5n
meas tran enq_13 trig v(en) val=$&half fall=1 td=64.5n targ v(enq) val=$&half fall=1 td=64.5n
meas tran enq_16 trig v(en) val=$&half rise=1 td=79.5n targ v(enq) val=$&half rise=1 td=79.5n
meas tran enb_6 trig v(en) val=$&half rise=1 td=29.5n targ v(enb) val=$&half fall=1 td=29.5n
meas tran enb_13 trig v(en) val=$&half fall=1 td=64.5n targ v(enb) val=$&half rise=1 td=64.5n
meas tran enb_16 trig v(en) val=$&half rise=1 td=79.5n targ v(enb) val=$&half fall=1 td=79.5n

* a delay counts only if its measure ran and ended inside its step
let dq_ns = 0
foreach name dq_6 dq_7 dq_8 dq_13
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
foreach name hq_6 hq_7 hq_8 hq_9 hq_11 hq_13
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
let xq_ns = 0
foreach name xq_6 xq_7 xq_8 xq_10 xq_12 xq_13
  let delay = $name
  if delay le 0
    let failed_delays = failed_delays + 1
  end
  if delay ge 5n
    let failed_delays = failed_delays + 1
  end
  if delay * 1e9 gt xq_ns
    let xq_ns = delay * 1e9
  end
end
let enq_ns = 0
foreach name enq_6 enq_13 enq_16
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
foreach name enb_6 enb_13 enb_16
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
  if xq_ns gt delay_ns
    let delay_ns = xq_ns
  end
  if enq_ns gt delay_ns
    let delay_ns = enq_ns
  end
  if enb_ns gt delay_ns
    let delay_ns = enb_ns
  end
  echo delay_dq_ns = $&dq_ns
  echo delay_hq_ns = $&hq_ns
  echo delay_xq_ns = $&xq_ns
  echo delay_enq_ns = $&enq_ns
  echo delay_enb_ns = $&enb_ns
  echo delay_ns = $&delay_ns
else
  echo ERROR $&failed_delays delay measures failed or ran past their step and no delay is printed
end

* truth table, 0.5 ns before each step, read on a uniform 5 ps grid
linearize v(dq) v(hq) v(xq) v(enq) v(enb) v(vdd)
let rail = v(vdd)[0]
let points = length(v(dq))
compose sequence values 0 8 12 4 6 14 15 7 15 11 9 13 15 14 10 2 3 1 5
let seen = vector(16) * 0
let truth_errors = 0
let visited = 0
let k = 0
while k < 19
  let state = sequence[k]
  let d = floor(state / 8)
  let h = floor(state / 4) - 2 * floor(state / 8)
  let x = floor(state / 2) - 2 * floor(state / 4)
  let e = state - 2 * floor(state / 2)
  let index = k * 1000 + 900
  let level_dq = -1
  let level_hq = -1
  let level_xq = -1
  let level_enq = -1
  let level_enb = -1
  let expect_dq = d * e
  let expect_hq = d * h * e
  let expect_xq = d * x * e
  let expect_enq = e
  let expect_enb = 1 - e
  foreach out dq hq xq enq enb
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
      echo {$out}_s$&d$&h$&x$&e = $&level
    end
  end
  let visited = visited + 1 - seen[state]
  let seen[state] = 1
  let k = k + 1
end

if points = 19001
  if visited = 16
    echo truth_errors = $&truth_errors
  else
    echo ERROR only $&visited of the sixteen input states were visited and no truth table count is printed
  end
else
  echo ERROR the linearized run has $&points points where 19001 are due and no truth table count is printed
end
.endc
.end
