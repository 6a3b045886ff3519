v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lna_pair.sch    LNA input pair
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=d1}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=d2}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=g1}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=g2}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=s1}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=s2}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
T {Input pair} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=10 nf=2 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {300 x 10/0.15, 3 mm per side at 4.1 mA (make bench-bias).
With Cex, fT is 2.29 GHz at tt and 1.86 GHz at ss_hot on
the extracted cell (signoff run signoff/lna_pair.toml). Not
wider, because each drain already carries 0.74 pF of
drawn wiring beside its junctions, which the mid-node
coil must tune out.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M2 L=0.15 W=10 nf=2 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 620 -270 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=vss}
T {Same as M1} 560 -240 0 0 0.2 0.2 {}
T {Gate-source capacitors} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cex1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=g1}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=s1}
T {30 x 30 um, 1.8 pF. Adds to Cgs so that
the gate tunes the 4 nH secondary, and sets
the input off the noise-stationary point
so that the trim acts at first order.} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cex2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=s2}
T {Same as Cex1} 630 -20 0 0 0.2 0.2 {}
