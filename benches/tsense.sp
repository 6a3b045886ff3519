* Ugaro tsense cell testbench: calibrated error
* =============================================================================
* tsense.sp    Temperature sensor error over 0 to 85 C
* =============================================================================
* The mismatch samples of the calibrated_error row run this deck alone, so
* it holds only the calibration point and the error sweep; the slope, the
* range and the supply change are in benches/tsdyn.sp, which runs once a
* corner.
*
* The temperature is swept inside the deck at the corner's process and
* supply, so the corner's own temperature is one point of the sweep. The
* 27 C reading calibrates a line through 0 K, and the error is the largest
* magnitude of T_est - T over 0 to 85 C in 5 K steps.
*
* The sweeps need a tight reltol: at the default the emitter voltages step
* by tens of microvolts between sweep points, which reads as up to 0.1 K.
* abstol stays at its default, since 1e-15 leaves the sweep unconverged in
* the HSPICE compatibility mode that sign-off runs in. Each temperature
* point costs a full operating point in that mode, so the sweeps use 5 K
* steps.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tsense.spice
.param vdd=1.8

* supply, enable and load
vdd    vdd    0      {vdd}
xdut   tout   vdd    vdd    0      tsense
cl     tout   0      10p
rl     tout   0      1meg

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Calibrated error at the corner's supply, 0 to 85 C in 5 K steps
* ---------------------------------------------------------------------------
option reltol=1e-6
save tout
dc temp 27 27 1
let calibration = v(tout)
set calibration = "$&calibration"
dc temp 0 85 5
let reading = v(tout)
let kelvin = 273.15 + 5 * vector(18)
let error = 300.15 * reading / $calibration - kelvin
let error_k = vecmax(abs(error))
echo error_k = $&error_k
let err_0_k = error[0]
echo err_0_k = $&err_0_k
let err_5_k = error[1]
echo err_5_k = $&err_5_k
let err_10_k = error[2]
echo err_10_k = $&err_10_k
let err_15_k = error[3]
echo err_15_k = $&err_15_k
let err_20_k = error[4]
echo err_20_k = $&err_20_k
let err_25_k = error[5]
echo err_25_k = $&err_25_k
let err_30_k = error[6]
echo err_30_k = $&err_30_k
let err_35_k = error[7]
echo err_35_k = $&err_35_k
let err_40_k = error[8]
echo err_40_k = $&err_40_k
let err_45_k = error[9]
echo err_45_k = $&err_45_k
let err_50_k = error[10]
echo err_50_k = $&err_50_k
let err_55_k = error[11]
echo err_55_k = $&err_55_k
let err_60_k = error[12]
echo err_60_k = $&err_60_k
let err_65_k = error[13]
echo err_65_k = $&err_65_k
let err_70_k = error[14]
echo err_70_k = $&err_70_k
let err_75_k = error[15]
echo err_75_k = $&err_75_k
let err_80_k = error[16]
echo err_80_k = $&err_80_k
let err_85_k = error[17]
echo err_85_k = $&err_85_k

.endc
.end
