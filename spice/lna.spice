* =============================================================================
* lna.spice    Cascode differential LNA with coils
* =============================================================================
.include passives.spice
.include wiring_lna_casc.spice
.include wiring_core.spice

* -----------------------------------------------------------------------------
* lna: input pair, cascodes, source and load coils
* -----------------------------------------------------------------------------
* g1, g2     secondary ends, gates of M1 and M2
* ct         secondary centre tap, gate bias through R_ct
* o1, o2     tank nodes, into out_buf
* irep       replica current from out_buf
* en, enb    the buffer's enables, for the lines' coupling to the drains
* vss        the coils' return, outside the assembled core
* vssc       the pair's and cascodes' vss inside it
.subckt lna g1 g2 ct o1 o2 irep en enb vdd vss vssc
xpair  dp1 dp2 gi1 gi2 sp1 sp2 vssc  lna_pair
xcasc  oc1 oc2 dc1 dc2 ctc irepc vssc  lna_casc

* source and drain wiring of the drawn pair
* A nodal solve of layout/lna_pair.tcl (python -m ugaro.wiring), from the
* port at the middle of each met5 bus through the met3 lines and met2 straps
* to the fingers' contacts. The ports of the buses nearer the array sit off
* their middle, so both sides read the same.
.param pair_s1 = 0.305
.param pair_s2 = 0.305
.param pair_d1 = 0.302
.param pair_d2 = 0.302
rs1    sp1  s1   {pair_s1}
rs2    sp2  s2   {pair_s2}
rd1    dp1  d1p  {pair_d1}
rd2    dp2  d2p  {pair_d2}

* wiring of the drawn cascode cell, at its ports
rco1   o1   oc1    {rcasc_o}
rco2   o2   oc2    {rcasc_o}
rcd1   d1c  dc1    {rcasc_d}
rcd2   d2c  dc2    {rcasc_d}
rcct   ctp  ctc    {rct_lead}
rcrep  irep irepc  {rrep_feed}

* lines of the assembled core: the pair's drain buses to the junction under
* the pair, on to the cascodes and to the mid-node coil, the source buses
* to the source coils, the gate buses to the balun's ends, the centre tap
* and the tank lines to the load tanks
xlines d1 d2 s1 s2 g1 g2 ct o1 o2 irep en enb vdd vssc  core_lines_lna
rcore_d1       d1p  d1    {core_d1}
rcore_d2       d2p  d2    {core_d2}
rcore_d1_casc  d1   d1c   {core_d1_casc}
rcore_d2_casc  d2   d2c   {core_d2_casc}
rcore_d1_coil  d1   d1t   {core_d1_coil}
rcore_d2_coil  d2   d2t   {core_d2_coil}
rcore_src1     s1   s1t   {core_src1}
rcore_src2     s2   s2t   {core_src2}
rcore_g2       g2   g2p   {core_g2}
rcore_ct       ct   ctp   {core_ct}
rcore_o1_tank  o1   o1t   {core_o1_tank}
rcore_o2_tank  o2   o2t   {core_o2_tank}

* gate resistance of the drawn pair
* The kit's FET model has no gate resistance (rgatemod = 0) and the layout is
* extracted for capacitance only, so the poly fingers, their contacts and the
* gate strap are added here as one noisy resistor per side. It also sits in
* series with Cex, which overstates its noise a little. The finger sizes are
* those of layout/lna_pair.tcl, whose fingers are contacted at both ends, and
* the strap (met1 bars, landings, met3 lines and the met5 bus to its port)
* comes from the same nodal solve as the source and drain wiring.
.param poly_sq      = 48.2
.param poly_contact = 152
.param finger_w     = 5
.param finger_l     = 0.15
.param fingers      = 600
.param end_contacts = 2
.param gate_strap1  = 0.353
.param gate_strap2  = 0.353
.param rgate = {poly_sq*finger_w/(12*finger_l*fingers) + poly_contact/(end_contacts*fingers)}
rg1    g1  gi1  {rgate + gate_strap1}
rg2    g2p gi2  {rgate + gate_strap2}

* source degeneration: 0.8 nH sets the real part of the input and widens the
* match over the band, and 10 fF per end for a small spiral
xls1   s1t vss vss  coil l=0.8n cterm=10f
xls2   s2t vss vss  coil l=0.8n cterm=10f

* mid-node coil: 10 nH across the pair drains resonates their 2 pF per side
* near the band, so the cascodes' noise no longer reaches the output through
* the drain capacitance. It carries no DC, the two sides being at one level.
xlmid  d1t d2t vss  coil l=10n cterm=25f

* load tanks: 12 nH against the tank MIM, cascode drain and follower gate,
* centred at 1.4 GHz and loaded to a Q near 3.3 by R_t in the cascode cell;
* 40 fF per end for the larger spiral. At that Q, 12 nH gives about 350 ohm
* per side where 8 nH would give 290, which holds down the buffer's share of
* the noise, and it leaves less of the tank capacitance to the MIM corner.
xld1   vdd o1t vss  coil l=12n cterm=40f
xld2   vdd o2t vss  coil l=12n cterm=40f

.ends lna
