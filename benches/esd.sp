Ugaro pad ESD zap, unpowered macro, positive peak
* ==============================================================
*  esd.sp    Pad's peak under a +1 A zap, macro unpowered
* ==============================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice

xdut pad pad2 outp outn vdd vss ibias dicke hot ext en trim0 trim1 trim2 trim3 ugaro

* Supplies
vvss    vss     0      0
* Only junction leakage holds the floating vdd at DC. The 100 Mohm keeps
* its operating point defined and carries under 40 nA during the zap.
rvdd    vdd     vss    100meg

* Control pins and output loads
* dicke, en, hot and ext are held low through 10 kohm and vtk sets the four
* trim bits; pad2 is left open.
vtk     tk      vss    0
ribias  ibias   vss    10k
rdicke  dicke   vss    10k
ren     en      vss    10k
rhot    hot     vss    10k
rtrim0  trim0   tk     10k
rtrim1  trim1   tk     10k
rtrim2  trim2   tk     10k
rtrim3  trim3   tk     10k
rext    ext     vss    10k
rpad2   pad2    vss    10meg
coutp   outp    vss    0.3p
coutn   outn    vss    0.3p

* Zap source, 1 A with 10 kohm output resistance
izap    vss     pad    pulse(0 1 5n 10n 10n 150n 1)
rzap    pad     vss    10k

.control
set num_threads=1
save pad

* States: the unpowered macro with trim code 0 and 15 (d0t0, d0t15), the
* same two states and peak as the current split's bench reads.
* The clamp turns on within a nanosecond of the edge and the peak can sit in
* that interval, so the zap is stepped at 20 ps. The run ends at 175 ns,
* where the zap's falling edge ends.
* This bench keeps the kit's pw2nd card as it is. The +1 A zap takes no
* pw2nd unit to the card's charge step at 0.1 V forward: the split's bench,
* with its copy of the card, reads the same peak (3.5780 V at ss_hot, C_ant
* 16.5 x 19.2 um) and every other +1 A figure as the kit's card to the sixth
* digit.
let vpad_peak_v = -1e99
let found = 0
foreach code 0 15
  let tk = 0
  if $code = 15
    let tk = 1.8
  end
  alter vtk dc = $&tk
  tran 0.02n 175n 0 0.02n
  let vpad_peak_d0t{$code} = -1e99
  meas tran vpad_peak_d0t{$code} max v(pad)
  let value = vpad_peak_d0t{$code}
  if value > -1e98
    echo vpad_peak_d0t{$code} = $&value
    let found = found + 1
    if value > vpad_peak_v
      let vpad_peak_v = value
    end
  else
    echo ERROR vpad_peak_d0t{$code} measure failed
  end
end
if found = 2
  echo vpad_peak_v = $&vpad_peak_v
else
  echo ERROR vpad_peak_v measure failed
end
.endc

.end
