# =============================================================================
# ugaro_core_lines.tcl    Top-level capacitance of the core's lines
# =============================================================================
# Extracts the assembled core hierarchically, so that the top cell holds only
# its own lines, the bond pad and their coupling to the cells, with the
# cells as calls. The injector branch is cut for the run below the tap of
# ext_sw's p2 strap and named, so that its capacitance stands apart from the
# rest of p2, the strap and the branch above the tap among it.
gds read ../layout/ugaro_core.gds
load ugaro_core
box 0 0 0 0

# injector branch: met5 from x 124.2 to 129.6 from the strap's tap at y
# 205 down to its met4 run at y 199
box 124.2um 203.6um 129.6um 204.4um
erase metal5
box 126.0um 200.6um 127.6um 202.2um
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
