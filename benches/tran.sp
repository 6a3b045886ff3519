* Ugaro transient testbench: Dicke toggling under a 1.4 GHz tone
* =============================================================================
* tran.sp    Dicke transient, tone gain and supply power
* =============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice
.param vdd=1.8

* supplies and static trim at code 8
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u
vt0    tk0    0      0
rt0    tk0    trim0  100
vt1    tk1    0      0
rt1    tk1    trim1  100
vt2    tk2    0      0
rt2    tk2    trim2  100
vt3    tk3    0      {vdd}
rt3    tk3    trim3  100

* 10 MHz bench clock from a 200 ohm driver with 1 ns edges, reference when high
vdk    dk     0      pulse(0 {vdd} 50n 1n 1n 49n 100n)
rdk    dk     dicke  200

* hot set in the antenna half-periods, so it acts from the Dicke edges at
* 250 ns (on) and 300 ns (off); 300 to 350 ns is the antenna state with hot high
vhot   hk     0      pulse(0 {vdd} 225n 1n 1n 99n 1)
rhot   hk     hot    200
ven    ek     0      {vdd}
ren    ek     en     100

* -40 dBm available from 50 ohm at 1.4 GHz, 6.325 mV EMF peak
vs     src    0      sin(0 6.3246m 1.4g)
rsrc   src    pad    50

* second pad on a matched source, ext low
vxk    xk     0      0
rxk    xk     ext    100
rpad2  pad2   0      50

xdut   pad pad2 outp outn vdd 0 ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro
clp    outp   0      0.3p
cln    outn   0      0.3p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=10
save outp outn vdd#branch dicke @r.xdut.xin.rw_inj[i]
* Gear integration: with the trapezoidal rule the schematic's trim pins
* diverge at the Dicke edge at 200 ns (trim3 from -7.7 to 2.9 V in 0.01 ps
* steps) and the run stalls there. On the extracted macro at tt Gear moves
* the tone gain by 0.007 dB and the contrast by 0.004 dB.
option method=gear
tran 10p 350n 0 10p

* supply power over the two settled periods, bench bias source included, and
* over the antenna, reference and hot half-periods
let supply = -@vdd[dc]*i(vdd)
meas tran power_w avg supply from=100n to=300n
let power_mw = power_w*1000
print power_mw

linearize v(outp) v(outn) v(dicke) vdd#branch @r.xdut.xin.rw_inj[i]
let supply = -@vdd[dc]*vdd#branch
wrdata tran.txt v(outp)-v(outn) v(dicke) supply

* injector's current into p2 through its branch from the p2 bar
let i_inj = -@r.xdut.xin.rw_inj[i]
wrdata inj.txt i_inj
.endc
.end
