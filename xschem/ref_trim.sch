v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ref_trim.sch    Reference termination with 4-bit conductance trim
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=p2}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=trim0}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=trim1}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=trim2}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=trim3}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
T {Termination} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 2 0 {name=Rref1 W=5.73 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=p2}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -300 2 0 {name=Rref2 W=5.73 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l4 lab=p2}
C {lab_pin.sym} 200 -270 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -300 2 0 {name=Rref3 W=5.73 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l7 lab=p2}
C {lab_pin.sym} 400 -270 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 2 0 {name=Rref4 W=5.73 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 600 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=vss}
T {Four res_high_po legs, 5.73 x 5.0 um, in parallel
for about 89 ohm, drawn above 50 ohm so that the units'
conductance nulls the imbalance at either resistor
corner. Wide legs keep the head mismatch small, and
four equal legs fit a common centroid.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Cbase W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l13 lab=p2}
C {lab_pin.sym} 1000 -270 0 0 {name=l14 lab=vss}
T {4 x 4 um, 35 fF, the least the wiring beside
it allows. With the array's wiring and off units,
code 7 carries about the pad end's capacitance.} 960 -240 0 0 0.2 0.2 {}
T {Trim bits} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 60 0 0 {name=C0 W=8.3 L=8.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=t0}
C {lab_pin.sym} 20 90 0 0 {name=l16 lab=p2}
T {8.3 x 8.3 um unit, 143 fF, in series with its R_k
and switch. At theta = 1 a unit adds omega C / 2,
0.62 mS at tt, to the conductance at p2, which spreads
the resistor corners' null over codes 3.9 to 10.8.
The bottom plate is on p2 on purpose, so its metal3
capacitance is a fixed part of the reference end.} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=S0 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=d0}
C {lab_pin.sym} -20 330 0 0 {name=l18 lab=g0}
C {lab_pin.sym} 20 360 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vss}
T {20/0.15 nf=4 per unit, R_on 38 ohm at tt and 50 ohm
at ss_hot, under R_k / 10. The kit's on-switch makes
only 0.79 to 0.85 of its channel's thermal noise, so
the loss sits in R_k for p2 to read 4kT Re Z.} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=PA0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l21 lab=b0}
C {lab_pin.sym} -20 560 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=NA0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l25 lab=b0}
C {lab_pin.sym} -20 680 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 20 710 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=PB0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l29 lab=g0}
C {lab_pin.sym} 280 560 0 0 {name=l30 lab=b0}
C {lab_pin.sym} 320 530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 560 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=NB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 650 0 1 {name=l33 lab=g0}
C {lab_pin.sym} 280 680 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 320 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=l36 lab=vss}
T {Bit buffers, n 1/0.15, p 2/0.15. They restore
the level, so a high trim bit switches the
unit in.} -40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=C1 W=8.3 L=8.3 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 620 90 0 0 {name=l38 lab=p2}
T {Bit 1, MF=2} 560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 330 0 0 {name=S1 L=0.15 W=20 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l39 lab=d1}
C {lab_pin.sym} 580 330 0 0 {name=l40 lab=g1}
C {lab_pin.sym} 620 360 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l42 lab=vss}
T {2 units} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=PA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 580 560 0 0 {name=l44 lab=trim1}
C {lab_pin.sym} 620 530 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 620 560 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=NA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 580 680 0 0 {name=l48 lab=trim1}
C {lab_pin.sym} 620 710 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 680 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=PB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l51 lab=g1}
C {lab_pin.sym} 880 560 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 920 530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 560 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=NB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l55 lab=g1}
C {lab_pin.sym} 880 680 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 920 710 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=l58 lab=vss}
T {Bit 1 buffers} 560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 60 0 0 {name=C2 W=8.3 L=8.3 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 1220 90 0 0 {name=l60 lab=p2}
T {Bit 2, MF=4} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=S2 L=0.15 W=20 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l61 lab=d2}
C {lab_pin.sym} 1180 330 0 0 {name=l62 lab=g2}
C {lab_pin.sym} 1220 360 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l64 lab=vss}
T {4 units} 1160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=PA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l65 lab=b2}
C {lab_pin.sym} 1180 560 0 0 {name=l66 lab=trim2}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 560 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=NA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 1180 680 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 1220 710 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 680 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 560 0 0 {name=PB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l73 lab=g2}
C {lab_pin.sym} 1480 560 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 1520 530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 560 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=NB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 650 0 1 {name=l77 lab=g2}
C {lab_pin.sym} 1480 680 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 1520 710 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 680 0 1 {name=l80 lab=vss}
T {Bit 2 buffers} 1160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 60 0 0 {name=C3 W=8.3 L=8.3 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l81 lab=t3}
C {lab_pin.sym} 1820 90 0 0 {name=l82 lab=p2}
T {Bit 3, MF=8} 1760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 330 0 0 {name=S3 L=0.15 W=20 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 300 0 1 {name=l83 lab=d3}
C {lab_pin.sym} 1780 330 0 0 {name=l84 lab=g3}
C {lab_pin.sym} 1820 360 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l86 lab=vss}
T {8 units} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=PA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l87 lab=b3}
C {lab_pin.sym} 1780 560 0 0 {name=l88 lab=trim3}
C {lab_pin.sym} 1820 530 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 560 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=NA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 650 0 1 {name=l91 lab=b3}
C {lab_pin.sym} 1780 680 0 0 {name=l92 lab=trim3}
C {lab_pin.sym} 1820 710 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1820 680 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 560 0 0 {name=PB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l95 lab=g3}
C {lab_pin.sym} 2080 560 0 0 {name=l96 lab=b3}
C {lab_pin.sym} 2120 530 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2120 560 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 0 {name=NB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l99 lab=g3}
C {lab_pin.sym} 2080 680 0 0 {name=l100 lab=b3}
C {lab_pin.sym} 2120 710 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2120 680 0 1 {name=l102 lab=vss}
T {Bit 3 buffers} 1760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 200 2 0 {name=RK0 W=2.85 L=4.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 170 0 0 {name=l200 lab=t0}
C {lab_pin.sym} 20 230 0 0 {name=l201 lab=d0}
C {lab_pin.sym} 40 200 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 200 2 0 {name=RK1 W=2.85 L=4.42 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 620 170 0 0 {name=l203 lab=t1}
C {lab_pin.sym} 620 230 0 0 {name=l204 lab=d1}
C {lab_pin.sym} 640 200 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 200 2 0 {name=RK2 W=2.85 L=4.62 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1220 170 0 0 {name=l206 lab=t2}
C {lab_pin.sym} 1220 230 0 0 {name=l207 lab=d2}
C {lab_pin.sym} 1240 200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 200 2 0 {name=RK3 W=2.85 L=4.62 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1820 170 0 0 {name=l209 lab=t3}
C {lab_pin.sym} 1820 230 0 0 {name=l210 lab=d3}
C {lab_pin.sym} 1840 200 0 1 {name=l211 lab=vss}
T {2.85 x 4.62 um, 670 ohm, and 4.42 um, 648 ohm, in
bits 0 and 1, whose one-unit wires carry more capacitance.
With R_on and the wiring, theta = omega C R = 1 at 1.4 GHz,
1.80 V and 27 C, where the unit's conductance is at its
peak and stationary in R, so the resistor and switch
corners barely move a held code. At 2.85 um the heads'
mismatch keeps the DNL at 0.33 LSB or less.} 80 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=PD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l300 lab=b0}
C {lab_pin.sym} -20 880 0 0 {name=l301 lab=d0}
C {lab_pin.sym} 20 880 0 1 {name=l302 lab=b0}
C {lab_pin.sym} 20 910 0 1 {name=l303 lab=d0}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=PD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l304 lab=b1}
C {lab_pin.sym} 580 880 0 0 {name=l305 lab=d1}
C {lab_pin.sym} 620 880 0 1 {name=l306 lab=b1}
C {lab_pin.sym} 620 910 0 1 {name=l307 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=PD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l308 lab=b2}
C {lab_pin.sym} 1180 880 0 0 {name=l309 lab=d2}
C {lab_pin.sym} 1220 880 0 1 {name=l310 lab=b2}
C {lab_pin.sym} 1220 910 0 1 {name=l311 lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=PD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l312 lab=b3}
C {lab_pin.sym} 1780 880 0 0 {name=l313 lab=d3}
C {lab_pin.sym} 1820 880 0 1 {name=l314 lab=b3}
C {lab_pin.sym} 1820 910 0 1 {name=l315 lab=d3}
T {Drain bias, p 0.42/0.15 from b_k as a diode onto d_k,
its well on b_k. While S_k is off it lifts d_k and t_k
on the switch's leakage to 1.63 to 1.69 V at tt and 1.52
to 1.59 V at ss_hot, clear of the kit's capacitance step
at Vds = 0. Reverse biased, the off drain falls from
13.8 to 9.3 fF a unit, so code 0 drops from 433 to 391
fF and the LSB grows from 57.3 to 60.0 fF at tt. With
S_k on, b_k is low and no current flows. At nA and below
its conductance is near 1e-10 S, so its noise is
negligible against the unit's 4kT Re Y. It is drawn
beside the drain ties, so d_k gains only 1.1 to 1.6 fF,
and the DNL with no mismatch rises from 0.10 to 0.14
LSB. A long pfet from vdd would load d_k at 1.4 GHz with
tens of fF of gate charge and a noiseless real part.} -40 940 0 0 0.2 0.2 {}
