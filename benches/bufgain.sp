* Ugaro out_buf cell bench: differential gain into 0.3 pF per side
* =============================================================================
* bufgain.sp    Follower gain from o1/o2 to outp/outn over the band
* =============================================================================
* The replica stack of lna_casc (Mrc on Mrep, both diodes, and Ccas) is built
* here from kit devices of the same sizes, so that irep sits where the macro
* puts it without signing off lna_casc in this configuration.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/leaves.spice
.include ../spice/wiring_out_buf.spice
.param vdd=1.8

* supply and bias
vdd    vdd    0      {vdd}
ibias  vdd    ibias  100u

* tank ends at vdd, driven differentially with 1 V in all
vo1    t1     0      dc {vdd} ac 0.5
vo2    t2     0      dc {vdd} ac 0.5 180

* drawn wiring between the cell's ports and the level above
rw_o1  t1     o1     {rbuf_gate}
rw_o2  t2     o2     {rbuf_gate}
rw_op  outp   lp     {rbuf_out}
rw_on  outn   ln     {rbuf_out}
rw_vdd vdd    vddw   {rbuf_vdd}
rw_vss vssw   0      {rbuf_vss}
rw_rep irep   rep    {rbuf_irep}

* active state, en at the supply and enb at ground
xdut   o1 o2 outp outn ibias irep vdd 0 vddw vssw out_buf

* loads
clp    lp     0      0.3p
cln    ln     0      0.3p

* replica stack on irep
xmrc   rep    rep    vrep   0    sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=3 m=3
xmrep  vrep   vrep   0      0    sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=6 m=6
xccas  rep    0      sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 m=3

.control
set num_threads=1
save lp ln outp outn rep vdd#branch
op
let supply_ma = -i(vdd) * 1000
let outp_v = v(outp)
let outn_v = v(outn)
let irep_v = v(rep)

ac lin 21 1.3g 1.5g
let gain = db(v(lp) - v(ln))
let gain_db = 1
meas ac gain_db min gain
if gain_db lt 0.5
  echo gain_db = $&gain_db
  let supply_ma = op1.supply_ma
  let outp_v = op1.outp_v
  let outn_v = op1.outn_v
  let irep_v = op1.irep_v
  echo supply_ma = $&supply_ma
  echo outp_v = $&outp_v
  echo outn_v = $&outn_v
  echo irep_v = $&irep_v
else
  echo "bufgain: the gain meas failed, no figure printed"
end
.endc
.end
