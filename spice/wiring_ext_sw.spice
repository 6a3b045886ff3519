* =============================================================================
* wiring_ext_sw.spice    Wiring resistance of the drawn px, p2 and vss paths
* =============================================================================
* ext_sw is extracted for capacitance only, so every deck that holds it puts
* rext_px in series with its px port, rext_p2 in series with its p2 port and
* rext_vss in series with its vss port (benches/extsw.sp, and the core's
* level above).
*
* Each side is the nodal solve of layout/ext_sw.tcl (python -m ugaro.extwiring):
* the middle of the port's metal to every licon of its stripes, every finger
* drawing an equal share, plus the diffusion from each contact's middle to
* the gate, less the S/D resistance that the kit's nfet_01v8 already puts on
* that side of every finger (its nrd and nrs default to 0.14 / w, which the
* extracted netlist leaves in force). The licons are most of each network:
* 185 ohm each in the kit's Magic technology. S_sh's px side runs from the
* same px feed up the bar to its own band and stripes, and its vss side from
* the middle of the met5 bar at the east end of the vss bus. Only S_sh's
* current uses the vss port, and it passes rext_px on its way, so rext_vss
* is S_sh's two sides less rext_px. tests/test_ext_wiring.py recomputes all
* three from the script.
*
* In series with the vss port, rext_vss also lifts S_x's body, and with it
* p2's junction, by S_sh's current, which S_sh's own bus does not do once the
* core ties its met5 bar to vss. A deck that judges what reaches p2 from px
* with ext low reads high with it, by about a factor of 2 at tt.
*
*            network   access    model     side
*   px       1.0268    0.1937    0.6359    0.5845
*   p2       1.7965    0.1643    0.6359    1.3249
*   S_sh px  3.5504    0.3646    1.4532    2.4618
*   S_sh vss 1.6159    0.4297    1.4532    0.5924
.param rext_px = 0.5845
.param rext_p2 = 1.3249
.param rext_vss = 2.4696
