Ugaro pad ESD zaps, unpowered macro, current split
* ==============================================================
*  esdsplit.sp    Pad zaps of both signs and their current split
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
* vdk holds dicke, ven en, vhk hot and vtk the four trim bits; ext is held
* low and pad2 is left open. With dicke and en at 1.8 V the pins ask for the
* reference state while vdd floats, so the switch drivers wake only once
* D_up has charged vdd (a discharge in the reference state). With hot and en
* high the injector's core wakes the same way and its hot drain sits on p2
* or on its dummy load.
vdk     dk      vss    0
ven     ek      vss    0
vhk     hk      vss    0
vtk     tk      vss    0
ribias  ibias   vss    10k
rdicke  dicke   dk     10k
ren     en      ek     10k
rhot    hot     hk     10k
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
save pad vdd xdut.xin.p1w
save @r.xdut.xin.resd_up[i] @r.xdut.xin.resd_down[i] @r.xdut.xin.resd_source[i]
save @r.xdut.xin.rw_p1[i] @r.xdut.xin.rw_p2[i] @r.xdut.xin.rw_ref[i]
save l.xdut.xin.xbal.lprim#branch @r.xdut.xin.rw_inj[i]
save @r.xdut.xin.rcore_pad_strap[i] @r.xdut.xin.rcore_vss_sw[i] @r.xdut.xin.rcore_vdd_esd[i]
save xdut.xin.xinj.hd xdut.xin.xinj.x xdut.xin.xinj.hqb xdut.xin.xinj.hqd xdut.xin.xinj.vbp
save xdut.xin.xinj.vcm xdut.xin.xinj.vn xdut.xin.inj_well

echo > esd_states.txt

* Sidewall charge of the pw2nd units
* ngspice 45 writes a diode's sidewall depletion charge with the bottom
* junction's constant once the forward bias passes fcs x php, so the kit's
* pw2nd card (php 0.2, fcs left at 0.5) steps its charge at 0.1 V forward.
* One D_dn unit ramped from 0.09 to 0.11 V in 1 ns draws 230 uA at 27 C where
* its capacitance gives 0.19 uA, and with the kit's card every -1 A zap of
* the split's bench stalled 0.77 ns into its edge at esd_ext's vdd node
* (ss_hot, C_ant 16.5 x 19.2 um). Each unit's own copy of the card, which
* ngspice names UNIT:ndiode, therefore takes fcs = 0.95, which moves the step
* to 0.19 V and leaves 72 percent of it, and fc = 0.25, which brings the
* bottom junction's constant within 5 percent of the sidewall's from 0 to
* 85 C and so removes the rest. Below 0.1 V forward the copy is the kit's
* card: the same unit ramped from 0.04 to 0.06 V in 1 ns draws 0.1788 uA
* with either (the bottom junction's charge changes only above fc x pb,
* 0.17 to 0.19 V forward).
* D_dn of esd_pad, then esd_ext's, as the extraction names them
set pw2nd = ( xdut.xin.xesd.x61 xdut.xin.xesd.x132 xdut.xin.xesd.x139 xdut.xin.xesd.x224 )
set pw2nd = ( $pw2nd xdut.xin.xesdx.x164 xdut.xin.xesdx.x287 xdut.xin.xesdx.x339 xdut.xin.xesdx.x538 )
set pw2nd = ( $pw2nd xdut.xin.xesdx.x667 xdut.xin.xesdx.x865 xdut.xin.xesdx.x988 xdut.xin.xesdx.x1060 )
set pw2nd = ( $pw2nd xdut.xin.xesdx.x1370 xdut.xin.xesdx.x1381 )
foreach unit $pw2nd
  altermod $unit:ndiode fcs=0.95
  altermod $unit:ndiode fc=0.25
end

