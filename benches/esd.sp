Ugaro pad ESD zap, unpowered macro
* ==============================================================
*  esd.sp    Pad ESD zap, +1 A and -1 A, vdd floating
* ==============================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/ugaro.spice

xdut pad outp outn vdd vss ibias dicke hot en trim0 trim1 trim2 trim3 ugaro

* Supplies
vvss    vss     0      0
* Only junction leakage holds the floating vdd at DC. The 100 Mohm keeps
* its operating point defined and carries under 40 nA during the zap.
rvdd    vdd     vss    100meg

* Control pins and output loads
ribias  ibias   vss    10k
rdicke  dicke   vss    10k
rhot    hot     vss    10k
ren     en      vss    10k
rtrim0  trim0   vss    10k
rtrim1  trim1   vss    10k
rtrim2  trim2   vss    10k
rtrim3  trim3   vss    10k
coutp   outp    vss    0.3p
coutn   outn    vss    0.3p

* Zap source, 1 A with 10 kohm output resistance
izap    vss     pad    pulse(0 1 5n 10n 10n 150n 1)
rzap    pad     vss    10k

.control
set num_threads=1
save pad vdd

* Positive zap
* The clamp turns on within a nanosecond of the edge and the peak can sit
* in that interval, so this run is stepped at 20 ps.
tran 0.02n 180n 0 0.02n
let vpad_peak_v = -1e99
meas tran vpad_peak_v max v(pad)
if vpad_peak_v > -1e98
  echo vpad_peak_v = $&vpad_peak_v
  let vnear = vpad_peak_v - 1e-4
  let tpeak = -1
  meas tran tpeak when v(pad)=vnear rise=1
  if tpeak > 0
    let drop = v(pad) - v(vdd)
    let dup_drop_v = -1e99
    meas tran dup_drop_v find drop at=tpeak
    if dup_drop_v > -1e98
      echo dup_drop_v = $&dup_drop_v
    else
      echo ERROR dup_drop_v measure failed
    end
  else
    echo ERROR peak time measure failed
  end
else
  echo ERROR vpad_peak_v measure failed
end

* Negative zap
alter izap pulse = [ 0 -1 5n 10n 10n 150n 1 ]
tran 0.1n 180n
let vpad_neg_v = 1e99
meas tran vpad_neg_v min v(pad)
if vpad_neg_v < 1e98
  echo vpad_neg_v = $&vpad_neg_v
else
  echo ERROR vpad_neg_v measure failed
end
.endc

.end
