* =============================================================================
* wiring_esd_pad.spice    Zap-path resistance of the drawn ESD cell
* =============================================================================
* The cell is extracted for capacitance only, and Magic draws its _esd
* diodes as plain ones, so every deck that holds esd_pad puts these in
* series with its ports (ugaro_input, benches/padcap.sp).
*
* Each figure is the power-equivalent resistance of its path with every
* unit (diode or finger) carrying an equal share, from the typical sheet
* and cut resistances of the kit's Magic technology (sky130A.tech, extract
* style ngspice). The kit's pd2nw_05v5_esd and pw2nd_05v5_esd put 1.1101 ohm
* in series with each unit, and the kit gives no evidence that it holds the
* contacts, so the licons of every junction and of its tap ring are counted
* on top of it (185 ohm per n+ licon, 585 per p+). A ring side between two
* units counts half its licons for each. The tap diffusion and the well
* between the licons and the junction are left to the 1.1101 ohm.

* kit series resistance per _esd unit, and the units drawn
.param esd_unit     = 1.1101
.param units_up     = 9
.param units_down   = 4

* pad to the junctions: met5 combs fed along the spines' west edges, and
* each unit's via stack down to its li
.param r_pad_up     = 0.2501
.param r_pad_down   = 0.5174

* licons of the junctions and of their tap rings
.param r_licon_up   = 0.8055
.param r_licon_down = 3.3346

* D_up's ring met1 and its bus (met3 and met4 only) to the strap, and the
* strap to the clamp's drain bus; D_dn's ring met1 and its return bus to the
* vss port at the bus's middle
.param r_vdd_diode  = 0.1423
.param r_strap      = 0.0365
.param r_vss_return = 0.2023

* clamp drain from the strap's landing at the drain bus's west end, and
* source to the vss_clamp port: licons, straps, met3/met4 lines and buses
.param r_vdd_clamp  = 0.1061
.param r_vss_clamp  = 0.0800

* D_up's cathodes and the clamp's drains are one drawn node, vdd, so D_up's
* side of the strap goes with the pad and the drain's side in the source's
* lead, where it also lowers the clamp's gate drive
.param resd_up      = {esd_unit / units_up + r_pad_up + r_licon_up + r_vdd_diode + r_strap}
.param resd_down    = {esd_unit / units_down + r_pad_down + r_licon_down}
.param resd_clamp   = {r_vdd_clamp + r_vss_clamp}
