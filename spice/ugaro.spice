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
.include wiring_esd_ext.spice
.include wiring_ext_sw.spice
.include wiring_core.spice
.include ../build/core/lines.spice

* -----------------------------------------------------------------------------
* ugaro_input: pad to the balun secondary
* -----------------------------------------------------------------------------
.subckt ugaro_input pad pad2 s1 s2 ct dicke hot ext en trim0 trim1 trim2 trim3 enq enb vdd vss

* mode gates
* The Dicke driver sees dicke only while en is high, so a clock left running
* in standby charges no switch gate. hq is high in the hot state alone.
xmode  dicke hot ext en dq hq xq enq enb vdd vss mode_ctl

* lines of the assembled core between these cells, and its bond pad
* Their capacitance comes from the extraction of the core's top level (make
* extract) and sits at one node of each line, a coupling between two lines
* in the lowest level that holds both; their resistance comes from the core
* script (spice/wiring_core.spice).
xlines pad pad2 p2 p2i dq hq xq s1 s2 ct dicke hot ext en trim0 trim1 trim2 trim3 enq enb vdd vss  core_lines_input

* pad end
* The ESD cell's zap buses end on ports of their own. Their drawn resistance,
* and the 1.1101 ohm per unit that the kit's _esd diodes hold and Magic's
* plain diodes lose, are the resistors below, from the pad and the rails.
* The vss pin lies on the clamp's bar; D_dn's ring and the switch's vss bar
* reach it through the core's corridor, and the cell's vdd bar reaches the
* vdd strap through its own line.
xesd   esd_up esd_down vdd_esd esd_source esd_vss  esd_pad
rcore_pad_esd  pad       pad_esd     {core_pad_esd}
resd_up      pad_esd     esd_up      {resd_up}
resd_down    pad_esd     esd_down    {resd_down}
resd_source  esd_source  vss         {resd_clamp}
resd_return  esd_vss     esd_ring    {r_vss_return}
rcore_vss_ddn  esd_ring  vss         {core_vss_ddn}
rcore_vdd_esd  vdd_esd   vdd         {core_vdd_esd}

* the pad strap meets the p1 line, which runs to the balun's p1 end and to
* the middle of M_ant's bar; p2 is its mirror image
rcore_pad_strap pad  p1j                        {core_pad_strap}
rcore_p1_line   p1j  p1b                        {core_p1_line}
rcore_p1_stub   p1j  p1                         {core_p1_stub}
rcore_p2_line   p2j  p2b                        {core_p2_line}
rcore_p2_stub   p2j  p2                         {core_p2_stub}
rw_p1  p1  p1w                                   {rswitch}
rw_p2  p2  p2w                                   {rswitch}
xsw    p1w p2w dq vdd vss_sw                    dicke_sw
rcore_vss_sw    vss_sw  vss                     {core_vss_sw}

* reference end, fed from the p2 line's junction; its vss hangs on the
* switch's vss bar
rcore_p2_feed   p2j  p2f                        {core_p2_feed}
rw_ref p2f p2t                                   {rref_wire}
xtrim  p2t trim0 trim1 trim2 trim3 vdd vss_sw   ref_trim

* hot reference: noise current into p2 from the injector's steering drain
* The branch leaves the middle of M_ref's bar, where rw_p2 starts, and its
* resistor also carries the zap current that the ESD bench reads into the
* cell. The hot drain reaches p2 through the cell's own series resistor.
* The steering pair's n-well
* reaches vdd through rw_inj_well, the drain's contacts (35.1 ohm), the well
* from the drain junction to its ring (114.7 ohm) and the ring's contacts and
* metal to the nw pin (4.3 ohm), from the cell's script
* (ugaro.wiring.injector_well). A positive zap from p2 crosses all three in
* series, so lumping the drain's contacts with the well is exact for it, and
* it costs nothing in normal use, where the hot drain is a current source
* into Rs.
rcore_p2_tap p2 p2x                              {core_p2_tap}
rw_inj p2x p2i                                   {core_inj}
xinj   p2i hq enq enb vdd vss_sw inj_well       noise_inj
rw_inj_well  inj_well  vdd                      154.1

