v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lna_casc.sch    LNA cascodes, tanks and gate bias
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=o1}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=o2}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=d1}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=d2}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=ct}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=irep}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
T {Cascodes and tanks} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.15 W=10 nf=2 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=o1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=irep}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {60 x 10/0.15, 0.6 mm at about 7 uA/um. Half the first
cut's width, so less of its source junction and Cgs
loads the pair drain and its noise stays small.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M4 L=0.15 W=10 nf=2 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l5 lab=o2}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=irep}
C {lab_pin.sym} 620 -270 0 1 {name=l7 lab=d2}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=vss}
T {Same as M3} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CT1 W=15.15 L=15.15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l9 lab=o1}
C {lab_pin.sym} 1000 -270 0 0 {name=l10 lab=vss}
T {15.15 x 15.15 um, 0.47 pF. With the 12 nH
coil, the cascode, follower and coil
capacitance and the core's tank line it
centres the tank at 1.4 GHz.} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CT2 W=15.15 L=15.15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l11 lab=o2}
C {lab_pin.sym} 1500 -270 0 0 {name=l12 lab=vss}
T {Same as CT1} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=Rt W=2.85 L=9.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 1800 -270 0 0 {name=l31 lab=o2}
C {lab_pin.sym} 1780 -300 0 0 {name=l32 lab=vss}
T {2.85 x 9.3 um, about 1.2 kohm from o1
to o2, so 600 ohm across each tank and a
loaded Q near 3.3. Across the pair of tanks
it carries no DC.} 1760 -240 0 0 0.2 0.2 {}
T {Replica bias} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mrep L=0.15 W=10 nf=2 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=vbias}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=vbias}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=srep}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
T {6 x 10/0.15 diode, 1/50 of the pair. Its Vds is
its Vgs, and the cascode gates are set one replica
Vgs above it, so the pair drains sit at the same
voltage and the 50:1 ratio holds at every corner.} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 200 60 0 0 {name=Rrep W=0.18 L=12.3 model=res_generic_m1 mult=1}
C {lab_pin.sym} 200 30 0 0 {name=l28 lab=srep}
C {lab_pin.sym} 200 90 0 0 {name=l29 lab=vss}
T {met1, 0.18 x 12.3 um, 10.8 ohm. With the srep
strap's 2.6 ohm it is 44 times, the current ratio,
the pair's 0.305 ohm of source wiring, so Mrep sees
the pair's drop, and it follows the metal corner.} 160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mrc L=0.15 W=10 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=irep}
C {lab_pin.sym} 380 60 0 0 {name=l18 lab=irep}
C {lab_pin.sym} 420 90 0 1 {name=l19 lab=vbias}
C {lab_pin.sym} 420 60 0 1 {name=l20 lab=vss}
T {3 x 10/0.15 diode, cascode replica at 0.4 of the
density of M3. Its gate and drain, irep, bias the
cascode gates. The lower density keeps irep about
40 mV down for the pfet mirror at 1.71 V, and leaves
the pair drains 30 mV under the replica.} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=Ccas W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=irep}
C {lab_pin.sym} 800 90 0 0 {name=l22 lab=vss}
T {3 x 30 x 30 um, 5.5 pF. Holds the shared
cascode gate irep at RF ground (20 ohm at 1.4 GHz).} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=Cvb W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l23 lab=vbias}
C {lab_pin.sym} 1200 90 0 0 {name=l24 lab=vss}
T {30 x 30 um, 1.8 pF.
Decouples the replica gate node.} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 60 2 0 {name=Rct W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 30 0 0 {name=l25 lab=vbias}
C {lab_pin.sym} 1600 90 0 0 {name=l26 lab=ct}
C {lab_pin.sym} 1620 60 0 1 {name=l27 lab=vss}
T {Centre tap, 1.41 x 7.5 um, about 2 kohm.
Damps the common mode and keeps the
replica noise off the gates.} 1560 120 0 0 0.2 0.2 {}
