# =============================================================================
# ugaro_core_lines.tcl    Top-level capacitance of the core's lines
# =============================================================================
# Extracts the assembled core hierarchically, so that the top cell holds only
# its own lines, the bond pad and their coupling to the cells, with the
# cells as calls. The injector branch is cut from the p2 bar for the run and
# named, so that its capacitance stands apart from the rest of p2.
gds read ../layout/ugaro_core.gds
load ugaro_core
box 0 0 0 0

# injector branch: met5 from x 124.2 to 129.6 leaves the bar at y 220
box 124.2um 219.7um 129.6um 220.5um
erase metal5
box 126.0um 210.0um 127.6um 211.6um
label inj_line c metal5

select top cell
extract style ngspice(si)
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice scale off
ext2spice format ngspice
ext2spice -o ugaro_core_top.spice
quit -noprompt
