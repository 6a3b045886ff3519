* =============================================================================
* wiring_out_buf.spice    Wiring resistance of the drawn output buffer
* =============================================================================
* The layout is extracted for capacitance only, so each path that carries
* signal or bias current is one series resistor, from layout/out_buf.tcl's
* geometry (tests/test_buf_wiring.py recomputes every value). Each is the
* power-equivalent resistance from the port's label to the fingers. The
* licons down each stripe are counted, although the kit's model carries an
* S/D resistance of its own (rsh times nrs), so the source and drain figures
* are upper bounds.

* -----------------------------------------------------------------------------
* Sheet and contact resistances
* -----------------------------------------------------------------------------
* Typical values of the kit's Magic technology file (sky130A.tech, extract
* style ngspice), in ohm per square and ohm per cut
.param sheet_poly = 48.2
.param sheet_m1   = 0.125
.param sheet_m2   = 0.125
.param sheet_m3   = 0.047
.param sheet_m4   = 0.047
.param cont_ndiff = 185
.param cont_pdiff = 585
.param cont_poly  = 152
.param cont_mcon  = 9.3
.param cont_via1  = 4.5
.param cont_via2  = 3.41
.param cont_via3  = 3.41

* -----------------------------------------------------------------------------
* At the ports, in the level above and in the cell bench
* -----------------------------------------------------------------------------
* follower gate, o1 and o2 each: met3 line, both landings and met1 bars,
* poly contacts and the fingers' poly (contacted at both ends)
.param rbuf_gate  = 29.19
* follower source, outp and outn each: licons, stripes, strap and met3 line
.param rbuf_out   = 4.302
* both follower drains at the vdd pin, each 4.236 ohm to the bus label.
* The pfet mirror's sources join the bus at its own risers, so at the pin this
* lowers M12's Vds by 3.6 mV more than the drawn wiring does.
.param rbuf_vdd   = 2.118
* every sink and mirror finger into the vss row and along it to its label
.param rbuf_vss   = 1.042
* M12's drains and the irep strap
.param rbuf_irep  = 3.513
* The standby switches M13 to M15 carry no current while en is high, so en,
* enb and the switches' own lines have no resistor here.

* -----------------------------------------------------------------------------
* Against Magic's resistance extraction
* -----------------------------------------------------------------------------
* A one-off extraction of out_buf with extresist, solved from each label to
* the device terminals with an equal share per finger, reads rbuf_vdd 3.45,
* rbuf_vss 1.56 and rbuf_ibias 23.2 ohm. The GDS holds the contacts counted
* here: 14 licons, 14 mcons and 6 via1 cuts on every follower stripe, the two
* outer drain stripes included, and 11 licons and 11 mcons on every sink
* stripe. The extraction reads higher for three reasons.
*
* Each terminal sits a diffusion step beyond its contacts (3.96 ohm on a
* follower stripe, 4.35 on a sink's). The model carries that step itself as
* rsh times its default nrd and nrs, 12.9 ohm per follower finger and side and
* 16.3 per sink finger and side, so it is left out here. Without it
* rbuf_ibias extracts at 18.8 ohm.
*
* The outer drain stripes reach their terminal through diffusion along the
* stripe from single licons (168 and 66 ohm in parallel), so each reads 88.7
* ohm alone against 20.1 for an inner terminal. Given the inner stripes' path
* and no diffusion step, rbuf_vdd extracts at 2.27 ohm, 7 percent above the
* value here because Magic lumps a stripe's contacts as 22.9 ohm against the
* 15.0 of the drawn cuts.
*
* The vss row extracts as one layer behind a 0.147 ohm lump at the label (0.48
* ohm for the row against 0.17 for met1 and met2 in parallel), although its
* via1 array ties the two along the whole row. With both layers and no
* diffusion step, rbuf_vss extracts at 1.04 ohm.

* -----------------------------------------------------------------------------
* Inside the cell, for the record
* -----------------------------------------------------------------------------
* These join nets that the extraction merges, so no deck holds them. At their
* currents each drops under 3 mV: the pgate line lowers M10's Vds by 2.8 mV,
* the pfet sources sit 1.1 mV under the vdd label, and the ibias label is
* 1.9 mV above M9's drain. The gate bars carry no DC current.
* M10's drain, via stacks, met3 riser and pfet gate bar to M11's drains
.param rbuf_pgate = 28.39
* pfet sources, n-tap row and both met3 risers to the vdd bus label
.param rbuf_pvdd  = 5.503
* ibias label on the gate bar into M9's drain
.param rbuf_ibias = 18.59
