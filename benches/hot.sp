* Ugaro hot reference testbench: noise steps of the hot and ext states
* =============================================================================
* hot.sp    Hot and ext noise steps over supply and temperature, and leaks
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

* 50 ohm at the pad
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

* The source noise share is taken at 290 K by dtemp, as in the noise bench;
* P_ref and P_hot are taken with the pad's load at the die temperature.
if $?temp
  let offset = 16.85 - $temp
else
  let offset = 16.85 - 27
end

* corner supply: source share, leak, reference and hot states
let vcorner = @vdd[dc]
alter rsrc dtemp = $&offset
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata hot_source_corner.txt onoise_spectrum onoise_rsrc
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_leak_ant.txt onoise_rpad2 die_c
alter vhot dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_leak_corner.txt onoise_spectrum
alter rsrc dtemp = 0
alter vdk dc = $&vcorner
alter vhot dc = 0
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata hot_reference_corner.txt onoise_spectrum
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_leak_reference.txt onoise_rpad2 die_c
alter vhot dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata hot_hot_corner.txt onoise_spectrum
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_leak_hot.txt onoise_rpad2 die_c

* ext state, with and without hot; pad2's source stays at the die
* temperature, and its share is written with that temperature
alter vxk dc = $&vcorner
alter vhot dc = 0
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_ext_corner.txt onoise_spectrum onoise_rpad2 die_c
alter vhot dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata ext_hot_corner.txt onoise_spectrum
alter vxk dc = 0

* the supply's ends at the corner's process and temperature
alterparam vdd=1.71
reset
alter rsrc dtemp = $&offset
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata hot_source_low.txt onoise_spectrum onoise_rsrc
alter rsrc dtemp = 0
alter vdk dc = 1.71
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_reference_low.txt onoise_spectrum
alter vhot dc = 1.71
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_hot_low.txt onoise_spectrum

alterparam vdd=1.89
reset
alter rsrc dtemp = $&offset
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
wrdata hot_source_high.txt onoise_spectrum onoise_rsrc
alter rsrc dtemp = 0
alter vdk dc = 1.89
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_reference_high.txt onoise_spectrum
alter vhot dc = 1.89
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_hot_high.txt onoise_spectrum

* the corner's process and supply at 0 and 85 C
* option temp must follow each reset, which restores the corner's own
* temperature. The die temperature that the devices see is written beside
* the source share, so that the post can check that it really changed.
alterparam vdd=$&vcorner
reset
option temp=0
alter rsrc dtemp = 16.85
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata hot_source_cold.txt onoise_spectrum onoise_rsrc die_c
alter rsrc dtemp = 0
alter vdk dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_reference_cold.txt onoise_spectrum
alter vhot dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_hot_cold.txt onoise_spectrum
alter vhot dc = 0
alter vxk dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_ext_cold.txt onoise_spectrum onoise_rpad2 die_c
alter vxk dc = 0

alterparam vdd=$&vcorner
reset
option temp=85
alter rsrc dtemp = -68.15
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata hot_source_warm.txt onoise_spectrum onoise_rsrc die_c
alter rsrc dtemp = 0
alter vdk dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_reference_warm.txt onoise_spectrum
alter vhot dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g
setplot previous
wrdata hot_hot_warm.txt onoise_spectrum
alter vhot dc = 0
alter vxk dc = $&vcorner
noise v(outp,outn) vs lin 21 1.3g 1.5g 1
setplot previous
let die_c = onoise_spectrum * 0 + @rdk[temp]
wrdata ext_ext_warm.txt onoise_spectrum onoise_rpad2 die_c
alter vxk dc = 0

* DC step at p2 between the reference and hot states, corner supply and
* temperature
alterparam vdd=$&vcorner
reset
alter vdk dc = $&vcorner
op
let p2_reference = v(xdut.xin.p2)
set p2_reference = "$&p2_reference"
alter vhot dc = $&vcorner
op
let p2_step_mv = (v(xdut.xin.p2) - $p2_reference) * 1e3
echo p2_step_mv = $&p2_step_mv
.endc
.end
