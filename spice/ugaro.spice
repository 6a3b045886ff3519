* =============================================================================
* ugaro.spice    Ugaro macro top level
* =============================================================================
.include lna.spice
.include wiring.spice

.subckt ugaro pad outp outn vdd vss ibias dicke trim0 trim1 trim2 trim3

* pad end
xesd   pad vdd_esd vss                          esd_pad
rw_p1  pad p1w                                   {rswitch}
rw_p2  p2  p2w                                   {rswitch}
xsw    p1w p2w dicke vdd vss                    dicke_sw

* reference end
xtrim  p2 trim0 trim1 trim2 trim3 vdd vss       ref_trim

* -----------------------------------------------------------------------------
* Balun
* -----------------------------------------------------------------------------
* lp, ls   4 nH windings tune the pad end (about 1.6 pF with C_ant) against
*          the pair's gate and Cex through the 1:1 coupling
* k        0.8, the most a planar 1:1 of this size reaches
* kh       0.9 between the two halves of one winding
* cterm    30 fF per end, a 200 um spiral on the top metal over substrate
* cwind    40 fF between facing windings, split evenly over the two ends
xbal   pad p2 s1 ct s2 vss                      balun lp=4n ls=4n k=0.8 kh=0.9 cterm=30f cwind=40f

* amplifier and buffer
xlna   s1 s2 ct o1 o2 irep vdd vss              lna
xbuf   o1 o2 outp outn ibias irep vdd vss       out_buf

* -----------------------------------------------------------------------------
* Estimated wire loads of the undrawn cells
* -----------------------------------------------------------------------------
* dicke_sw, ref_trim and lna_pair are drawn, and their wiring comes with
* their extracted netlists.
* esd_pad: 60 um pad metal, and the supply bus of the clamp path at 0.3 ohm
cw_pad   pad      vss      100f
rw_vdd   vdd_esd  vdd      0.3

* lna_casc: the centre-tap line
cw_ct    ct       vss      10f

* out_buf: the output lines to the macro edge, and the replica feed
cw_outp  outp     vss      15f
cw_outn  outn     vss      15f
cw_irep  irep     vss      10f
.ends ugaro
