# =============================================================================
# esd_pad.tcl    Pad ESD cell: diodes, RC-triggered clamp and drivers
# =============================================================================
# The drawing is layout/esd_cell.tcl, shared with esd_ext; the zap paths'
# resistance is in spice/wiring_esd_pad.spice.
#
# Every pad metal, ring metal beside a junction and cut beyond what the zap
# needs adds to the pad node's capacitance, so the stacks hold no more cuts
# than their current asks for. With ten ringed D_up units the node sat within
# 1 fF of its 160 fF row, so D_up has nine, the ninth alone in the top row,
# and the clamp five rows of 120 fingers, whose drain bus lies beside D_up's
# cathode bus.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# pad diodes: units, columns, and each anode (D_up) and cathode (D_dn), um
set NUP         9
set UP_COLS     2
set UP_W        4.4
set UP_H        3.5
set NDN         4
set DN_COLS     1
set DN_W        2.8
set DN_H        2.2
set DIFF_GAP    0.45    ;# junction to its tap ring
set RING_IN     0.25    ;# ring edge facing a junction to the ring's li
set JCT_IN      0.25    ;# junction edge to its licon region

# tap rings: stripes between the rows and sides between the columns, D_up's
# then D_dn's
set TAP_W       3.2
set DN_TAP_W    2.2
set SIDE_W      1.2
set DN_SIDE_W   1.2

# a junction's mcon, via1, via2, via3 and via4 regions, x by y, centred
set UP_STACK    {1.3 0.9 1.55 0.9 1.9 0.7 2.0 0.75 2.78 1.2}
set DN_STACK    {1.3 0.9 1.55 0.9 1.9 0.7 2.0 0.75 2.78 1.2}

# D_up's cathode bus (met1 to met4), D_dn's return bus (met1 to met3), and
# their gap to the rings
set UBUS_W      4.0
set RBUS_W      2.5
set BUS_GAP     3.0

# clamp: rows of one gencell each, finger width, strap height, met3/met4
# d/s lines (drain first from the west) and the met3 to met5 buses
set CL_ROWS     5
set CL_NF       120
set CL_WF       5.0
set CL_HS       2.2
set CL_LW       2.2
set CL_LINES    16
set CL_BUS_H    6.0
set CL_GAP      3.0     ;# guard ring to the clamp's rows

# guard ring: n-well width and its clearance to the diodes' p+ ring
set GR_W        2.0
set GR_GAP      1.5
set SPINE       1.6     ;# width of the pad combs' spines

# R_trig: snake of ten 20.3 um segments, which Magic extracts as L = 200 um
set RT_L        20.3
set RT_NX       10

# C_trig: 2 x 2 units on one met3 plate
set CT_SIDE     25.0

# inverters from the clamp eastwards: {pfet w l nf, nfet w l nf}
set INVERTERS {
    {5 0.25 60 5 0.15 8}
    {5 0.25 2  5 0.15 4}
    {4 0.25 1  2 0.15 1}
}

set CELL esd_pad
source [file join [file dirname [info script]] esd_cell.tcl]
