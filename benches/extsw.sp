* Ugaro external reference switch bench: capacitance at p2, R_on of S_x and S_sh, capacitance at px
* =============================================================================
* extsw.sp    ext_sw off at p2, S_sh px to vss, S_x on, 1.3 to 1.5 GHz
* =============================================================================
* xq is the gated ext from mode_ctl, so ext low with en high is xq low with
* the supply up. p2 sits at 0 V DC through 50 ohm and px on 0.35 pF to vss.
* Every port reaches the cell through the wiring resistors of the drawn
* metal. vsense between p2 and its resistor carries the current into the
* cell at p2, and vspx the current into the cell at px.
*
* The kit's nfet_01v8 moves its channel charge between drain and source
* with the sign of Vds, so at Vds = 0 an off switch's capacitance at p2
* steps by up to 7 fF (ss_hot) between p2 a microvolt above px and a
* microvolt below. The capacitance at p2 and at px is therefore taken with p2 at
* +1 uV and at -1 uV DC, and the larger of the two is printed.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ext_sw.spice
.include ../spice/wiring_ext_sw.spice
.param vdd=1.8

* supply and the gated ext
vdd    vdd    0      {vdd}
vxq    xq     0      0

* p2 driven through 50 ohm, px on its load; iinj injects at px for R_on
* and R_sh
vp2    src    0      dc 1u ac 1
rp2    src    p2     50
vsense p2     p2s    0
rw_p2  p2s    p2w    {rext_p2}
cpx    px     0      0.35p
iinj   0      px     dc 0 ac 0
vspx   px     pxs    0
rw_px  pxs    pxw    {rext_px}
rw_vss vssw   0      {rext_vss}
xdut   pxw p2w xq vdd vssw ext_sw

.control
set num_threads=1
save p2 px pxs vsense#branch vspx#branch
let vhigh = @vdd[dc]
let unset = -1e30
let limit = 1e29

* ext low, p2 above and then below px: Im(Y)/omega at p2 at 1.4 GHz
ac lin 21 1.3g 1.5g
let cap_band = imag(i(vsense) / v(p2)) / (2 * pi * frequency) * 1e15
let cap_above = unset
meas ac cap_above find cap_band at=1.4g
alter vp2 dc = -1u
ac lin 21 1.3g 1.5g
let cap_band = imag(i(vsense) / v(p2)) / (2 * pi * frequency) * 1e15
let cap_below = unset
meas ac cap_below find cap_band at=1.4g

* ext low: R_sh, the real part of the cell's impedance from px to vss,
* as 1 / Re(Y) at px
alter vp2 acmag = 0
alter iinj acmag = 1
ac lin 21 1.3g 1.5g
let rsh_band = 1 / real(i(vspx) / v(pxs))
let rsh_ohm = unset
meas ac rsh_ohm max rsh_band

* ext high: current into px, Re of (v(px) - v(p2)) over the switch
* current, and Im(Y)/omega at px, p2 below and then above px
alter vxq dc = $&vhigh
ac lin 21 1.3g 1.5g
let ron_band = real((v(px) - v(p2)) / (-i(vsense)))
let ron_ohm = unset
meas ac ron_ohm max ron_band
let cpx_band = imag(i(vspx) / v(pxs)) / (2 * pi * frequency) * 1e15
let cpx_below = unset
meas ac cpx_below find cpx_band at=1.4g
alter vp2 dc = 1u
ac lin 21 1.3g 1.5g
let cpx_band = imag(i(vspx) / v(pxs)) / (2 * pi * frequency) * 1e15
let cpx_above = unset
meas ac cpx_above find cpx_band at=1.4g

* a meas that fails leaves its figure at unset, which is never printed
let cap_above = ac1.cap_above
let cap_below = ac2.cap_below
let rsh_ohm = ac3.rsh_ohm
let ron_ohm = ac4.ron_ohm
let cpx_below = ac4.cpx_below
if cap_above gt unset and cap_below gt unset
  let cap_p2_ff = cap_above
  if cap_below gt cap_above
    let cap_p2_ff = cap_below
  end
  echo cap_p2_ff = $&cap_p2_ff
else
  echo ERROR the capacitance measure at p2 failed
end
if ron_ohm gt unset
  echo ron_ohm = $&ron_ohm
else
  echo ERROR the R_on measure from px to p2 failed
end
if rsh_ohm gt unset and rsh_ohm lt limit
  echo rsh_ohm = $&rsh_ohm
else
  echo ERROR the R_sh measure from px to vss failed
end
if cpx_below gt unset and cpx_above gt unset
  let cap_px_ff = cpx_above
  if cpx_below gt cpx_above
    let cap_px_ff = cpx_below
  end
  echo cap_px_ff = $&cap_px_ff
else
  echo ERROR the capacitance measure at px failed
end
.endc
.end
