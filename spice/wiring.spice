* =============================================================================
* wiring.spice    Wiring resistance of the drawn switch and reference load
* =============================================================================
* The layouts are extracted for capacitance only, so the wiring that carries
* the signal is one series resistor per end in every deck that holds the cell.

* dicke_sw: each switched end's label to its fingers and back to vss, less
* the S/D resistance that the kit's model already puts in every finger.
*
* The nodal solve of layout/dicke_sw.tcl (python -m ugaro.wiring) gives 0.254
* ohm from p1 to M_ant's contacts and 0.205 ohm from its contacts back to vss
* (M_ref alike). Magic's resistance extraction reads 0.265 and 0.233 ohm,
* because it adds the diffusion from each contact's middle to the gate, 0.145
* um at 120 ohm per square (0.040 ohm over 176 fingers).
*
* The model carries that diffusion itself, although the extracted netlists
* give no nrd or nrs. In the kit's combined library (continuous/models_fet.spice,
* subcircuit sky130_fd_pr__nfet_01v8) nrd and nrs default to 0.14/w and are
* always passed to the BSIM4 card (nshort_model, level 54, rdsmod = 0), whose
* rsh is 89.1 nf/w + 443.5 ohm per square, 461.3 at w = 5 and nf = 1. That is
* 12.9 ohm per finger and side on top of the channel's own rdsw of 65.968 ohm
* um, and 0.147 ohm for 176 fingers. One finger (W 5, L 0.15, gate 1.8 V) reads
* 152.8 ohm with no nrd or nrs, the same as with 0.028, and 127.1 ohm with
* nrd = nrs = 0; all 176 read 0.868 against 0.722 ohm, a difference of 0.146
* ohm at tt, ss at 85 C and ff at 0 C alike.
*
* The resistor therefore holds 0.459 + 0.040 - 0.147 = 0.352 ohm
* (tests/test_wiring.py recomputes it).
.param rswitch = 0.35

* ref_trim: the p2 feed and bar to the four R_ref legs (0.273 ohm) and their
* vss bar to its label (0.121 ohm), from python -m ugaro.wiring. The bars'
* met2 and met3 meet through their via2 columns, in the same network that
* the zap check loads. It sits at the cell's p2 port, so the trim array sees
* it too, which moves the array's branch by under 0.1 percent of its
* reactance.
.param rref_wire = 0.39
