v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ext_sw.sch    External reference switch S_x, shunt S_sh and driver
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=px}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=p2}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=xq}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vss}
T {Series switch} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Sx L=0.15 W=8.52 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.28'" pd="'2*int((nf+1)/2) * (W/nf + 0.28)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.28 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=p2}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gx}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=px}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {12 x 8.52/0.15 in nf = 2 pairs, 102 um. p2 takes each pair's
middle stripe, 12 stripes against px's 24, drawn 0.28 um wide with
its licons at the 0.055 um minimum from both gates, 4 fF less
junction at p2 than the gencell's 0.33 um. S_sh holds px at vss
with xq low, so p2 sees all of S_x's off coupling to px, not its
series with px's load, about 1.2 fF more. At ss_hot ext_sw adds
96.7 fF at p2 (locked row 100 fF) and R_on is 11.9 ohm (row 12 ohm)
with the wiring of spice/wiring_ext_sw.spice. The kit's off
capacitance, about 0.8 fF per um at Vds = 0, and 0.17 fF per um of
drawn stripe coupling leave no width that keeps 5 percent margin
on both rows. Source and drain paths are drawn for 0.3 A over
150 ns (tests/test_ext_wiring.py).} -40 -240 0 0 0.2 0.2 {}
T {Shunt switch} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Ssh L=0.15 W=5.12 nf=2 mult=9 ad="'int((nf+1)/2) * W/nf * 0.28'" pd="'2*int((nf+1)/2) * (W/nf + 0.28)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.28 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 lab=px}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l24 lab=vss}
T {9 x 5.12/0.15 in nf = 2 pairs, 46 um, px on the middle
stripes. On whenever S_x is off, it holds px near vss so that
an external source's noise at pad2 reaches p2 through S_x's off
coupling only as (R_sh / (50 + R_sh))^2 of its power. Its px
and vss paths are drawn for 0.3 A over 150 ns, as S_x's are,
because below the pad's -Vt it conducts from vss whatever its
gate; at px = -2.2 V it takes about 45 mA with its junction.} -40 180 0 0 0.2 0.2 {}
T {Driver} 600 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=P1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l5 lab=xb}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=xq}
C {lab_pin.sym} 620 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=N1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 580 -180 0 0 {name=l10 lab=xq}
C {lab_pin.sym} 620 -150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -180 0 1 {name=l12 lab=vss}
T {Input inverter, n 1/0.15, p 2/0.15,
about 6 fF on xq. Its output xb also
drives S_sh's gate.} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=P2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l13 lab=gx}
C {lab_pin.sym} 980 -300 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 1020 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=N2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l17 lab=gx}
C {lab_pin.sym} 980 -180 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 1020 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 -180 0 1 {name=l20 lab=vss}
T {Gate driver, n 0.42/0.5, p 1/0.15, weak on purpose. The
gate then floats at 1.4 GHz, which takes about 7 fF off p2
with S_x off and 0.15 ohm off R_on with it on, for more
coupling from px to p2 through the gate. At ss_hot the gate
is within 1 percent of the rail 4.5 ns after xq rises and
7.6 ns after it falls, and S_sh's gate within 1.1 ns, so S_sh
is off before S_x turns on.} 960 -120 0 0 0.2 0.2 {}
