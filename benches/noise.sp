* Ugaro noise testbench: noise figure from the pad
* =============================================================================
* noise.sp    Antenna-state noise figure, source at 290 K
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

* 50 ohm antenna
vs     src    0      dc 0 ac 1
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
set sqrnoise
set wr_vecnames
set wr_singlescale
set numdgt=10

* The source must make noise as at 290 K whatever the die temperature. A temp
* on the resistor does not set its noise temperature in ngspice, dtemp does.
* A deck with no .temp runs at the default 27 C.
if $?temp
  let offset = 16.85 - $temp
else
  let offset = 16.85 - 27
end
alter rsrc dtemp = $&offset

* antenna state, the figure
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum onoise_rsrc
set filetype=ascii
write noise_devices.raw

* reference state, output noise only
let vhigh = @vdd[dc]
alter vdk dc = $&vhigh
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata noise_ref.txt onoise_spectrum
.endc
.end
