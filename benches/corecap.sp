* Ugaro core testbench: capacitance at the pad and p2 pins
* =============================================================================
* corecap.sp    Im(Y)/omega of ugaro_core at its pad and p2 pins
* =============================================================================
* The core stands alone, so its balun, coil and tank pins are open.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ugaro_core.spice
.include ../spice/leaves.spice
.param vdd=1.8

* supply, and the bias current that the macro sinks
vdd    vdd    0      {vdd}
iib    vdd    ibias  dc 100u

* mode and trim pins: antenna state, en high, hot low, code 8
vdicke dicke  0      0
ven    en     0      {vdd}
vhot   hot    0      0
vext   ext    0      0
vt0    trim0  0      0
vt1    trim1  0      0
vt2    trim2  0      0
vt3    trim3  0      {vdd}

* pad at 0 V DC with ac 1, p2 open until its own run, pad2 on its source
vpad   pad    0      dc 0 ac 1
ip2    0      p2     dc 0 ac 0
rpad2  pad2   0      50

* output loads
cldp   outp   0      0.3p
cldn   outn   0      0.3p

* The pair's gates reach ct only through the balun's secondary, which is
* outside the core, so they get 1 Gohm to vss for a DC path. They then sit
* at 0 V with the pair off, which the pad and p2 do not see.
rg1    g1     0      1g
rg2    g2     0      1g

xdut   pad pad2 p2 g1 g2 ct src1 src2 d1 d2 o1 o2 outp outn vdd 0 ibias dicke hot ext en
+ trim0 trim1 trim2 trim3 ugaro_core

.control
set num_threads=1
save vpad#branch p2
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"

* -----------------------------------------------------------------------------
* Pad pin, antenna state
* -----------------------------------------------------------------------------
ac lin 41 1.3g 1.5g
let cpad = imag(-i(vpad)) / (2 * pi * frequency) * 1e15
let cmax_pad = -1
let cmid_pad = -1
meas ac cmax_pad max cpad
meas ac cmid_pad find cpad at=1.4g
if cmax_pad > 0
  echo c_pad_ff = $&cmax_pad
else
  echo ERROR the pad capacitance measure failed
end
set cend_pad = "$&cmid_pad"
if cmid_pad > 0
  echo cend_pad_ff = $&cmid_pad
else
  echo ERROR the pad capacitance at 1.4 GHz measure failed
end

* -----------------------------------------------------------------------------
* p2 pin, reference state, pad held at 0 V
* -----------------------------------------------------------------------------
* ip2 drives 1 A into p2, so 1 / v(p2) is the whole admittance there. Its DC
* current is zero, so p2 sits at 0 V through R_ref.
alter vdicke dc = $vhigh
alter vpad ac = 0
alter ip2 ac = 1
ac lin 41 1.3g 1.5g
let cp2 = imag(1 / v(p2)) / (2 * pi * frequency) * 1e15
let cmid_p2 = -1
meas ac cmid_p2 find cp2 at=1.4g
if cmid_p2 > 0
  echo cend_p2_ff = $&cmid_p2
else
  echo ERROR the p2 capacitance at 1.4 GHz measure failed
end
if $cend_pad > 0 and cmid_p2 > 0
  let cdiff = $cend_pad - cmid_p2
  echo cend_diff_ff = $&cdiff
else
  echo ERROR the difference of the ends has no pad measure to rest on
end
.endc
.end
