* =============================================================================
* ugaro_core.spice    Assembled core connectivity, cells and nets
* =============================================================================
* The drawn cells as calls and the nets that layout/ugaro_core.tcl draws
* between them. No resistor stands for metal here, since LVS would refuse a
* resistor that has no device in the layout; the lines' resistance lives in
* spice/ugaro.spice.
*
* The pad net carries two pin shapes of its own: the bond pad and the
* balun's primary end p1. pad2 is its own bond pad. The balun, the source coils, the mid-node coil and
* the load tanks lie outside the core, on the pins named after their nodes.

.subckt ugaro_core pad pad2 p2 g1 g2 ct src1 src2 d1 d2 o1 o2 outp outn vdd vss
+ ibias dicke hot ext en trim0 trim1 trim2 trim3

* mode gates
xmode  dicke hot ext en dq hq xq enq enb vdd vss  mode_ctl

* pad end
xesd   pad pad vdd vss vss                       esd_pad
xsw    pad p2 dq vdd vss                         dicke_sw

* reference end and hot reference
xtrim  p2 trim0 trim1 trim2 trim3 vdd vss       ref_trim
xinj   p2 hq enq enb vdd vss vdd                 noise_inj

* second pad for an external hot reference
xesdx  pad2 pad2 vdd vss vss                     esd_ext
xext   pad2 p2 xq vdd vss                        ext_sw

* LNA and output buffer
xpair  d1 d2 g1 g2 src1 src2 vss                 lna_pair
xcasc  o1 o2 d1 d2 ct irep vss                   lna_casc
xbuf   o1 o2 outp outn ibias irep enq enb vdd vss  out_buf
.ends ugaro_core
