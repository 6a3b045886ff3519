* =============================================================================
* ugaro.spice    Ugaro macro top level
* =============================================================================
.include lna.spice

.subckt ugaro pad outp outn vdd vss ibias dicke trim0 trim1 trim2 trim3

* pad end
xesd   pad vdd_esd vss                          esd_pad
xsw    pad p2 dicke vdd vss                     dicke_sw

* reference end
xtrim  p2 trim0 trim1 trim2 trim3 vdd vss       ref_trim

* balun, 4 nH windings at k = 0.8
xbal   pad p2 s1 ct s2 vss                      balun lp=4n ls=4n k=0.8 kh=0.9 cterm=30f cwind=40f

* amplifier and buffer
xlna   s1 s2 ct o1 o2 irep vdd vss              lna
xbuf   o1 o2 outp outn ibias irep vdd vss       out_buf

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* esd_pad: pad metal and the clamp's supply bus
cw_pad   pad      vss      100f
rw_vdd   vdd_esd  vdd      0.3

* ref_trim: MIM bottom plates of the trim units face p2, 600 um2 of metal3
cw_p2    p2       vss      30f

* balun to pair and pad to primary routing
cw_s1    s1       vss      20f
cw_s2    s2       vss      20f
cw_ct    ct       vss      10f
.ends ugaro
