* Ugaro stability testbench: mixed-mode Rollett K in every state
* =============================================================================
* stability.sp    Pad and pad2 to differential output two-ports
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* supplies and controls, trim at code 8
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u
vdk    dk     0      0
rdk    dk     dicke  100
vhot   hk     0      0
rhot   hk     hot    100
ven    ek     0      {vdd}
ren    ek     en     100
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
vt3    tk3    0      {vdd}
rt3    tk3    trim3  100

* port 1 at the pad, port 2 differential across the loads
ipad   0      pad    dc 0 ac 1
iposp  0      outp   dc 0 ac 0
ioutn  outn   0      dc 0 ac 0

* second pad on a matched source, ext low; in the ext state pad2 is port 1
* and the antenna pad sits on its source
vxk    xk     0      0
rxk    xk     ext    100
rpad2  pad2   0      50
ipad2  0      pad2   dc 0 ac 0
rpad   pad    0      1e12

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10
save pad pad2 outp outn
let vhigh = @vdd[dc]

* antenna state
ac dec 400 10meg 10g
wrdata ant_port1.txt v(pad) v(outp)-v(outn)
alter ipad acmag = 0
alter iposp acmag = 1
alter ioutn acmag = 1
ac dec 400 10meg 10g
wrdata ant_port2.txt v(pad) v(outp)-v(outn)

* reference state
alter vdk dc = $&vhigh
ac dec 400 10meg 10g
wrdata ref_port2.txt v(pad) v(outp)-v(outn)
alter ipad acmag = 1
alter iposp acmag = 0
alter ioutn acmag = 0
ac dec 400 10meg 10g
wrdata ref_port1.txt v(pad) v(outp)-v(outn)

* ext state from pad2
alter vxk dc = $&vhigh
alter rpad2 r = 1e12
alter rpad r = 50
alter ipad acmag = 0
alter ipad2 acmag = 1
ac dec 400 10meg 10g
wrdata ext_port1.txt v(pad2) v(outp)-v(outn)
alter ipad2 acmag = 0
alter iposp acmag = 1
alter ioutn acmag = 1
ac dec 400 10meg 10g
wrdata ext_port2.txt v(pad2) v(outp)-v(outn)
.endc
.end