* second pad: its ESD cell, and S_x from the pad's line to the injector
* branch below M_ref's bar
* pad2's bridge meets the ESD cell's combs, and the px line runs on from
* the bond pad to ext_sw's px bar. The cell's clamp returns through a vss
* pin of its own beside it, and its vdd bar reaches the vdd strap. ext_sw's
* shunt returns onto the switch's vss line; its wiring sits at the cell's
* vss port, which also lifts S_x's body with the shunt's current.
xesdx  ext_up ext_down vdd_esdx ext_source ext_vss  esd_ext
rcore_pad2_esd pad2   pad2_esd  {core_pad2_esd}
rext_up_w   pad2_esd  ext_up    {rext_up}
rext_down_w pad2_esd  ext_down  {rext_down}
rext_source ext_source vss      {rext_clamp}
rext_return ext_vss    ext_ring {rext_vss_return}
rcore_vss_esdx ext_ring vss     {core_vss_esdx}
rcore_vdd_esdx vdd_esdx vdd     {core_vdd_esdx}
rcore_px    pad2      px        {core_px}
rw_px       px        pxw       {rext_px}
xext        pxw p2xw xq vdd vss_xw              ext_sw
rw_vssx     vss_xw    vss_xs    {rext_vss}
rcore_vss_x vss_xs    vss_sw    {core_vss_x}
rw_p2x      p2xw      p2xs      {rext_p2}
rcore_xp2   p2xs      p2x       {core_xp2}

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
xbal   p1b p2b s1 ct s2 vss                     balun lp=4n ls=4n k=0.8 kh=0.9 cterm=30f cwind=40f rdc=1
.ends ugaro_input

* -----------------------------------------------------------------------------
* ugaro_amp: secondary to the buffer outputs
* -----------------------------------------------------------------------------
.subckt ugaro_amp s1 s2 ct outp outn ibias en enb vdd vss
xlna   s1 s2 ct o1 o2 irep en enb vdd vss vss_amp  lna
xbuf   o1b o2b outpb outnb ibias_buf irepb en enb vddb vssb out_buf

* wiring of the drawn buffer, at its ports
rbo1   o1q    o1b    {rbuf_gate}
rbo2   o2q    o2b    {rbuf_gate}
rbop   outpb  outpq  {rbuf_out}
rbon   outnb  outnq  {rbuf_out}
rbvdd  vddq   vddb   {rbuf_vdd}
rbvss  vssb   vssq   {rbuf_vss}
rbrep  irepb  irepq  {rbuf_irep}

* lines of the assembled core: tank lines from the cascodes' o ports to the
* buffer, its outputs and bias, and the supplies from the LNA column's own
* vdd and vss pins on the core's south edge, whose straps to the pins at the
* clamp are left out; the buffer's vss joins the cascodes' line at vss_tap,
* and the coils return outside the core
xlines s1 s2 ct o1 o2 irep outp outn ibias en enb vdd vss  core_lines_amp
rcore_o1      o1     o1q       {core_o1}
rcore_o2      o2     o2q       {core_o2}
rcore_outp    outpq  outp      {core_outp}
rcore_outn    outnq  outn      {core_outn}
rcore_irep    irepq  irep      {core_irep}
rcore_ibias   ibias  ibias_buf {core_ibias}
rcore_vdd_buf vdd    vddq      {core_vdd_buf}
rcore_vss_buf vssq   vss_tap   {core_vss_buf}
rcore_vss_casc vss_amp vss_tap {core_vss_casc}
rcore_vss_amp vss_tap vss      {core_vss_amp}
.ends ugaro_amp

* -----------------------------------------------------------------------------
* ugaro: the macro
* -----------------------------------------------------------------------------
.subckt ugaro pad pad2 outp outn vdd vss ibias dicke hot ext en trim0 trim1 trim2 trim3
xin    pad pad2 s1 s2 ct dicke hot ext en trim0 trim1 trim2 trim3 enq enb vdd vss   ugaro_input
xamp   s1 s2 ct outp outn ibias enq enb vdd vss                           ugaro_amp

* lines of the assembled core that cross between the two blocks or reach its
* pins
xlines enq enb outp outn vdd ibias dicke hot ext en trim0 trim1 trim2 trim3 pad pad2 s1 s2 ct vss  core_lines_top
.ends ugaro
