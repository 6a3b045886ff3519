* Ugaro bias testbench: pair current and mirror headroom
* =============================================================================
* bias.sp    Operating point of the LNA bias chain
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* supplies and controls, antenna state, trim at code 8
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

* matched antenna
rsrc   pad    0      50

* second pad on a matched source, ext low
vxk    xk     0      0
rxk    xk     ext    100
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
op

* pair current through the source coils
let pair1_ma = l.xdut.xamp.xlna.xls1.lcoil#branch * 1000
let pair2_ma = l.xdut.xamp.xlna.xls2.lcoil#branch * 1000
let replica_ua = @m.xdut.xamp.xlna.xcasc.xmrep.msky130_fd_pr__nfet_01v8[id] * 1e6
let ratio = pair1_ma * 1000 / replica_ua

* replica against the pair drain
let d1_v = v(xdut.xamp.xlna.d1)
let replica_vds_v = v(xdut.xamp.xlna.xcasc.vbias)

* mirror headroom above Vdsat
let m10_margin_v = @m.xdut.xamp.xbuf.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xbuf.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let m12_margin_v = abs(@m.xdut.xamp.xbuf.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xbuf.xm12.msky130_fd_pr__pfet_01v8[vdsat])
let supply_ma = -i(vdd) * 1000

echo pair1_ma = $&pair1_ma
echo pair2_ma = $&pair2_ma
echo replica_ua = $&replica_ua
echo ratio = $&ratio
echo d1_v = $&d1_v
echo replica_vds_v = $&replica_vds_v
echo m10_margin_v = $&m10_margin_v
echo m12_margin_v = $&m12_margin_v
echo supply_ma = $&supply_ma
.endc
.end
