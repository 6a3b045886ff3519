* Ugaro ESD cell leakage testbench
* =============================================================================
* leakage.sp    Supply current of the powered ESD cell, pad at 0 V
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/wiring_esd_pad.spice
.param vdd=1.8

vdd    vdd    0      {vdd}
rpad   pad    0      50

* the cell's ports reach the pad and the rails as in the macro
rup    pad    up     {resd_up}
rdown  pad    down   {resd_down}
rsrc   source 0      {resd_clamp}
rret   ground 0      {r_vss_return}
xesd   up down vdd source ground esd_pad

.control
set num_threads=1
save vdd#branch

* A transient after the operating point, so a failed one shows as drift
tran 10n 2u
let supply_na = -i(vdd) * 1e9
let leak_na = -1
meas tran leak_na avg supply_na from=1.5u to=2u
if leak_na < 0
  echo ERROR leakage measure failed
end
.endc
.end
