* =============================================================================
* wiring.spice    Wiring resistance of the drawn Dicke switch
* =============================================================================
* The layout is extracted for capacitance only, so the diffusion contacts,
* straps, lines and bars between each switched end and vss are one series
* resistor at that end, in every deck that holds dicke_sw. Magic's resistance
* extraction of layout/dicke_sw.tcl raises R_on from 1.14 to 1.63 ohm at
* ss_hot (switch bench, c against rc); 0.15 ohm of that is the diffusion
* resistance that the kit's model already carries, which leaves the value
* below.
.param rswitch = 0.35
