* =============================================================================
* wiring_lna_casc.spice    Wiring resistance of the drawn cascode cell
* =============================================================================
* The layout is extracted for capacitance only. Each value is the
* power-equivalent series resistance of a nodal solve of the drawn wiring in
* layout/lna_casc.tcl, with the typical sheet and cut resistances of the
* kit's Magic technology file (sky130A.tech, extract style ngspice): met1 and
* met2 0.125, met3 and met4 0.047 ohm per square; licon 185, mcon 9.3, via1
* 4.5, via2 and via3 3.41 ohm per cut; li 12.8 ohm per square. The licons,
* mcons and li of the gencells' stripes are counted, since the FET model
* holds no contact resistance; the li carries the cascode stripes' current
* where their mcons leave off.
* tests/test_casc_wiring.py repeats the solve from the script.

* -----------------------------------------------------------------------------
* At the cell's ports, placed in the level above
* -----------------------------------------------------------------------------
* drain bus: o1 (o2) label, the middle of the met4 bus, to the drain stripes
.param rcasc_o      = 0.522
* source bus: d1 (d2) label to the source stripes
.param rcasc_d      = 0.541
* R_ct's low pad over the vbias strap to Cvb, in series with R_ct
.param rct_lead     = 3.865
* irep label, the middle of the irep bus, to Mrc's drains
.param rrep_feed    = 7.297

* -----------------------------------------------------------------------------
* Inside the cell, with no port to hang them on
* -----------------------------------------------------------------------------
* The values below are kept for reference. Each sits on a net that has no
* port of its own, so no deck holds it.
* irep bus to the gates of one cascode, poly and poly contacts included,
* in series with Ccas (about 20 ohm at 1.4 GHz)
.param rcasc_gate   = 2.189
* Mrc's sources to Mrep's drains (vbias strap), 100 uA
.param rrep_middle  = 5.217
* Mrep's sources along the srep strap to R_rep (10.8 ohm, a device of the
* cell), 90 uA; the two together are 44 times the pair's source wiring
.param rrep_strap   = 2.596
* bottom plate of CT1 (CT2) through its strip and the sheet to the vss label
.param rtank_return = 0.205
* o1 (o2) label along the bus and down the nearest o line to R_t's head, in
* series with R_t (1.2 kohm)
.param rtank_lead   = 0.664
