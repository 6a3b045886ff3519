* =============================================================================
* wiring_core.spice    Resistance of the assembled core's lines
* =============================================================================
* Each line's series resistance from the LINES table of layout/ugaro_core.tcl
* (python -m ugaro.wiring sums its strips and via arrays with the kit's sheet
* and cut resistances), from the landing of the line at one cell to the port
* label of the next, so that it adds to the cells' own port resistances.
* tests/test_core_wiring.py recomputes every value.

* pad end: bond pad to the ESD cell's combs and to the p1 line, which meets
* the balun's p1 end at the north edge and the p1 bar at its middle
.param core_pad_esd   = 0.0020
.param core_pad_strap = 0.0580
.param core_p1_stub   = 0.0893
.param core_p1_line   = 0.0725

* reference end: the mirror image, the feed onto ref_trim's p2 strip, and the
* branch from the p2 bar's middle, which meets ext_sw's p2 strap before it
* runs on to noise_inj's inj head
.param core_p2_stub   = 0.0893
.param core_p2_line   = 0.0725
.param core_p2_feed   = 0.0585
.param core_p2_tap    = 0.1286
.param core_inj       = 2.9367

* second pad: the bridge to esd_ext's combs, the px line from the bond pad to
* ext_sw's px bar, ext_sw's p2 strap to the branch, esd_ext's vss return
* and vdd drop, and ext_sw's shunt return onto the switch's vss line
.param core_pad2_esd  = 0.0012
.param core_px        = 0.8173
.param core_xp2       = 0.1511
.param core_vss_esdx  = 0.1284
.param core_vdd_esdx  = 0.0182
.param core_vss_x     = 0.1178

* zap and supply returns: the switch's vss bar and D_dn's ring to the vss pin
* on the clamp's bar, the ESD cell's vdd bar to the vdd strap, and the LNA
* column's supplies from its own pins on the south edge
.param core_vss_sw    = 0.4079
.param core_vss_ddn   = 0.1420
.param core_vdd_esd   = 1.2998
.param core_vdd_buf   = 1.7230
.param core_vss_casc  = 0.2063
.param core_vss_amp   = 1.0213
.param core_vss_buf   = 0.6005

* LNA: g2's gate bus from its port to the balun's end, source buses to the
* source coils, drain buses to the cascodes' ports and on to the mid-node
* coil, tank lines from the cascodes' o ports to the buffer and to the load
* tanks, the buffer's outputs, irep and ibias, and the centre tap
.param core_g2        = 0.3257
.param core_src1      = 0.2039
.param core_src2      = 0.2040
.param core_d1        = 0.2427
.param core_d2        = 0.2507
.param core_d1_casc   = 0.3423
.param core_d2_casc   = 0.3423
.param core_d1_coil   = 1.5807
.param core_d2_coil   = 1.5807
.param core_o1        = 0.6696
.param core_o2        = 0.6696
.param core_o1_tank   = 1.5389
.param core_o2_tank   = 1.5389
.param core_outp      = 5.5749
.param core_outn      = 5.5749
.param core_irep      = 3.6322
.param core_ibias     = 16.6807
.param core_ct        = 2.8809
