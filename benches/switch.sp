* Ugaro Dicke switch bench: on-resistance of M_ant and M_ref
* =============================================================================
* switch.sp    R_on of each switch by AC current injection over the band
* =============================================================================
* The on end carries no load of its own, so the figure is the switch's alone,
* with C_ant and the off switch still on the cell.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/wiring.spice
.param vdd=1.8

* supply, and dicke through 200 ohm
vdd    vdd    0      {vdd}
vdk    dk     0      0
rdk    dk     dicke  200

* 50 ohm antenna at p1, R_ref at p2
vant   ant    0      dc 0
rant   ant    p1     50
rref   p2     0      1g

* current injection into each end
iinj1  0      p1     dc 0 ac 0
iinj2  0      p2     dc 0 ac 1

* wiring resistance of the switch path
rw1    p1     p1w    {rswitch}
rw2    p2     p2w    {rswitch}
xdut   p1w p2w dicke vdd 0 dicke_sw

.control
set num_threads=1
save p1 p2
let vhigh = @vdd[dc]

* antenna state: dicke low, M_ref on, current into p2, p1 on the antenna
ac lin 21 1.3g 1.5g
let rref_band = real(v(p2))
let ron_ref_ohm = -1
meas ac ron_ref_ohm max rref_band
let ok_ref = ron_ref_ohm gt 0

* reference state: dicke high, M_ant on, current into p1, p2 on R_ref
alter vdk dc = $&vhigh
alter rant r = 1g
alter rref r = 50
alter iinj1 acmag = 1
alter iinj2 acmag = 0
ac lin 21 1.3g 1.5g
let rant_band = real(v(p1))
let ron_ant_ohm = -1
meas ac ron_ant_ohm max rant_band
let ok_ant = ron_ant_ohm gt 0

* each meas checked: one that fails is left at the -1 it was given (or at
* 0), so only positive values are printed. The antenna state's figures stay
* in its own plot, ac1.
let ron_ref_ohm = ac1.ron_ref_ohm
let ok_ref = ac1.ok_ref
if ok_ref and ok_ant
  if ron_ant_ohm gt ron_ref_ohm
    let ron_ohm = ron_ant_ohm
  else
    let ron_ohm = ron_ref_ohm
  end
  print ron_ohm ron_ant_ohm ron_ref_ohm
else
  echo "switch: a meas failed (ron_ant ok = $&ok_ant, ron_ref ok = $&ok_ref), no figure printed"
end
.endc
.end
