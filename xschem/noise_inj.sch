v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
noise_inj.sch    Hot reference noise injector
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=inj}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=hq}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=vss}
T {Noise device and steering} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mn L=0.15 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {20 x 1/0.15, about 0.36 mA and gm 3.7 mS at tt.
Short for a gate pole far above the band
with Rg. Its drain noise is the source.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=Rg1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=rg1}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=vss}
T {Rg1 to Rg10, 10 units of 5.73 x 2.24 um in series,
about 2 kohm. Left unbypassed, so Mn amplifies
its thermal noise by gm^2 Rg. Same unit as Rc.} 360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=Rg2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l8 lab=rg1}
C {lab_pin.sym} 600 -270 0 0 {name=l9 lab=rg2}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=Rg3 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 0 {name=l11 lab=rg2}
C {lab_pin.sym} 800 -270 0 0 {name=l12 lab=rg3}
C {lab_pin.sym} 780 -300 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=Rg4 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l14 lab=rg3}
C {lab_pin.sym} 1000 -270 0 0 {name=l15 lab=rg4}
C {lab_pin.sym} 980 -300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=Rg5 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l17 lab=rg4}
C {lab_pin.sym} 1200 -270 0 0 {name=l18 lab=rg5}
C {lab_pin.sym} 1180 -300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=Rg6 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l20 lab=rg5}
C {lab_pin.sym} 1400 -270 0 0 {name=l21 lab=rg6}
C {lab_pin.sym} 1380 -300 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=Rg7 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l23 lab=rg6}
C {lab_pin.sym} 1600 -270 0 0 {name=l24 lab=rg7}
C {lab_pin.sym} 1580 -300 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=Rg8 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l26 lab=rg7}
C {lab_pin.sym} 1800 -270 0 0 {name=l27 lab=rg8}
C {lab_pin.sym} 1780 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=Rg9 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l29 lab=rg8}
C {lab_pin.sym} 2000 -270 0 0 {name=l30 lab=rg9}
C {lab_pin.sym} 1980 -300 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=Rg10 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -330 0 0 {name=l32 lab=rg9}
C {lab_pin.sym} 2200 -270 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 2180 -300 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=Mcm L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l35 lab=vm}
C {lab_pin.sym} 2580 -300 0 0 {name=l36 lab=vcm}
C {lab_pin.sym} 2620 -270 0 1 {name=l37 lab=vn}
C {lab_pin.sym} 2620 -300 0 1 {name=l38 lab=vss}
T {30/0.15, 6 fingers, common cascode. Gate on vcm,
so vn no longer follows the hot node. Wide for
a low Vdsat in the 1.71 V stack.} 2560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=Mch L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l39 lab=hot}
C {lab_pin.sym} 2980 -300 0 0 {name=l40 lab=ghot}
C {lab_pin.sym} 3020 -270 0 1 {name=l41 lab=vm}
C {lab_pin.sym} 3020 -300 0 1 {name=l42 lab=vss}
T {12/0.15, 4 fingers, hot cascode. Short and
narrow for little drain capacitance at the
hot node, wide enough to stay saturated at ss_hot.} 2960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=Mcc L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l43 lab=dummy}
C {lab_pin.sym} 3380 -300 0 0 {name=l44 lab=gcold}
C {lab_pin.sym} 3420 -270 0 1 {name=l45 lab=vm}
C {lab_pin.sym} 3420 -300 0 1 {name=l46 lab=vss}
T {Same as Mch, steers into the dummy} 3360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -300 0 0 {name=RLh W=0.69 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 3800 -270 0 0 {name=l48 lab=hot}
C {lab_pin.sym} 3780 -300 0 0 {name=l49 lab=vss}
T {0.69 x 2.4 um, about 1.7 kohm. Narrow for
little poly area on the hot node. Sets the
hot node near 1.1 V at tt.} 3760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 -300 0 0 {name=RLd W=0.69 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4100 -330 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 4100 -270 0 0 {name=l51 lab=dummy}
C {lab_pin.sym} 4080 -300 0 0 {name=l52 lab=vss}
T {Same as RLh, keeps the supply
current equal in both states} 4060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -300 0 0 {name=Cc W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4400 -330 0 0 {name=l53 lab=hot}
C {lab_pin.sym} 4400 -270 0 0 {name=l54 lab=inj}
T {18 x 18 um, about 0.65 pF. Sized between the
series term G^2 / (omega^2 Cc) and its own bottom
plate. Bottom plate (c1) on inj, top plate on hot.} 4360 -240 0 0 0.2 0.2 {}
T {Cascode gate drivers} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mhp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l55 lab=hqb}
C {lab_pin.sym} -20 60 0 0 {name=l56 lab=hq}
C {lab_pin.sym} 20 30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l58 lab=vdd}
T {1/0.15, local hq inverter} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mhn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l59 lab=hqb}
C {lab_pin.sym} 380 60 0 0 {name=l60 lab=hq}
C {lab_pin.sym} 420 90 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l62 lab=vss}
T {0.5/0.15} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=Mghp L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l63 lab=ghot}
C {lab_pin.sym} 780 60 0 0 {name=l64 lab=hqb}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=vcas}
C {lab_pin.sym} 820 60 0 1 {name=l66 lab=vcas}
T {10/0.15, source on vcas. Wide, so ghot
is held at RF and Mch adds less at hot} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mghn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l67 lab=ghot}
C {lab_pin.sym} 1180 60 0 0 {name=l68 lab=hqb}
C {lab_pin.sym} 1220 90 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l70 lab=vss}
T {0.5/0.15} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=Mgcp L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l71 lab=gcold}
C {lab_pin.sym} 1580 60 0 0 {name=l72 lab=hq}
C {lab_pin.sym} 1620 30 0 1 {name=l73 lab=vcas}
C {lab_pin.sym} 1620 60 0 1 {name=l74 lab=vcas}
T {Same as Mghp, drives gcold} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=Mgcn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l75 lab=gcold}
C {lab_pin.sym} 1980 60 0 0 {name=l76 lab=hq}
C {lab_pin.sym} 2020 90 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l78 lab=vss}
T {0.5/0.15} 1960 120 0 0 0.2 0.2 {}
T {Gate and cascode bias} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mp3 L=2 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l79 lab=vcas}
C {lab_pin.sym} -20 420 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 20 390 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l82 lab=vdd}
T {5 x 5/2, about 17 uA into Rt and Mct.
No cascode, since vcas sits near 1.45 V.} -40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 420 0 0 {name=Rt W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 390 0 0 {name=l83 lab=vcas}
C {lab_pin.sym} 400 450 0 0 {name=l84 lab=vt}
C {lab_pin.sym} 380 420 0 0 {name=l85 lab=vss}
T {0.69 x 75 um, lifts vcas above vt} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=Mct L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l86 lab=vt}
C {lab_pin.sym} 780 420 0 0 {name=l87 lab=vt}
C {lab_pin.sym} 820 450 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l89 lab=vss}
T {1/0.15 diode at the foot of Rt} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=Mp5 L=2 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l90 lab=p5d}
C {lab_pin.sym} 1980 420 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 2020 390 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2020 420 0 1 {name=l93 lab=vdd}
T {5 x 5/2, about 17 uA into Mcr} 1960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 420 0 0 {name=Mpc5 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l94 lab=vcm}
C {lab_pin.sym} 2380 420 0 0 {name=l95 lab=vpc}
C {lab_pin.sym} 2420 390 0 1 {name=l96 lab=p5d}
C {lab_pin.sym} 2420 420 0 1 {name=l97 lab=vdd}
T {5 x 5/0.5, cascode of Mp5, so vcm
does not follow vdd} 2360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=Mcr L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l98 lab=vcm}
C {lab_pin.sym} 1180 420 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 1220 450 0 1 {name=l100 lab=vx}
C {lab_pin.sym} 1220 420 0 1 {name=l101 lab=vss}
T {0.75/0.15 diode, replica of Mcm.
Sets vcm.} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 420 0 0 {name=Rx W=0.69 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 0 {name=l102 lab=vx}
C {lab_pin.sym} 1600 450 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l104 lab=vss}
T {0.69 x 24 um. Lifts the replica
source, which sets the Vds of Mn.} 1560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 420 0 0 {name=Mp4 L=2 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l105 lab=p4d}
C {lab_pin.sym} 2780 420 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 2820 390 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2820 420 0 1 {name=l108 lab=vdd}
T {5 x 5/2, about 17 uA into Mnr} 2760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 420 0 0 {name=Mpc4 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 450 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 3180 420 0 0 {name=l110 lab=vpc}
C {lab_pin.sym} 3220 390 0 1 {name=l111 lab=p4d}
C {lab_pin.sym} 3220 420 0 1 {name=l112 lab=vdd}
T {5 x 5/0.5, cascode of Mp4, so Mn's
current does not follow vdd} 3160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 420 0 0 {name=Mnr L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 390 0 1 {name=l113 lab=vnr}
C {lab_pin.sym} 3980 420 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 4020 450 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4020 420 0 1 {name=l116 lab=vss}
T {1/0.15, 1/20 of Mn. Its gate vbn
biases Mn through Rg.} 3960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=Mcrb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 3580 420 0 0 {name=l118 lab=vcm}
C {lab_pin.sym} 3620 450 0 1 {name=l119 lab=vnr}
C {lab_pin.sym} 3620 420 0 1 {name=l120 lab=vss}
T {1/0.15, replica of Mcm above Mnr, so
Mnr sees the Vds of Mn} 3560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 420 0 0 {name=Ccm W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5200 390 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} 5200 450 0 0 {name=l122 lab=vss}
T {20 x 20 um, 0.8 pF. Holds vcm.} 5160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 420 0 0 {name=Cbn W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4400 390 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 4400 450 0 0 {name=l124 lab=vss}
T {30 x 30 um, 1.8 pF. Bypasses vbn,
so only Rg makes gate noise.} 4360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 420 0 0 {name=Ccas W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 390 0 0 {name=l125 lab=vcas}
C {lab_pin.sym} 4800 450 0 0 {name=l126 lab=vss}
T {30 x 30 um, 1.8 pF. Holds vcas,
the supply of the gate drivers.} 4760 480 0 0 0.2 0.2 {}
T {Constant-gm core} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mp1 L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l127 lab=p1d}
C {lab_pin.sym} -20 780 0 0 {name=l128 lab=pb}
C {lab_pin.sym} 20 750 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l130 lab=vdd}
T {4 x 5/2, core mirror} -40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Mpc1 L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l131 lab=nb}
C {lab_pin.sym} 380 780 0 0 {name=l132 lab=vpc}
C {lab_pin.sym} 420 750 0 1 {name=l133 lab=p1d}
C {lab_pin.sym} 420 780 0 1 {name=l134 lab=vdd}
T {4 x 5/0.5, cascode of Mp1} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=Mp2 L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l135 lab=pb}
C {lab_pin.sym} 780 780 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 820 750 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=l138 lab=vdd}
T {4 x 5/2 diode} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Mnc2 L=0.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l139 lab=pb}
C {lab_pin.sym} 1180 780 0 0 {name=l140 lab=vnc}
C {lab_pin.sym} 1220 810 0 1 {name=l141 lab=n2d}
C {lab_pin.sym} 1220 780 0 1 {name=l142 lab=vss}
T {4 x 10/0.5, shields Mn2 from vdd.
Gate on vnc, which comes up with the core.} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mn1 L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 1580 780 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 1620 810 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l146 lab=vss}
T {2 x 10/2 diode, about 14 uA} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=Mn2 L=2 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l147 lab=n2d}
C {lab_pin.sym} 1980 780 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 2020 810 0 1 {name=l149 lab=ns}
C {lab_pin.sym} 2020 780 0 1 {name=l150 lab=vss}
T {8 x 10/2, K = 4 with Rc in its source} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=Mpcb L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l151 lab=vpc}
C {lab_pin.sym} 2380 780 0 0 {name=l152 lab=vpc}
C {lab_pin.sym} 2420 750 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 780 0 1 {name=l154 lab=vdd}
T {2/2 diode, sets vpc for the
pfet cascodes} 2360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 780 0 0 {name=Mp6 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 810 0 1 {name=l155 lab=vnc}
C {lab_pin.sym} 7380 780 0 0 {name=l156 lab=pb}
C {lab_pin.sym} 7420 750 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 7420 780 0 1 {name=l158 lab=vdd}
T {5/2, about 3.5 uA into Mnd} 7360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 780 0 0 {name=Mnd L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 750 0 1 {name=l159 lab=vnc}
C {lab_pin.sym} 7780 780 0 0 {name=l160 lab=vnc}
C {lab_pin.sym} 7820 810 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 7820 780 0 1 {name=l162 lab=vss}
T {1/4 diode, sets vnc near 0.9 V} 7760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=Mncb L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l163 lab=vpc}
C {lab_pin.sym} 2780 780 0 0 {name=l164 lab=nb}
C {lab_pin.sym} 2820 810 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=l166 lab=vss}
T {10/2, feeds Mpcb} 2760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 780 0 0 {name=Rc1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 750 0 0 {name=l167 lab=ns}
C {lab_pin.sym} 3200 810 0 0 {name=l168 lab=rc1}
C {lab_pin.sym} 3180 780 0 0 {name=l169 lab=vss}
T {Rc1 to Rc20, 20 units of 5.73 x 2.24 um, about
3.9 kohm. Same unit as Rg and R_ref, so gm^2 Rg
follows the reference conductance.} 3160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 780 0 0 {name=Rc2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 750 0 0 {name=l170 lab=rc1}
C {lab_pin.sym} 3400 810 0 0 {name=l171 lab=rc2}
C {lab_pin.sym} 3380 780 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 780 0 0 {name=Rc3 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 750 0 0 {name=l173 lab=rc2}
C {lab_pin.sym} 3600 810 0 0 {name=l174 lab=rc3}
C {lab_pin.sym} 3580 780 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 780 0 0 {name=Rc4 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 750 0 0 {name=l176 lab=rc3}
C {lab_pin.sym} 3800 810 0 0 {name=l177 lab=rc4}
C {lab_pin.sym} 3780 780 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4000 780 0 0 {name=Rc5 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 750 0 0 {name=l179 lab=rc4}
C {lab_pin.sym} 4000 810 0 0 {name=l180 lab=rc5}
C {lab_pin.sym} 3980 780 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 780 0 0 {name=Rc6 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 750 0 0 {name=l182 lab=rc5}
C {lab_pin.sym} 4200 810 0 0 {name=l183 lab=rc6}
C {lab_pin.sym} 4180 780 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4400 780 0 0 {name=Rc7 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 750 0 0 {name=l185 lab=rc6}
C {lab_pin.sym} 4400 810 0 0 {name=l186 lab=rc7}
C {lab_pin.sym} 4380 780 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4600 780 0 0 {name=Rc8 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 750 0 0 {name=l188 lab=rc7}
C {lab_pin.sym} 4600 810 0 0 {name=l189 lab=rc8}
C {lab_pin.sym} 4580 780 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 780 0 0 {name=Rc9 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4800 750 0 0 {name=l191 lab=rc8}
C {lab_pin.sym} 4800 810 0 0 {name=l192 lab=rc9}
C {lab_pin.sym} 4780 780 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 780 0 0 {name=Rc10 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 750 0 0 {name=l194 lab=rc9}
C {lab_pin.sym} 5000 810 0 0 {name=l195 lab=rc10}
C {lab_pin.sym} 4980 780 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5200 780 0 0 {name=Rc11 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5200 750 0 0 {name=l197 lab=rc10}
C {lab_pin.sym} 5200 810 0 0 {name=l198 lab=rc11}
C {lab_pin.sym} 5180 780 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 780 0 0 {name=Rc12 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 750 0 0 {name=l200 lab=rc11}
C {lab_pin.sym} 5400 810 0 0 {name=l201 lab=rc12}
C {lab_pin.sym} 5380 780 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5600 780 0 0 {name=Rc13 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5600 750 0 0 {name=l203 lab=rc12}
C {lab_pin.sym} 5600 810 0 0 {name=l204 lab=rc13}
C {lab_pin.sym} 5580 780 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5800 780 0 0 {name=Rc14 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5800 750 0 0 {name=l206 lab=rc13}
C {lab_pin.sym} 5800 810 0 0 {name=l207 lab=rc14}
C {lab_pin.sym} 5780 780 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6000 780 0 0 {name=Rc15 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 750 0 0 {name=l209 lab=rc14}
C {lab_pin.sym} 6000 810 0 0 {name=l210 lab=rc15}
C {lab_pin.sym} 5980 780 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6200 780 0 0 {name=Rc16 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6200 750 0 0 {name=l212 lab=rc15}
C {lab_pin.sym} 6200 810 0 0 {name=l213 lab=rc16}
C {lab_pin.sym} 6180 780 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6400 780 0 0 {name=Rc17 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 750 0 0 {name=l215 lab=rc16}
C {lab_pin.sym} 6400 810 0 0 {name=l216 lab=rc17}
C {lab_pin.sym} 6380 780 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 780 0 0 {name=Rc18 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 750 0 0 {name=l218 lab=rc17}
C {lab_pin.sym} 6600 810 0 0 {name=l219 lab=rc18}
C {lab_pin.sym} 6580 780 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6800 780 0 0 {name=Rc19 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 750 0 0 {name=l221 lab=rc18}
C {lab_pin.sym} 6800 810 0 0 {name=l222 lab=rc19}
C {lab_pin.sym} 6780 780 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 7000 780 0 0 {name=Rc20 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 750 0 0 {name=l224 lab=rc19}
C {lab_pin.sym} 7000 810 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 6980 780 0 0 {name=l226 lab=vss}
T {Start-up and power-down} 0 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=Msu L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l227 lab=pb}
C {lab_pin.sym} -20 1140 0 0 {name=l228 lab=su}
C {lab_pin.sym} 20 1170 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l230 lab=vss}
T {1/1 start-up. Pulls pb low while the
core is off. Off once Msd holds su low.} -40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1140 0 0 {name=Msv L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1110 0 1 {name=l231 lab=vpc}
C {lab_pin.sym} 4380 1140 0 0 {name=l232 lab=su}
C {lab_pin.sym} 4420 1170 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 4420 1140 0 1 {name=l234 lab=vss}
T {1/1, pulls vpc low with Msu, so
Mpc1 conducts before Mncb does} 4360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1140 0 0 {name=Mpu L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l235 lab=su}
C {lab_pin.sym} 380 1140 0 0 {name=l236 lab=enb}
C {lab_pin.sym} 420 1110 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 420 1140 0 1 {name=l238 lab=vdd}
T {0.42/10 weak pull-up of su,
about 1 uA, off in standby} 360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1140 0 0 {name=Msd L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1110 0 1 {name=l239 lab=su}
C {lab_pin.sym} 780 1140 0 0 {name=l240 lab=nb}
C {lab_pin.sym} 820 1170 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 820 1140 0 1 {name=l242 lab=vss}
T {4/1, a copy of Mn1 that pulls su
low once the core carries current} 760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1140 0 0 {name=Mdp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l243 lab=pb}
C {lab_pin.sym} 1180 1140 0 0 {name=l244 lab=en}
C {lab_pin.sym} 1220 1110 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1220 1140 0 1 {name=l246 lab=vdd}
T {1/0.15, pb to vdd in standby} 1160 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1140 0 0 {name=Mdn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 1 {name=l247 lab=nb}
C {lab_pin.sym} 1580 1140 0 0 {name=l248 lab=enb}
C {lab_pin.sym} 1620 1170 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1620 1140 0 1 {name=l250 lab=vss}
T {1/0.15, nb to vss in standby} 1560 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1140 0 0 {name=Mds L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 1 {name=l251 lab=su}
C {lab_pin.sym} 1980 1140 0 0 {name=l252 lab=enb}
C {lab_pin.sym} 2020 1170 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2020 1140 0 1 {name=l254 lab=vss}
T {1/0.15, holds su low in standby} 1960 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1140 0 0 {name=Mdb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1110 0 1 {name=l255 lab=vbn}
C {lab_pin.sym} 2380 1140 0 0 {name=l256 lab=enb}
C {lab_pin.sym} 2420 1170 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2420 1140 0 1 {name=l258 lab=vss}
T {1/0.15, vbn to vss in standby} 2360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1140 0 0 {name=Mdv L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l259 lab=vpc}
C {lab_pin.sym} 3180 1140 0 0 {name=l260 lab=en}
C {lab_pin.sym} 3220 1110 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 3220 1140 0 1 {name=l262 lab=vdd}
T {1/0.15, vpc to vdd in standby} 3160 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1140 0 0 {name=Mdc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1110 0 1 {name=l263 lab=vcas}
C {lab_pin.sym} 2780 1140 0 0 {name=l264 lab=enb}
C {lab_pin.sym} 2820 1170 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 2820 1140 0 1 {name=l266 lab=vss}
T {1/0.15, vcas to vss in standby} 2760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1140 0 0 {name=Mdg L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1110 0 1 {name=l267 lab=vnc}
C {lab_pin.sym} 3980 1140 0 0 {name=l268 lab=enb}
C {lab_pin.sym} 4020 1170 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 4020 1140 0 1 {name=l270 lab=vss}
T {1/0.15, vnc to vss in standby} 3960 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1140 0 0 {name=Mdm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1110 0 1 {name=l271 lab=vcm}
C {lab_pin.sym} 3580 1140 0 0 {name=l272 lab=enb}
C {lab_pin.sym} 3620 1170 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3620 1140 0 1 {name=l274 lab=vss}
T {1/0.15, vcm to vss in standby} 3560 1200 0 0 0.2 0.2 {}
