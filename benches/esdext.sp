* Ugaro second pad ESD testbench: zaps and capacitance at px
* =============================================================================
* esdext.sp    esd_ext alone under +-1 A, and its capacitance at px
* =============================================================================
* Two copies of the cell. xzap takes the zaps with vdd floating and vss at
* 0 V, xcap sits at px = 0 V DC with vdd at the corner's supply for the
* capacitance. Both reach their ports through the drawn wiring and the kit's
* 1.1101 ohm per unit, which the extraction leaves out.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/esd_ext.spice
.include ../spice/wiring_esd_ext.spice
.param vdd=1.8

* zap: 1 A source with 10 kohm output resistance
* Only junction leakage holds the floating vdd at DC. The 100 Mohm keeps its
* operating point defined and carries under 40 nA during a zap.
izap   0      px     pulse(0 1 5n 10n 10n 150n 1)
rzap   px     0      10k
rup    px     up     {rext_up}
rdown  px     down   {rext_down}
rsrc   source 0      {rext_clamp}
rret   ground 0      {rext_vss_return}
rvdd   vdd    0      100meg
xzap   up down vdd source ground esd_ext

* capacitance: px at 0 V DC, vdd at the corner's supply
vsup   supply 0      {vdd}
vpx    pxc    0      dc 0 ac 1
rcup   pxc    upc    {rext_up}
rcdown pxc    downc  {rext_down}
rcsrc  sourcec 0     {rext_clamp}
rcret  groundc 0     {rext_vss_return}
xcap   upc downc supply sourcec groundc esd_ext

.control
set num_threads=1
save px vpx#branch

* The clamp turns on within a nanosecond of the positive edge, and the peak
* can sit in that interval, so that zap is stepped at 20 ps.
tran 0.02n 175n 0 0.02n
let vpos = -1e99
meas tran vpos max v(px)
if vpos > -1e98
  echo vpos_v = $&vpos
else
  echo ERROR the +1 A peak measure failed
end

alter izap pulse = [ 0 -1 5n 10n 10n 150n 1 ]
tran 0.1n 175n
let vmin = 1e99
meas tran vmin min v(px)
if vmin < 1e98
  let vneg = -vmin
  echo vneg_abs_v = $&vneg
else
  echo ERROR the -1 A excursion measure failed
end

ac lin 41 1.3g 1.5g
let cpx_ff = imag(-i(vpx)) / (2 * pi * frequency) * 1e15
let cmax = -1
meas ac cmax max cpx_ff
if cmax > 0
  echo cap_px_ff = $&cmax
else
  echo ERROR the capacitance at px measure failed
end
.endc
.end
