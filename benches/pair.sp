* lna_pair testbench: transit frequency of each side at 4 mA
* =============================================================================
* pair.sp    Short-circuit current gain of M1 and M2 with Cex, fT of each side
* =============================================================================
* The cell has no supply pin, so the drains sit at vdd - 0.7 V. Each gate is
* biased through a 1 H choke and driven alone by an AC current, so the g1-g2
* coupling loads the driven gate, and h21 = i_drain / i_gate includes Cex and
* the gate wiring.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.param vdd=1.8

* drains at vdd - 0.7 V, AC short
vd1   d1   0    dc {vdd-0.7} ac 0
vd2   d2   0    dc {vdd-0.7} ac 0

* gate bias through chokes, AC current into each gate through an ammeter
vg1   b1   0    dc 0.6
vo2   b2   b1   dc 0
lb1   b1   n1   1
lb2   b2   n2   1
ig1   0    n1   dc 0 ac 1
ig2   0    n2   dc 0 ac 0
vm1   n1   g1   dc 0
vm2   n2   g2   dc 0

xdut  d1 d2 g1 g2 0 0 0 lna_pair

.control
set num_threads=1
save vd1#branch vd2#branch vm1#branch vm2#branch g1 g2
let ok = 1

* -----------------------------------------------------------------------------
* gate bias for 4.00 mA on each side: a coarse sweep, then a fine one
* -----------------------------------------------------------------------------
dc vg1 0.2 1.2 10m
let id1 = -i(vd1)
let id2 = -i(vd2)
let vc1 = -1e99
let vc2 = -1e99
meas dc vc1 find v(g1) when id1=4m
meas dc vc2 find v(g2) when id2=4m
if vc1 < -1e98
  echo ERROR no gate voltage in 0.2 to 1.2 V gives 4 mA in M1
  let ok = 0
end
if vc2 < -1e98
  echo ERROR no gate voltage in 0.2 to 1.2 V gives 4 mA in M2
  let ok = 0
end

if ok > 0
  let vlo = min(vc1, vc2) - 10m
  let vhi = max(vc1, vc2) + 10m
  dc vg1 $&vlo $&vhi 0.2m
  let id1 = -i(vd1)
  let id2 = -i(vd2)
  let vb1 = -1e99
  let vb2 = -1e99
  meas dc vb1 find v(g1) when id1=4m
  meas dc vb2 find v(g2) when id2=4m
  if vb1 > -1e98
    set vgs1 = "$&vb1"
  else
    echo ERROR fine sweep lost the 4 mA point of M1
    let ok = 0
  end
  if vb2 > -1e98
    set vgs2 = "$&vb2"
  else
    echo ERROR fine sweep lost the 4 mA point of M2
    let ok = 0
  end
end

* -----------------------------------------------------------------------------
* hold the bias and check it
* -----------------------------------------------------------------------------
if ok > 0
  let voff = vb2 - vb1
  alter vg1 dc = $&vb1
  alter vo2 dc = $&voff
  op
  let id1_ma = -i(vd1) * 1000
  let id2_ma = -i(vd2) * 1000
  echo id1_ma = $&id1_ma
  echo id2_ma = $&id2_ma
  if abs(id1_ma - 4) > 0.02
    echo ERROR M1 carries $&id1_ma mA, not 4.00 mA
    let ok = 0
  end
  if abs(id2_ma - 4) > 0.02
    echo ERROR M2 carries $&id2_ma mA, not 4.00 mA
    let ok = 0
  end
end

* -----------------------------------------------------------------------------
* current gain of each side, the other side's AC source off
* -----------------------------------------------------------------------------
if ok > 0
  ac dec 50 100meg 20g
  let h1db = db(i(vd1) / i(vm1))
  let f1 = -1e99
  if h1db[0] > 0
    meas ac f1 when h1db=0 fall=1
  end
  if f1 > 0
    let ft = f1 / 1e9
    set ft1 = "$&ft"
  else
    echo ERROR M1 current gain does not fall to 1 between 100 MHz and 20 GHz
    let ok = 0
  end
end

if ok > 0
  alter ig1 acmag = 0
  alter ig2 acmag = 1
  ac dec 50 100meg 20g
  let h2db = db(i(vd2) / i(vm2))
  let f2 = -1e99
  if h2db[0] > 0
    meas ac f2 when h2db=0 fall=1
  end
  if f2 > 0
    let ft = f2 / 1e9
    set ft2 = "$&ft"
  else
    echo ERROR M2 current gain does not fall to 1 between 100 MHz and 20 GHz
    let ok = 0
  end
end

* -----------------------------------------------------------------------------
* figures, kept in variables because each analysis starts a plot of its own
* -----------------------------------------------------------------------------
if ok > 0
  let ft1_ghz = $ft1
  let ft2_ghz = $ft2
  let vgs1_v = $vgs1
  let vgs2_v = $vgs2
  if ft1_ghz < ft2_ghz
    let ft_ghz = ft1_ghz
    let vgs_v = vgs1_v
  else
    let ft_ghz = ft2_ghz
    let vgs_v = vgs2_v
  end
  echo ft_ghz = $&ft_ghz
  echo ft1_ghz = $&ft1_ghz
  echo ft2_ghz = $&ft2_ghz
  echo vgs_v = $&vgs_v
  echo vgs1_v = $&vgs1_v
  echo vgs2_v = $&vgs2_v
end
.endc
.end
