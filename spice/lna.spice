* =============================================================================
* lna.spice    Cascode differential LNA with coils
* =============================================================================
.include passives.spice

* -----------------------------------------------------------------------------
* lna: input pair, cascodes, source and load coils
* -----------------------------------------------------------------------------
* g1, g2     secondary ends, gates of M1 and M2
* ct         secondary centre tap, gate bias through R_ct
* o1, o2     tank nodes, into out_buf
* irep       replica current from out_buf
.subckt lna g1 g2 ct o1 o2 irep vdd vss
xpair  d1 d2 g1 g2 s1 s2 vss          lna_pair
xcasc  o1 o2 d1 d2 ct irep vdd vss    lna_casc

* source degeneration: 0.5 nH sets the real part of the input near 20 ohm
* per side with the pair's fT, and 10 fF per end for a small spiral
xls1   s1  vss vss  coil l=0.5n cterm=10f
xls2   s2  vss vss  coil l=0.5n cterm=10f

* load tanks: 8 nH against about 1.6 pF per side (tank MIM, cascode drain,
* follower gate), so Q = 8 gives about 560 ohm of load; 25 fF per end
xld1   vdd o1  vss  coil l=8n cterm=25f
xld2   vdd o2  vss  coil l=8n cterm=25f

* estimated wire loads: pair to cascode and cascode to tank
cw_d1  d1  vss  20f
cw_d2  d2  vss  20f
cw_o1  o1  vss  15f
cw_o2  o2  vss  15f
.ends lna