* States: dicke and en at 0 or 1.8 V with trim code 0 or 15 (d0t0 to
* d1t15), then hot and en high with dicke at 0 or 1.8 V and code 15 (h0t15,
* h1t15). The split is read 100 ns into each zap, on the pulse's flat top;
* the injector's current and its devices' voltages are the largest over the
* run.
* Both runs end at 175 ns, where the zap's falling edge ends. About 2.6 ns
* later the unpowered LNA's drains ring through 0 V, and at ss_hot in the
* reference state the time step collapses there whatever the method or step
* limit; no figure is read after the zap.
* The states are numbered because an if condition reads a word as a vector.
foreach state 0 1 2 3 4 5
  let dk = 0
  let ek = 0
  let hk = 0
  let tk = 0
  if $state = 0
    set st = d0t0
  end
  if $state = 1
    set st = d0t15
    let tk = 1.8
  end
  if $state = 2
    set st = d1t0
    let dk = 1.8
    let ek = 1.8
  end
  if $state = 3
    set st = d1t15
    let dk = 1.8
    let ek = 1.8
    let tk = 1.8
  end
  if $state = 4
    set st = h0t15
    let ek = 1.8
    let hk = 1.8
    let tk = 1.8
  end
  if $state = 5
    set st = h1t15
    let dk = 1.8
    let ek = 1.8
    let hk = 1.8
    let tk = 1.8
  end
  alter vdk dc = $&dk
  alter ven dc = $&ek
  alter vhk dc = $&hk
  alter vtk dc = $&tk

  * Positive zap
  * The clamp turns on within a nanosecond of the edge and the peak can
  * sit in that interval, so the unpowered and reference states are stepped
  * at 20 ps. The two hot states read the injector's current, which follows
  * the flat top, and their peak is only printed, so they take 0.1 ns.
  alter izap pulse = [ 0 1 5n 10n 10n 150n 1 ]
  if $state < 4
    tran 0.02n 175n 0 0.02n
  else
    tran 0.1n 175n 0 0.1n
  end
  let i_dup = @r.xdut.xin.resd_up[i]
  let i_clamp = @r.xdut.xin.resd_source[i]
  let i_primary = l.xdut.xin.xbal.lprim#branch
  let i_ant = @r.xdut.xin.rw_p1[i]
  let i_mref = @r.xdut.xin.rw_p2[i]
  let i_rref = @r.xdut.xin.rw_ref[i]
  let drop = v(pad) - v(vdd)
  * core lines: the pad strap to M_ant and the balun, the switch's vss
  * corridor, and the ESD cell's vdd line, which charges the macro's vdd
  let i_strap = abs(@r.xdut.xin.rcore_pad_strap[i])
  let i_vsw = abs(@r.xdut.xin.rcore_vss_sw[i])
  let i_vesd = abs(@r.xdut.xin.rcore_vdd_esd[i])
  * injector: current in from p2, and the largest voltage across the steering
  * pair, the fold source and the cascode, whose nodes face p2
  let i_inj = abs(@r.xdut.xin.rw_inj[i])
  let hd = v(xdut.xin.xinj.hd)
  let x = v(xdut.xin.xinj.x)
  let v_inj = abs(hd - x)
  let other = abs(hd - v(xdut.xin.xinj.hqb))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(hd - v(xdut.xin.inj_well))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.inj_well))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.hqd))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(v(vdd) - x)
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vbp))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vn))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vcm))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let vds_ant = v(xdut.xin.p1w)
  foreach figure vpad_peak vds_ant_max vdd_peak dup_drop i_dup i_clamp i_primary_pos i_ant_pos i_mref_pos i_rref_pos i_inj_pos v_inj_pos i_strap_pos i_vsw_pos i_vesd_pos
    let {$figure}_{$st} = -1e99
  end
  meas tran vpad_peak_{$st} max v(pad)
  meas tran vds_ant_max_{$st} max vds_ant
  meas tran vdd_peak_{$st} max v(vdd)
  meas tran i_dup_{$st} find i_dup at=105n
  meas tran i_clamp_{$st} find i_clamp at=105n
  meas tran i_primary_pos_{$st} find i_primary at=105n
  meas tran i_ant_pos_{$st} find i_ant at=105n
  meas tran i_mref_pos_{$st} find i_mref at=105n
  meas tran i_rref_pos_{$st} find i_rref at=105n
  meas tran i_inj_pos_{$st} max i_inj
  meas tran v_inj_pos_{$st} max v_inj
  meas tran i_strap_pos_{$st} find i_strap at=105n
  meas tran i_vsw_pos_{$st} find i_vsw at=105n
  meas tran i_vesd_pos_{$st} max i_vesd
  let vnear = vpad_peak_{$st} - 1e-4
  let tpeak = -1
  meas tran tpeak when v(pad)=vnear rise=1
  if tpeak > 0
    meas tran dup_drop_{$st} find drop at=tpeak
  end
  foreach figure vpad_peak vds_ant_max vdd_peak dup_drop i_dup i_clamp i_primary_pos i_ant_pos i_mref_pos i_rref_pos i_inj_pos v_inj_pos i_strap_pos i_vsw_pos i_vesd_pos
    let value = {$figure}_{$st}
    if value > -1e98
      echo {$figure}_{$st} = $&value
      echo {$figure}_{$st} = $&value >> esd_states.txt
    else
      echo ERROR {$figure}_{$st} measure failed
    end
  end

  * Negative zap
  * This is the run that stalled with the kit's pw2nd card. With the copy
  * it converges at 16, 18 and 20 um of C_ant at ss_hot and ss_cold, and at
  * every corner at the drawn 17.5 um. The copy with fcs alone moved no
  * figure of the recorded case by more than 0.13 percent (the injector's
  * 57 uA), and the 90 figures of the +1 A zap read the same with the kit's
  * card to their sixth digit.
  alter izap pulse = [ 0 -1 5n 10n 10n 150n 1 ]
  tran 0.1n 175n
  let i_ddn = -@r.xdut.xin.resd_down[i]
  let i_switch = -@r.xdut.xin.rw_p1[i]
  let i_primary = -l.xdut.xin.xbal.lprim#branch
  let i_mref = -@r.xdut.xin.rw_p2[i]
  let i_rref = -@r.xdut.xin.rw_ref[i]
  let i_inj = abs(@r.xdut.xin.rw_inj[i])
  let i_strap = abs(@r.xdut.xin.rcore_pad_strap[i])
  let i_vsw = abs(@r.xdut.xin.rcore_vss_sw[i])
  let hd = v(xdut.xin.xinj.hd)
  let x = v(xdut.xin.xinj.x)
  let v_inj = abs(hd - x)
  let other = abs(hd - v(xdut.xin.xinj.hqb))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(hd - v(xdut.xin.inj_well))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.inj_well))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.hqd))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(v(vdd) - x)
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vbp))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vn))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let other = abs(x - v(xdut.xin.xinj.vcm))
  let v_inj = (v_inj + other + abs(v_inj - other)) / 2
  let vpad_neg_{$st} = 1e99
  foreach figure i_ddn i_switch i_primary_neg i_mref_neg i_rref_neg i_inj_neg v_inj_neg i_strap_neg i_vsw_neg
    let {$figure}_{$st} = -1e99
  end
  meas tran vpad_neg_{$st} min v(pad)
  meas tran i_ddn_{$st} find i_ddn at=105n
  meas tran i_switch_{$st} find i_switch at=105n
  meas tran i_primary_neg_{$st} find i_primary at=105n
  meas tran i_mref_neg_{$st} find i_mref at=105n
  meas tran i_rref_neg_{$st} find i_rref at=105n
  meas tran i_inj_neg_{$st} max i_inj
  meas tran v_inj_neg_{$st} max v_inj
  meas tran i_strap_neg_{$st} find i_strap at=105n
  meas tran i_vsw_neg_{$st} find i_vsw at=105n
  let value = vpad_neg_{$st}
  if value < 1e98
    echo vpad_neg_{$st} = $&value
    echo vpad_neg_{$st} = $&value >> esd_states.txt
  else
    echo ERROR vpad_neg_{$st} measure failed
  end
  foreach figure i_ddn i_switch i_primary_neg i_mref_neg i_rref_neg i_inj_neg v_inj_neg i_strap_neg i_vsw_neg
    let value = {$figure}_{$st}
    if value > -1e98
      echo {$figure}_{$st} = $&value
      echo {$figure}_{$st} = $&value >> esd_states.txt
    else
      echo ERROR {$figure}_{$st} measure failed
    end
  end
end
.endc

.end
