* =============================================================================
* wiring_esd_ext.spice    Zap-path resistance of the drawn second pad ESD cell
* =============================================================================
* The cell is extracted for capacitance only, and Magic draws its _esd
* diodes as plain ones, so every deck that holds esd_ext puts these in
* series with its ports (benches/esdext.sp). The names carry an ext prefix,
* so that a deck can hold them beside those of esd_pad.
*
* The figures are from python -m ugaro.wiring esd_ext, worked as for esd_pad:
* the power-equivalent resistance of each path with every unit (diode or
* finger) carrying an equal share, from the typical sheet and cut resistances
* of the kit's Magic technology (sky130A.tech, extract style ngspice). The
* kit's _esd units put 1.1101 ohm in series with each unit, which Magic's
* plain diodes leave out, and the licons of every junction and of its tap
* ring are counted on top of it (185 ohm per n+ licon, 585 per p+). A ring
* side between two units counts half its licons for each.

* kit series resistance per _esd unit, and the units drawn
.param ext_esd_unit     = 1.1101
.param ext_units_up     = 10
.param ext_units_down   = 10

* pad to the junctions: met5 combs fed along the spines' west edges, and
* each unit's via stack down to its li
.param rext_pad_up      = 0.0975
.param rext_pad_down    = 0.1375

* licons of the junctions and of their tap rings
.param rext_licon_up    = 0.6242
.param rext_licon_down  = 0.7894

* D_up's ring met1 and its bus (met3 and met4 only) to the strap, and the
* strap to the clamp's drain bus; D_dn's ring met1 and its return bus to the
* vss port at the bus's middle
.param rext_vdd_diode   = 0.1439
.param rext_strap       = 0.0365
.param rext_vss_return  = 0.1120

* clamp drain from the strap's landing at the drain bus's west end, and
* source to the vss_clamp port: licons, straps, met3/met4 lines and buses
.param rext_vdd_clamp   = 0.0989
.param rext_vss_clamp   = 0.0730

* D_up's side of the strap goes with the pad, the drain's side in the
* source's lead, as in esd_pad
.param rext_up          = {ext_esd_unit / ext_units_up + rext_pad_up + rext_licon_up + rext_vdd_diode + rext_strap}
.param rext_down        = {ext_esd_unit / ext_units_down + rext_pad_down + rext_licon_down}
.param rext_clamp       = {rext_vdd_clamp + rext_vss_clamp}
