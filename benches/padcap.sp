* Ugaro ESD cell testbench: capacitance at the pad node
* =============================================================================
* padcap.sp    Im(Y)/omega of esd_pad at its pad node, 1.3 to 1.5 GHz
* =============================================================================
* The bond pad is left out. The pad node sits at 0 V DC and vdd at the
* corner's supply, and the cell's ports reach them through the series
* resistors of the macro.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/wiring_esd_pad.spice
.param vdd=1.8

* supply, and the pad node driven at 0 V DC
vdd    vdd    0      {vdd}
vpad   pad    0      dc 0 ac 1

* zap-path resistance of the drawn cell and the kit's _esd units
rup    pad    up     {resd_up}
rdown  pad    down   {resd_down}
rsrc   source 0      {resd_clamp}
rret   ground 0      {r_vss_return}
xdut   up down vdd source ground esd_pad

.control
set num_threads=1
save vpad#branch

ac lin 41 1.3g 1.5g
let cpad_ff = imag(-i(vpad)) / (2 * pi * frequency) * 1e15
let cmax = -1
meas ac cmax max cpad_ff
if cmax > 0
  echo c_pad_ff = $&cmax
else
  echo ERROR the pad capacitance measure failed
end
.endc
.end
