* Ugaro external reference switch bench: capacitance at p2 and R_on of S_x
* =============================================================================
* extsw.sp    ext_sw off at p2 and on from px to p2, 1.3 to 1.5 GHz
* =============================================================================
* xq is the gated ext from mode_ctl, so ext low with en high is xq low with
* the supply up. p2 sits at 0 V DC through 50 ohm and px on 0.35 pF to vss.
* Both ports reach the cell through the wiring resistors of the drawn metal,
* and vsense between p2 and its resistor carries the current into the cell.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ext_sw.spice
.include ../spice/wiring_ext_sw.spice
.param vdd=1.8

* supply and the gated ext
vdd    vdd    0      {vdd}
vxq    xq     0      0

* p2 driven through 50 ohm, px on its load; iinj injects at px for R_on
vp2    src    0      dc 0 ac 1
rp2    src    p2     50
vsense p2     p2s    0
rw_p2  p2s    p2w    {rext_p2}
cpx    px     0      0.35p
iinj   0      px     dc 0 ac 0
rw_px  px     pxw    {rext_px}
xdut   pxw p2w xq vdd 0 ext_sw

.control
set num_threads=1
save p2 px vsense#branch
let vhigh = @vdd[dc]
let unset = -1e30

* ext low: Im(Y)/omega at p2 at 1.4 GHz
ac lin 21 1.3g 1.5g
let cap_band = imag(i(vsense) / v(p2)) / (2 * pi * frequency) * 1e15
let cap_p2_ff = unset
meas ac cap_p2_ff find cap_band at=1.4g

* ext high: current into px, Re of (v(px) - v(p2)) over the switch current
alter vxq dc = $&vhigh
alter vp2 acmag = 0
alter iinj acmag = 1
ac lin 21 1.3g 1.5g
let ron_band = real((v(px) - v(p2)) / (-i(vsense)))
let ron_ohm = unset
meas ac ron_ohm max ron_band

* a meas that fails leaves its figure at unset, which is never printed;
* the capacitance stays in the first plot, ac1
let cap_p2_ff = ac1.cap_p2_ff
if cap_p2_ff gt unset
  echo cap_p2_ff = $&cap_p2_ff
else
  echo ERROR the capacitance measure at p2 failed
end
if ron_ohm gt unset
  echo ron_ohm = $&ron_ohm
else
  echo ERROR the R_on measure from px to p2 failed
end
.endc
.end
