v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tsense.sch    Delta-V_BE temperature sensor with PTAT output
============================================================} -400 -1040 0 0 0.3 0.3 {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=tout}
C {iopin.sym} -400 -850 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -790 0 0 {name=p4 lab=vss}
T {Enable} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -570 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -320 -600 0 0 {name=l3 lab=en}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -480 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -510 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -280 -450 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -320 -480 0 0 {name=l7 lab=en}
C {lab_pin.sym} -280 -480 0 1 {name=l8 lab=vss}
T {Emitter feeds} 0 -1000 0 0 0.4 0.4 {}
T {Gates at enb, so each unit runs at Vsg = vdd
and its Vt mismatch moves the ratio little.
Both emitters sit at one voltage, so the
four-to-one ratio needs no cascode.
Each unit is two 0.5 / 20 in series.} 0 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -820 0 0 {name=MA1T L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -850 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -790 0 1 {name=l10 lab=fa1}
C {lab_pin.sym} -20 -820 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 20 -820 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MA1B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l13 lab=fa1}
C {lab_pin.sym} 20 -670 0 1 {name=l14 lab=e1}
C {lab_pin.sym} -20 -700 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 20 -700 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -820 0 0 {name=MA2T L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -850 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -790 0 1 {name=l18 lab=fa2}
C {lab_pin.sym} 140 -820 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 180 -820 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -700 0 0 {name=MA2B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l21 lab=fa2}
C {lab_pin.sym} 180 -670 0 1 {name=l22 lab=e1}
C {lab_pin.sym} 140 -700 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 180 -700 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -820 0 0 {name=MA3T L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -850 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 340 -790 0 1 {name=l26 lab=fa3}
C {lab_pin.sym} 300 -820 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 340 -820 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -700 0 0 {name=MA3B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -730 0 1 {name=l29 lab=fa3}
C {lab_pin.sym} 340 -670 0 1 {name=l30 lab=e1}
C {lab_pin.sym} 300 -700 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 340 -700 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -820 0 0 {name=MA4T L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -850 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 -790 0 1 {name=l34 lab=fa4}
C {lab_pin.sym} 460 -820 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 500 -820 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -700 0 0 {name=MA4B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -730 0 1 {name=l37 lab=fa4}
C {lab_pin.sym} 500 -670 0 1 {name=l38 lab=e1}
C {lab_pin.sym} 460 -700 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 500 -700 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -820 0 0 {name=MBT L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -850 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 660 -790 0 1 {name=l42 lab=fb}
C {lab_pin.sym} 620 -820 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 660 -820 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -700 0 0 {name=MBB L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -730 0 1 {name=l45 lab=fb}
C {lab_pin.sym} 660 -670 0 1 {name=l46 lab=e2}
C {lab_pin.sym} 620 -700 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 660 -700 0 1 {name=l48 lab=vdd}
T {PNP array, 5 x 5} 900 -1000 0 0 0.4 0.4 {}
T {Q1 at the centre, Q2 the eight around it,
sixteen dummies in the ring. The bases are
not at vss: Q1's is v1, Q2's is v2.} 900 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 900 -800 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -770 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 880 -800 0 0 {name=l50 lab=v1}
C {lab_pin.sym} 920 -830 0 1 {name=l51 lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 1020 -800 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -770 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1000 -800 0 0 {name=l53 lab=v2}
C {lab_pin.sym} 1040 -830 0 1 {name=l54 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1120 -800 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 -800 0 0 {name=l56 lab=v2}
C {lab_pin.sym} 1140 -830 0 1 {name=l57 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1220 -800 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -770 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1200 -800 0 0 {name=l59 lab=v2}
C {lab_pin.sym} 1240 -830 0 1 {name=l60 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1320 -800 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -770 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1300 -800 0 0 {name=l62 lab=v2}
C {lab_pin.sym} 1340 -830 0 1 {name=l63 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1420 -800 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -770 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1400 -800 0 0 {name=l65 lab=v2}
C {lab_pin.sym} 1440 -830 0 1 {name=l66 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1520 -800 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 -770 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1500 -800 0 0 {name=l68 lab=v2}
C {lab_pin.sym} 1540 -830 0 1 {name=l69 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1620 -800 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -770 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1600 -800 0 0 {name=l71 lab=v2}
C {lab_pin.sym} 1640 -830 0 1 {name=l72 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1720 -800 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -770 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1700 -800 0 0 {name=l74 lab=v2}
C {lab_pin.sym} 1740 -830 0 1 {name=l75 lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 900 -660 0 0 {name=QD1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 880 -660 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 920 -690 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1000 -660 0 0 {name=QD2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 980 -660 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1020 -690 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1100 -660 0 0 {name=QD3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1080 -660 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1120 -690 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 -660 0 0 {name=QD4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1180 -660 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1220 -690 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1300 -660 0 0 {name=QD5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1280 -660 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1320 -690 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1400 -660 0 0 {name=QD6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1380 -660 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1420 -690 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1500 -660 0 0 {name=QD7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1480 -660 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 -690 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -660 0 0 {name=QD8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1580 -660 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1620 -690 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 900 -540 0 0 {name=QD9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 880 -540 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 920 -570 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1000 -540 0 0 {name=QD10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 -540 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1020 -570 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1100 -540 0 0 {name=QD11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1080 -540 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1120 -570 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 -540 0 0 {name=QD12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1180 -540 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1220 -570 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1300 -540 0 0 {name=QD13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1280 -540 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 -570 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1400 -540 0 0 {name=QD14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1380 -540 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1420 -570 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1500 -540 0 0 {name=QD15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1480 -540 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 -570 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -540 0 0 {name=QD16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1580 -540 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1620 -570 0 1 {name=l123 lab=vss}
T {Divider, 44 units of 0.35 / 6} 0 -480 0 0 0.4 0.4 {}
T {tout = 44 / 4 (v2 - v1) = 11 Delta-V_BE. Rf = 31 units against
Rh = 9 leaves part of the base currents uncancelled (4 Rh would
cancel them), which trims the PNPs' own curvature; a larger
share would make tout follow the feeds' supply dependence.} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l124 lab=tout}
C {lab_pin.sym} 0 -270 0 1 {name=l125 lab=r1}
C {lab_pin.sym} -20 -300 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 -300 0 0 {name=R2 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -330 0 1 {name=l127 lab=r1}
C {lab_pin.sym} 60 -270 0 1 {name=l128 lab=r2}
C {lab_pin.sym} 40 -300 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -300 0 0 {name=R3 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -330 0 1 {name=l130 lab=r2}
C {lab_pin.sym} 120 -270 0 1 {name=l131 lab=r3}
C {lab_pin.sym} 100 -300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -300 0 0 {name=R4 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -330 0 1 {name=l133 lab=r3}
C {lab_pin.sym} 180 -270 0 1 {name=l134 lab=r4}
C {lab_pin.sym} 160 -300 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=R5 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -330 0 1 {name=l136 lab=r4}
C {lab_pin.sym} 240 -270 0 1 {name=l137 lab=r5}
C {lab_pin.sym} 220 -300 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R6 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l139 lab=r5}
C {lab_pin.sym} 300 -270 0 1 {name=l140 lab=r6}
C {lab_pin.sym} 280 -300 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -300 0 0 {name=R7 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -330 0 1 {name=l142 lab=r6}
C {lab_pin.sym} 360 -270 0 1 {name=l143 lab=r7}
C {lab_pin.sym} 340 -300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -300 0 0 {name=R8 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -330 0 1 {name=l145 lab=r7}
C {lab_pin.sym} 420 -270 0 1 {name=l146 lab=r8}
C {lab_pin.sym} 400 -300 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=R9 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -330 0 1 {name=l148 lab=r8}
C {lab_pin.sym} 480 -270 0 1 {name=l149 lab=r9}
C {lab_pin.sym} 460 -300 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -300 0 0 {name=R10 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -330 0 1 {name=l151 lab=r9}
C {lab_pin.sym} 540 -270 0 1 {name=l152 lab=r10}
C {lab_pin.sym} 520 -300 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R11 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 1 {name=l154 lab=r10}
C {lab_pin.sym} 600 -270 0 1 {name=l155 lab=r11}
C {lab_pin.sym} 580 -300 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -300 0 0 {name=R12 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -330 0 1 {name=l157 lab=r11}
C {lab_pin.sym} 660 -270 0 1 {name=l158 lab=r12}
C {lab_pin.sym} 640 -300 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -300 0 0 {name=R13 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 1 {name=l160 lab=r12}
C {lab_pin.sym} 720 -270 0 1 {name=l161 lab=r13}
C {lab_pin.sym} 700 -300 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -300 0 0 {name=R14 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -330 0 1 {name=l163 lab=r13}
C {lab_pin.sym} 780 -270 0 1 {name=l164 lab=r14}
C {lab_pin.sym} 760 -300 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -300 0 0 {name=R15 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -330 0 1 {name=l166 lab=r14}
C {lab_pin.sym} 840 -270 0 1 {name=l167 lab=r15}
C {lab_pin.sym} 820 -300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R16 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -330 0 1 {name=l169 lab=r15}
C {lab_pin.sym} 900 -270 0 1 {name=l170 lab=r16}
C {lab_pin.sym} 880 -300 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 -300 0 0 {name=R17 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -330 0 1 {name=l172 lab=r16}
C {lab_pin.sym} 960 -270 0 1 {name=l173 lab=r17}
C {lab_pin.sym} 940 -300 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -300 0 0 {name=R18 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l175 lab=r17}
C {lab_pin.sym} 1020 -270 0 1 {name=l176 lab=r18}
C {lab_pin.sym} 1000 -300 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -300 0 0 {name=R19 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -330 0 1 {name=l178 lab=r18}
C {lab_pin.sym} 1080 -270 0 1 {name=l179 lab=r19}
C {lab_pin.sym} 1060 -300 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -300 0 0 {name=R20 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -330 0 1 {name=l181 lab=r19}
C {lab_pin.sym} 1140 -270 0 1 {name=l182 lab=r20}
C {lab_pin.sym} 1120 -300 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R21 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l184 lab=r20}
C {lab_pin.sym} 1200 -270 0 1 {name=l185 lab=r21}
C {lab_pin.sym} 1180 -300 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -300 0 0 {name=R22 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -330 0 1 {name=l187 lab=r21}
C {lab_pin.sym} 1260 -270 0 1 {name=l188 lab=r22}
C {lab_pin.sym} 1240 -300 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R23 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l190 lab=r22}
C {lab_pin.sym} 0 -130 0 1 {name=l191 lab=r23}
C {lab_pin.sym} -20 -160 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 -160 0 0 {name=R24 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -190 0 1 {name=l193 lab=r23}
C {lab_pin.sym} 60 -130 0 1 {name=l194 lab=r24}
C {lab_pin.sym} 40 -160 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -160 0 0 {name=R25 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -190 0 1 {name=l196 lab=r24}
C {lab_pin.sym} 120 -130 0 1 {name=l197 lab=r25}
C {lab_pin.sym} 100 -160 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -160 0 0 {name=R26 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -190 0 1 {name=l199 lab=r25}
C {lab_pin.sym} 180 -130 0 1 {name=l200 lab=r26}
C {lab_pin.sym} 160 -160 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -160 0 0 {name=R27 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -190 0 1 {name=l202 lab=r26}
C {lab_pin.sym} 240 -130 0 1 {name=l203 lab=r27}
C {lab_pin.sym} 220 -160 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=R28 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -190 0 1 {name=l205 lab=r27}
C {lab_pin.sym} 300 -130 0 1 {name=l206 lab=r28}
C {lab_pin.sym} 280 -160 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -160 0 0 {name=R29 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -190 0 1 {name=l208 lab=r28}
C {lab_pin.sym} 360 -130 0 1 {name=l209 lab=r29}
C {lab_pin.sym} 340 -160 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -160 0 0 {name=R30 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -190 0 1 {name=l211 lab=r29}
C {lab_pin.sym} 420 -130 0 1 {name=l212 lab=r30}
C {lab_pin.sym} 400 -160 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -160 0 0 {name=R31 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -190 0 1 {name=l214 lab=r30}
C {lab_pin.sym} 480 -130 0 1 {name=l215 lab=v2}
C {lab_pin.sym} 460 -160 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -160 0 0 {name=R32 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -190 0 1 {name=l217 lab=v2}
C {lab_pin.sym} 540 -130 0 1 {name=l218 lab=r32}
C {lab_pin.sym} 520 -160 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -160 0 0 {name=R33 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -190 0 1 {name=l220 lab=r32}
C {lab_pin.sym} 600 -130 0 1 {name=l221 lab=r33}
C {lab_pin.sym} 580 -160 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -160 0 0 {name=R34 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -190 0 1 {name=l223 lab=r33}
C {lab_pin.sym} 660 -130 0 1 {name=l224 lab=r34}
C {lab_pin.sym} 640 -160 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -160 0 0 {name=R35 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -190 0 1 {name=l226 lab=r34}
C {lab_pin.sym} 720 -130 0 1 {name=l227 lab=v1}
C {lab_pin.sym} 700 -160 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 -160 0 0 {name=R36 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -190 0 1 {name=l229 lab=v1}
C {lab_pin.sym} 780 -130 0 1 {name=l230 lab=r36}
C {lab_pin.sym} 760 -160 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -160 0 0 {name=R37 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -190 0 1 {name=l232 lab=r36}
C {lab_pin.sym} 840 -130 0 1 {name=l233 lab=r37}
C {lab_pin.sym} 820 -160 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -160 0 0 {name=R38 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -190 0 1 {name=l235 lab=r37}
C {lab_pin.sym} 900 -130 0 1 {name=l236 lab=r38}
C {lab_pin.sym} 880 -160 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 -160 0 0 {name=R39 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -190 0 1 {name=l238 lab=r38}
C {lab_pin.sym} 960 -130 0 1 {name=l239 lab=r39}
C {lab_pin.sym} 940 -160 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -160 0 0 {name=R40 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -190 0 1 {name=l241 lab=r39}
C {lab_pin.sym} 1020 -130 0 1 {name=l242 lab=r40}
C {lab_pin.sym} 1000 -160 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -160 0 0 {name=R41 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -190 0 1 {name=l244 lab=r40}
C {lab_pin.sym} 1080 -130 0 1 {name=l245 lab=r41}
C {lab_pin.sym} 1060 -160 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -160 0 0 {name=R42 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -190 0 1 {name=l247 lab=r41}
C {lab_pin.sym} 1140 -130 0 1 {name=l248 lab=r42}
C {lab_pin.sym} 1120 -160 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -160 0 0 {name=R43 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -190 0 1 {name=l250 lab=r42}
C {lab_pin.sym} 1200 -130 0 1 {name=l251 lab=r43}
C {lab_pin.sym} 1180 -160 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -160 0 0 {name=R44 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -190 0 1 {name=l253 lab=r43}
C {lab_pin.sym} 1260 -130 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1240 -160 0 0 {name=l255 lab=vss}
T {Amplifier} 0 0 0 0 0.4 0.4 {}
T {Telescopic first stage. The pair is large for its offset,
which enters Delta-V_BE directly. The cascodes keep the
first stage's output level from moving the offset.} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=12 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l256 lab=a1}
C {lab_pin.sym} 20 430 0 1 {name=l257 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l258 lab=e2}
C {lab_pin.sym} 20 400 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 L=12 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l260 lab=a2}
C {lab_pin.sym} 220 430 0 1 {name=l261 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l262 lab=e1}
C {lab_pin.sym} 220 400 0 1 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MC1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l264 lab=n1}
C {lab_pin.sym} 20 310 0 1 {name=l265 lab=a1}
C {lab_pin.sym} -20 280 0 0 {name=l266 lab=e2}
C {lab_pin.sym} 20 280 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MC2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l268 lab=out1}
C {lab_pin.sym} 220 310 0 1 {name=l269 lab=a2}
C {lab_pin.sym} 180 280 0 0 {name=l270 lab=e2}
C {lab_pin.sym} 220 280 0 1 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l272 lab=p1}
C {lab_pin.sym} 20 190 0 1 {name=l273 lab=n1}
C {lab_pin.sym} -20 160 0 0 {name=l274 lab=v1}
C {lab_pin.sym} 20 160 0 1 {name=l275 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l276 lab=p2}
C {lab_pin.sym} 220 190 0 1 {name=l277 lab=out1}
C {lab_pin.sym} 180 160 0 0 {name=l278 lab=v1}
C {lab_pin.sym} 220 160 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=M3 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l281 lab=p1}
C {lab_pin.sym} -20 60 0 0 {name=l282 lab=n1}
C {lab_pin.sym} 20 60 0 1 {name=l283 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 60 0 0 {name=M4 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l285 lab=p2}
C {lab_pin.sym} 180 60 0 0 {name=l286 lab=n1}
C {lab_pin.sym} 220 60 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l288 lab=tail}
C {lab_pin.sym} 120 550 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 80 520 0 0 {name=l290 lab=nb}
C {lab_pin.sym} 120 520 0 1 {name=l291 lab=vss}
T {lvt load: its lower Vsg leaves room
for the cascodes at ss and 0 C} 260 40 0 0 0.15 0.15 {}
T {Bias} 400 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 160 0 0 {name=MBP L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 470 190 0 1 {name=l293 lab=nb}
C {lab_pin.sym} 430 160 0 0 {name=l294 lab=enb}
C {lab_pin.sym} 470 160 0 1 {name=l295 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MBN L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l296 lab=nb}
C {lab_pin.sym} 470 430 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 430 400 0 0 {name=l298 lab=nb}
C {lab_pin.sym} 470 400 0 1 {name=l299 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MBD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l300 lab=nb}
C {lab_pin.sym} 620 430 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 620 400 0 1 {name=l303 lab=vss}
T {Output stage} 800 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 120 0 0 {name=MSW L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 90 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 870 150 0 1 {name=l305 lab=vs6}
C {lab_pin.sym} 830 120 0 0 {name=l306 lab=enb}
C {lab_pin.sym} 870 120 0 1 {name=l307 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 240 0 0 {name=M6 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 210 0 1 {name=l308 lab=vs6}
C {lab_pin.sym} 870 270 0 1 {name=l309 lab=tout}
C {lab_pin.sym} 830 240 0 0 {name=l310 lab=out1}
C {lab_pin.sym} 870 240 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MSD L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l312 lab=out1}
C {lab_pin.sym} 1020 430 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l314 lab=enb}
C {lab_pin.sym} 1020 400 0 1 {name=l315 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 240 0 0 {name=CC W=20.5 L=20.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1150 210 0 1 {name=l316 lab=out1}
C {lab_pin.sym} 1150 270 0 1 {name=l317 lab=tout}
T {Standby pulls out1 low and opens M6's source,
so that out1 starts low when en rises.
MSD is 2 um long to keep its leakage
off the high-impedance out1 at 85 C.} 800 480 0 0 0.2 0.2 {}
T {Start-up} 1300 0 0 0 0.4 0.4 {}
T {While tout is below 0.6 to 0.65 V, kb is low and MKA and MKB charge
the emitters four to one, so the pair's gate capacitance does not
hold the loop for the weak feeds. Above it kb is at vdd and both
are off. The NAND holds them off while en is low.} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=MIP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 1370 230 0 1 {name=l319 lab=sx}
C {lab_pin.sym} 1330 200 0 0 {name=l320 lab=tout}
C {lab_pin.sym} 1370 200 0 1 {name=l321 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 320 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 290 0 1 {name=l322 lab=sx}
C {lab_pin.sym} 1370 350 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1330 320 0 0 {name=l324 lab=tout}
C {lab_pin.sym} 1370 320 0 1 {name=l325 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 200 0 0 {name=MGP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 1570 230 0 1 {name=l327 lab=kb}
C {lab_pin.sym} 1530 200 0 0 {name=l328 lab=sx}
C {lab_pin.sym} 1570 200 0 1 {name=l329 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MGP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1720 230 0 1 {name=l331 lab=kb}
C {lab_pin.sym} 1680 200 0 0 {name=l332 lab=en}
C {lab_pin.sym} 1720 200 0 1 {name=l333 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 320 0 0 {name=MGN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 290 0 1 {name=l334 lab=kb}
C {lab_pin.sym} 1570 350 0 1 {name=l335 lab=gs}
C {lab_pin.sym} 1530 320 0 0 {name=l336 lab=sx}
C {lab_pin.sym} 1570 320 0 1 {name=l337 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 440 0 0 {name=MGN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 410 0 1 {name=l338 lab=gs}
C {lab_pin.sym} 1570 470 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1530 440 0 0 {name=l340 lab=en}
C {lab_pin.sym} 1570 440 0 1 {name=l341 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 200 0 0 {name=MKA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 170 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 1870 230 0 1 {name=l343 lab=e1}
C {lab_pin.sym} 1830 200 0 0 {name=l344 lab=kb}
C {lab_pin.sym} 1870 200 0 1 {name=l345 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MKB L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l347 lab=e2}
C {lab_pin.sym} 1980 200 0 0 {name=l348 lab=kb}
C {lab_pin.sym} 2020 200 0 1 {name=l349 lab=vdd}
