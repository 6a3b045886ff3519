* =============================================================================
* ugaro.spice    Ugaro macro top level
* =============================================================================
* Two blocks and the output lines between them and the macro edge:
*   ugaro_input  pad end: ESD, Dicke switch, trim and balun, pad to secondary
*   ugaro_amp    LNA with its coils, and the output buffer
* The macro model takes its parameters from benches of these two blocks alone
* (ugaro.modelbench).
.include lna.spice
.include wiring.spice
.include wiring_out_buf.spice
.include wiring_esd_pad.spice

* -----------------------------------------------------------------------------
* ugaro_input: pad to the balun secondary
* -----------------------------------------------------------------------------
.subckt ugaro_input pad s1 s2 ct dicke hot en trim0 trim1 trim2 trim3 enq enb vdd vss

* mode gates
* The Dicke driver sees dicke only while en is high, so a clock left running
* in standby charges no switch gate. hq is high in the hot state alone.
xmode  dicke hot en dq hq enq enb vdd vss        mode_ctl

* estimated lines from the mode gates to the Dicke drivers and the injector;
* the drawn mode_ctl holds only its own wiring, so these stay until an
* assembled core draws the lines
cw_dq    dq       vss      20f
cw_hq    hq       vss      10f

* pad end
* The ESD cell's zap buses end on ports of their own. Their drawn resistance,
* and the 1.1101 ohm per unit that the kit's _esd diodes hold and Magic's
* plain diodes lose, are the resistors below, from the pad and the rails.
xesd   esd_up esd_down vdd esd_source esd_vss    esd_pad
resd_up      pad         esd_up      {resd_up}
resd_down    pad         esd_down    {resd_down}
resd_source  esd_source  vss         {resd_clamp}
resd_return  esd_vss     vss         {r_vss_return}
rw_p1  pad p1w                                   {rswitch}
rw_p2  p2  p2w                                   {rswitch}
xsw    p1w p2w dq vdd vss                       dicke_sw

* reference end
rw_ref p2  p2t                                   {rref_wire}
xtrim  p2t trim0 trim1 trim2 trim3 vdd vss      ref_trim

* hot reference: noise current into p2 from the injector's steering drain
* The drawn cell holds its own capacitance at inj, so the estimate at p2 is
* the line from p2 to the cell alone, 10 fF and 2.8 ohm (about 60 um of 1 um
* met3) until an assembled core draws it; its resistor also carries the zap
* current that the ESD bench reads into the cell. The hot drain reaches p2
* through the cell's own series resistor. The steering pair's n-well
* reaches vdd through rw_inj_well, the drain's contacts (35.1 ohm), the well
* from the drain junction to its ring (114.7 ohm) and the ring's contacts and
* metal to the nw pin (4.3 ohm), from the cell's script
* (ugaro.wiring.injector_well). A positive zap from p2 crosses all three in
* series, so lumping the drain's contacts with the well is exact for it, and
* it costs nothing in normal use, where the hot drain is a current source
* into Rs.
rw_inj p2  p2i                                   2.8
xinj   p2i hq enq enb vdd vss inj_well          noise_inj
rw_inj_well  inj_well  vdd                      154.1
cw_inj   p2       vss      10f

* balun
* lp, ls   4 nH windings tune the pad end (about 1.6 pF with C_ant) against
*          the pair's gate and Cex through the 1:1 coupling
* k        0.8, the most a planar 1:1 of this size reaches
* kh       0.9 between the two halves of one winding
* cterm    30 fF per end, a 200 um spiral on the top metal over substrate
* cwind    40 fF between facing windings, split evenly over the two ends
* rdc      1 ohm, the primary's DC resistance that a zap sees, at the low end
*          of the 1 to 2 ohm estimated for these windings (Ugaro design
*          review, finding 46), since the low end sends the most zap current
*          into the reference end
xbal   pad p2 s1 ct s2 vss                      balun lp=4n ls=4n k=0.8 kh=0.9 cterm=30f cwind=40f rdc=1

* estimated load of the bond pad (60 um pad metal), which the drawn ESD cell
* leaves out
cw_pad   pad      vss      100f
.ends ugaro_input

* -----------------------------------------------------------------------------
* ugaro_amp: secondary to the buffer outputs
* -----------------------------------------------------------------------------
.subckt ugaro_amp s1 s2 ct outp outn ibias en enb vdd vss
xlna   s1 s2 ct o1 o2 irep vdd vss              lna
xbuf   o1b o2b outpb outnb ibias irepb en enb vddb vssb out_buf

* wiring of the drawn buffer, at its ports
rbo1   o1     o1b    {rbuf_gate}
rbo2   o2     o2b    {rbuf_gate}
rbop   outpb  outp   {rbuf_out}
rbon   outnb  outn   {rbuf_out}
rbvdd  vdd    vddb   {rbuf_vdd}
rbvss  vssb   vss    {rbuf_vss}
rbrep  irepb  irep   {rbuf_irep}

.ends ugaro_amp

* -----------------------------------------------------------------------------
* ugaro: the macro
* -----------------------------------------------------------------------------
.subckt ugaro pad outp outn vdd vss ibias dicke hot en trim0 trim1 trim2 trim3
xin    pad s1 s2 ct dicke hot en trim0 trim1 trim2 trim3 enq enb vdd vss   ugaro_input
xamp   s1 s2 ct outp outn ibias enq enb vdd vss                           ugaro_amp

* estimated wire loads of the enable lines from the mode gates to the buffer
* and the injector, outside the drawn mode_ctl
cw_enq   enq      vss      50f
cw_enb   enb      vss      50f

* estimated wire loads of the output lines from the buffer to the macro edge
cw_outp  outp     vss      15f
cw_outn  outn     vss      15f
.ends ugaro
