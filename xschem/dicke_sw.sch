v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dicke_sw.sch    Dicke switch and gate drivers
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=p1}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=p2}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=dicke}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vss}
T {RF switches} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mant L=0.15 W=10 nf=2 mult=88 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gant}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {88 x 10/0.15, 880 um. R_on 1.49 ohm at ss_hot on the
extracted cell with the wiring resistance of spice/wiring.spice
(signoff run signoff/dicke_sw.toml). Not wider, because the
drawn array adds about 0.35 pF at each end, which costs match.
Mant is also the pad's path for a negative zap. D_dn keeps
under 0.1 A of -1 A behind its licons and cannot grow under
the pad capacitance row, so Mant's channel and drain junction
take about 0.67 A, and in a zap with dicke high it conducts
up to 0.38 A at up to 3.4 V. Its drain, source and vss wiring
is sized for the bench's split (tests/test_zap_wiring.py).} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mref L=0.15 W=10 nf=2 mult=88 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 580 -300 0 0 {name=l6 lab=gref}
C {lab_pin.sym} 620 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l8 lab=vss}
T {Same as Mant, interleaved with it, so both
ends carry the same off capacitance.} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=Cant W=17.5 L=17.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l9 lab=p1}
C {lab_pin.sym} 1100 -270 0 0 {name=l10 lab=vss}
T {Pad-end tuning cap, 17.5 x 17.5 um, 0.63 pF, top plate
on p1. Set on the extracted cells for S11 under -9.5 dB
at every corner and NF 0.5 dB under its limit at ss_hot,
with the trim at tt on code 7. Being a MIM like the trim,
it follows the same cap corner.} 1060 -240 0 0 0.2 0.2 {}
T {Gate drivers} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=P1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=x1}
C {lab_pin.sym} -20 60 0 0 {name=l12 lab=dicke}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=N1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=x1}
C {lab_pin.sym} -20 180 0 0 {name=l16 lab=dicke}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=vss}
T {Input buffer, n 2/0.15, p 4/0.15.
Small, to load the dicke pin lightly.} -40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=P2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 380 60 0 0 {name=l20 lab=x1}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=N2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 380 180 0 0 {name=l24 lab=x1}
C {lab_pin.sym} 420 210 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l26 lab=vss}
T {Same size as the first buffer, so
both drivers get equal inputs.} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=P3 L=0.15 W=10 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l27 lab=gant}
C {lab_pin.sym} 780 60 0 0 {name=l28 lab=x1}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 60 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=N3 L=0.15 W=10 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l31 lab=gant}
C {lab_pin.sym} 780 180 0 0 {name=l32 lab=x1}
C {lab_pin.sym} 820 210 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l34 lab=vss}
T {gant driver, n 2 x 10/0.15, p 4 x 10/0.15.
Settles the switch gate to 99 percent within
2 ns of a dicke edge (1 ns, 200 ohm) at ss_hot,
in a transient of the extracted cell that is
not kept. The Dicke windows blank 20 ns.} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=P4 L=0.15 W=10 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l35 lab=gref}
C {lab_pin.sym} 1180 60 0 0 {name=l36 lab=x2}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 60 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=N4 L=0.15 W=10 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l39 lab=gref}
C {lab_pin.sym} 1180 180 0 0 {name=l40 lab=x2}
C {lab_pin.sym} 1220 210 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l42 lab=vss}
T {gref driver, same as gant} 1160 240 0 0 0.2 0.2 {}
