v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
out_buf.sch    Output source followers and bias mirrors
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=o1}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=o2}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=irep}
C {iopin.sym} -400 -300 0 0 {name=p9 lab=en}
C {iopin.sym} -400 -270 0 0 {name=p10 lab=enb}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=vss}
T {Source followers} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M5 L=0.15 W=10 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=o1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {4 x 10/0.15 at 1 mA. About 100 ohm out
against 380 ohm of the 0.3 pF load
at 1.4 GHz.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M6 L=0.15 W=10 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=o2}
C {lab_pin.sym} 620 -270 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=vss}
T {Same as M5} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M7 L=0.5 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
T {10 x 4/0.5, 1 mA sink, 10:1 from ibias.
Long channel for output resistance.} -40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=M8 L=0.5 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vss}
T {Same as M7} 560 0 0 0 0.2 0.2 {}
T {Bias mirrors} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {4/0.5 diode, takes the
100 uA from ibias.} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {4/0.5, 100 uA into
the pfet mirror.} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M11 L=0.5 W=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vdd}
T {16 x 8/0.5 diode. Wide, so M10 keeps 0.36 V
above Vdsat at ss, 0 C, 1.71 V (make bench-bias).} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M12 L=0.5 W=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l29 lab=irep}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vdd}
T {16 x 8/0.5, mirrors 100 uA into the replica
stack on irep, which sits at about 1.56 V at
ss, 0 C, so Vdsat must stay near 0.1 V. It keeps
63 mV above Vdsat there (make bench-bias).} 1160 360 0 0 0.2 0.2 {}
T {Standby switches} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} -20 660 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 690 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=vss}
T {4/0.15, takes the 100 uA that stays on ibias
in standby with 30 mV across it at ss, 85 C,
1.71 V, so M7 to M10 are off.} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=irep}
C {lab_pin.sym} 380 660 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 420 690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l40 lab=vss}
T {Same as M13. Pulls the replica and
cascode gates low and carries only
leakage there.} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 660 0 0 {name=M15 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 780 660 0 0 {name=l42 lab=en}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 660 0 1 {name=l44 lab=vdd}
T {One 8/0.5 finger of the mirror's size, which
places it in the pfet row. It holds pgate at
vdd against M10's leakage only.} 760 720 0 0 0.2 0.2 {}
