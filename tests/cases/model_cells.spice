* model_cells.spice    Drawn devices of ref_trim and dicke_sw, in the form of the
* merged extractions (written for tests/test_model.py)
.subckt ref_trim p2 trim0 trim1 trim2 trim3 vdd vss
X1 t0 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X3 t1 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X5 t1 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X7 t2 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X9 t2 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X11 t2 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X13 t2 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X14 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X15 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X17 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X19 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X20 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X21 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X22 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X23 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X24 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X25 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X27 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X28 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X29 t3 p2 sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X30 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X31 p2 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X32 vss p2 vss sky130_fd_pr__res_high_po_5p73 l=3.19
X33 vss p2 vss sky130_fd_pr__res_high_po_5p73 l=3.19
X34 vss p2 vss sky130_fd_pr__res_high_po_5p73 l=3.19
X35 vss p2 vss sky130_fd_pr__res_high_po_5p73 l=3.19
X36 d0 g0 vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=11.16 as=1.45 ps=5.58 w=5 l=0.15 m=4
X40 t0 d0 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X41 t1 d1 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X42 t1 d1 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X43 t2 d2 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X44 t2 d2 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X45 t2 d2 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X46 t2 d2 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X47 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X48 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X49 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X50 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X51 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X52 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X53 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
X54 t3 d3 vss sky130_fd_pr__res_high_po_1p41 l=1.7
.ends ref_trim
.subckt dicke_sw p1 p2 dicke vdd vss
X1 p1 gant vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=11.16 as=1.45 ps=5.58 w=5 l=0.15
X3 p2 gref vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=11.16 as=1.45 ps=5.58 w=5 l=0.15 m=4
X2 p1 vss sky130_fd_pr__cap_mim_m3_1 l=18.5 w=18.5
.ends dicke_sw
