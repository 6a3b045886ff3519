* =============================================================================
* wiring_ext_sw.spice    Wiring resistance of the drawn px and p2 paths
* =============================================================================
* ext_sw is extracted for capacitance only, so every deck that holds it puts
* rext_px in series with its px port and rext_p2 in series with its p2 port
* (benches/extsw.sp, and the core's level above).
*
* Each is the nodal solve of layout/ext_sw.tcl (python -m ugaro.extwiring):
* the middle of the port's metal to every licon of its stripes, every finger
* drawing an equal share, plus the diffusion from each contact's middle to
* the gate,
* less the S/D resistance that the kit's nfet_01v8 already puts on that side
* of every finger (its nrd and nrs default to 0.14 / w, which the extracted
* netlist leaves in force). The licons are most of each network: 185 ohm
* each in the kit's Magic technology, 0.45 ohm on px and 1.28 ohm on p2.
* tests/test_ext_wiring.py recomputes both from the script.
*
*            network   access    model     held
*   px       1.0291    0.1937    0.6359    0.5869
*   p2       1.7815    0.1937    0.6359    1.3392
.param rext_px = 0.5869
.param rext_p2 = 1.3392
