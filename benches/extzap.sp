Ugaro pad2 ESD zap, unpowered macro
* ==============================================================
*  extzap.sp    Second pad's zap, its peaks and current split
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
* vxk holds ext, dicke and en together; hot and the trim bits are low and
* the antenna pad is left open. With the three at 1.8 V the pins ask for the
* ext state while vdd floats, so S_x's driver wakes once D_up has charged
* vdd and S_x passes part of the zap to p2.
vxk     xk      vss    0
vlo     lo      vss    0
ribias  ibias   vss    10k
rdicke  dicke   xk     10k
ren     en      xk     10k
rext    ext     xk     10k
rhot    hot     lo     10k
rtrim0  trim0   lo     10k
rtrim1  trim1   lo     10k
rtrim2  trim2   lo     10k
rtrim3  trim3   lo     10k
rpad    pad     vss    10meg
coutp   outp    vss    0.3p
coutn   outn    vss    0.3p

* Zap source, 1 A with 10 kohm output resistance
izap    vss     pad2   pulse(0 1 5n 10n 10n 150n 1)
rzap    pad2    vss    10k

.control
set num_threads=1
save pad2 vdd xdut.xin.px xdut.xin.p2 xdut.xin.xext.gx
save @r.xdut.xin.rext_up_w[i] @r.xdut.xin.rext_down_w[i] @r.xdut.xin.rext_source[i]
save @r.xdut.xin.rw_px[i] @r.xdut.xin.rcore_px[i] @r.xdut.xin.rcore_xp2[i]
save @r.xdut.xin.rcore_vss_esdx[i] @r.xdut.xin.rcore_vdd_esdx[i] @r.xdut.xin.rw_inj[i] @r.xdut.xin.rcore_vss_x[i]

echo > extzap_states.txt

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

* States: ext, dicke and en at 0 V (x0) or at 1.8 V (x1). The split is read
* 100 ns into each zap, on the pulse's flat top; S_x's current and its
* largest gate-to-channel voltage, and the shunt's current, are the largest
* over the run.
* The states are numbered because an if condition reads a word as a vector.
foreach state 0 1
  let xk = 0
  if $state = 0
    set st = x0
  end
  if $state = 1
    set st = x1
    let xk = 1.8
  end
  alter vxk dc = $&xk

  * Positive zap
  * The clamp turns on within a nanosecond of the edge and the peak can sit
  * in that interval, so the run is stepped at 20 ps.
  alter izap pulse = [ 0 1 5n 10n 10n 150n 1 ]
  tran 0.02n 175n 0 0.02n
  let i_dup2 = @r.xdut.xin.rext_up_w[i]
  let i_clamp2 = @r.xdut.xin.rext_source[i]
  let i_sx = abs(@r.xdut.xin.rw_px[i])
  let i_px = abs(@r.xdut.xin.rcore_px[i])
  let i_vdd2 = abs(@r.xdut.xin.rcore_vdd_esdx[i])
  let i_inj = abs(@r.xdut.xin.rw_inj[i])
  let i_sh = abs(@r.xdut.xin.rcore_vss_x[i])
  * S_x: gate against its px and p2 ends
  let vg_px = abs(v(xdut.xin.xext.gx) - v(xdut.xin.px))
  let vg_p2 = abs(v(xdut.xin.xext.gx) - v(xdut.xin.p2))
  let vgd_sx = (vg_px + vg_p2 + abs(vg_px - vg_p2)) / 2
  foreach figure vpad2_peak vdd2_peak i_dup2 i_clamp2 i_sx_pos i_px_pos i_vdd2_pos i_inj2_pos i_sh_pos vgd_sx_pos
    let {$figure}_{$st} = -1e99
  end
  meas tran vpad2_peak_{$st} max v(pad2)
  meas tran vdd2_peak_{$st} max v(vdd)
  meas tran i_dup2_{$st} find i_dup2 at=105n
  meas tran i_clamp2_{$st} find i_clamp2 at=105n
  meas tran i_sx_pos_{$st} max i_sx
  meas tran i_px_pos_{$st} max i_px
  meas tran i_vdd2_pos_{$st} max i_vdd2
  meas tran i_inj2_pos_{$st} max i_inj
  meas tran i_sh_pos_{$st} max i_sh
  meas tran vgd_sx_pos_{$st} max vgd_sx
  foreach figure vpad2_peak vdd2_peak i_dup2 i_clamp2 i_sx_pos i_px_pos i_vdd2_pos i_inj2_pos i_sh_pos vgd_sx_pos
    let value = {$figure}_{$st}
    if value > -1e98
      echo {$figure}_{$st} = $&value
      echo {$figure}_{$st} = $&value >> extzap_states.txt
    else
      echo ERROR {$figure}_{$st} measure failed
    end
  end

  * Negative zap
  * With the copy of the pw2nd card both zaps converge at 16, 18 and 20 um
  * of C_ant at ss_hot and ss_cold and at every corner at the drawn 17.5 um,
  * and pad2's peaks read as the kit's card gave them at 16.5 um (3.40 V and
  * -2.03 V at ss_cold).
  alter izap pulse = [ 0 -1 5n 10n 10n 150n 1 ]
  tran 0.1n 175n
  let i_ddn2 = -@r.xdut.xin.rext_down_w[i]
  let i_ret2 = abs(@r.xdut.xin.rcore_vss_esdx[i])
  let i_sx = abs(@r.xdut.xin.rw_px[i])
  let i_px = abs(@r.xdut.xin.rcore_px[i])
  let i_inj = abs(@r.xdut.xin.rw_inj[i])
  let i_sh = abs(@r.xdut.xin.rcore_vss_x[i])
  let vg_px = abs(v(xdut.xin.xext.gx) - v(xdut.xin.px))
  let vg_p2 = abs(v(xdut.xin.xext.gx) - v(xdut.xin.p2))
  let vgd_sx = (vg_px + vg_p2 + abs(vg_px - vg_p2)) / 2
  let vpad2_neg_{$st} = 1e99
  foreach figure i_ddn2 i_ret2 i_sx_neg i_px_neg i_inj2_neg i_sh_neg vgd_sx_neg
    let {$figure}_{$st} = -1e99
  end
  meas tran vpad2_neg_{$st} min v(pad2)
  meas tran i_ddn2_{$st} find i_ddn2 at=105n
  meas tran i_ret2_{$st} find i_ret2 at=105n
  meas tran i_sx_neg_{$st} max i_sx
  meas tran i_px_neg_{$st} max i_px
  meas tran i_inj2_neg_{$st} max i_inj
  meas tran i_sh_neg_{$st} max i_sh
  meas tran vgd_sx_neg_{$st} max vgd_sx
  let value = vpad2_neg_{$st}
  if value < 1e98
    echo vpad2_neg_{$st} = $&value
    echo vpad2_neg_{$st} = $&value >> extzap_states.txt
  else
    echo ERROR vpad2_neg_{$st} measure failed
  end
  foreach figure i_ddn2 i_ret2 i_sx_neg i_px_neg i_inj2_neg i_sh_neg vgd_sx_neg
    let value = {$figure}_{$st}
    if value > -1e98
      echo {$figure}_{$st} = $&value
      echo {$figure}_{$st} = $&value >> extzap_states.txt
    else
      echo ERROR {$figure}_{$st} measure failed
    end
  end
end
.endc

.end
