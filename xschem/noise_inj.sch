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
C {iopin.sym} -400 -300 0 0 {name=p7 lab=nw}
T {Noise device, fold source and steering} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mn L=0.15 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {20/0.15 of 20 fingers, about 0.28 mA and gm 3.3 mS at tt.
Short, so the Rg Cgs corner sits near 4 GHz,
far above the band. Its drain noise is the source.} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=Rg W=0.35 L=1.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=vss}
T {0.35 x 1.64 um, about 2.6 kohm in one segment, so
gn carries about 2 um2 of poly in place of 13 wide
units. Left unbypassed, so Mn amplifies its thermal
noise by gm^2 Rg.} 360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=Mcm L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -330 0 1 {name=l44 lab=x}
C {lab_pin.sym} 4980 -300 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 5020 -270 0 1 {name=l46 lab=vn}
C {lab_pin.sym} 5020 -300 0 1 {name=l47 lab=vss}
T {30/0.15, 6 fingers, cascode of Mn. Gate on
vcm, so Mn sees neither x nor vdd and x
sees little of Mn's drain conductance.} 4960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -300 0 0 {name=Mpf L=0.5 W=4 nf=2 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 5380 -300 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 5420 -270 0 1 {name=l50 lab=x}
C {lab_pin.sym} 5420 -300 0 1 {name=l51 lab=vdd}
T {20 x 4/0.5 of 2 fingers, fold source, about
0.52 mA at tt, so the steering pair carries
0.24 mA. Takes the supply step.} 5360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -300 0 0 {name=Msh L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -330 0 1 {name=l52 lab=x}
C {lab_pin.sym} 5780 -300 0 0 {name=l53 lab=hqb}
C {lab_pin.sym} 5820 -270 0 1 {name=l54 lab=hd}
C {lab_pin.sym} 5820 -300 0 1 {name=l55 lab=nw}
T {20/0.15, 4 fingers, hot steering. Gate at vss
when on, so x sits a Vsg above vss. Small
for little drain capacitance at inj.} 5760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -300 0 0 {name=Msc L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -330 0 1 {name=l56 lab=x}
C {lab_pin.sym} 6180 -300 0 0 {name=l57 lab=hqd}
C {lab_pin.sym} 6220 -270 0 1 {name=l58 lab=dd}
C {lab_pin.sym} 6220 -300 0 1 {name=l59 lab=nw}
T {Msc: same as Msh, steers into the dummy} 6160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6600 -300 0 0 {name=Rs W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 -330 0 0 {name=l60 lab=hd}
C {lab_pin.sym} 6600 -270 0 0 {name=l61 lab=inj}
C {lab_pin.sym} 6580 -300 0 0 {name=l62 lab=vss}
T {1.41 x 1 um, about 0.51 kohm. Keeps a zap at p2
to a few mA through Msh's drain junction. Shorter
than 0.74 kohm, since x's conductance through Msh
reaches inj through it: 10 percent less at inj.} 6560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7000 -300 0 0 {name=Rd W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 -330 0 0 {name=l63 lab=dd}
C {lab_pin.sym} 7000 -270 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 6980 -300 0 0 {name=l65 lab=vss}
T {Same as Rs, so dd sits where hd does} 6960 -240 0 0 0.2 0.2 {}
T {Steering drivers} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mhp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l67 lab=hq}
C {lab_pin.sym} 20 90 0 1 {name=l68 lab=hqb}
C {lab_pin.sym} 20 60 0 1 {name=l69 lab=vdd}
T {1/0.15} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mhn L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l70 lab=hqb}
C {lab_pin.sym} 380 60 0 0 {name=l71 lab=hq}
C {lab_pin.sym} 420 90 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l73 lab=vss}
T {1.25/0.15, holds Msh's gate. Wider than
the other drivers, since its on-resistance
at 1.4 GHz sets how far dT_hot moves with vdd.} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=Mbp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 780 60 0 0 {name=l75 lab=hqb}
C {lab_pin.sym} 820 90 0 1 {name=l76 lab=hqd}
C {lab_pin.sym} 820 60 0 1 {name=l77 lab=vdd}
T {1/0.15, hqd follows hq one
gate later, so Msh turns on first} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mbn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l78 lab=hqd}
C {lab_pin.sym} 1180 60 0 0 {name=l79 lab=hqb}
C {lab_pin.sym} 1220 90 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l81 lab=vss}
T {1/0.15, holds Msc's gate} 1160 120 0 0 0.2 0.2 {}
T {Gate bias of Mn and of the fold source} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mp4 L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 20 450 0 1 {name=l84 lab=p4d}
C {lab_pin.sym} 20 420 0 1 {name=l85 lab=vdd}
T {4 x 5/2, about 14 uA into Mnr} -40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=Mpc4 L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l86 lab=p4d}
C {lab_pin.sym} 380 420 0 0 {name=l87 lab=vpc}
C {lab_pin.sym} 420 450 0 1 {name=l88 lab=vbn}
C {lab_pin.sym} 420 420 0 1 {name=l89 lab=vdd}
T {4 x 5/0.5, cascode of Mp4} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=Mcrb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l90 lab=vbn}
C {lab_pin.sym} 580 420 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 620 450 0 1 {name=l92 lab=vnr}
C {lab_pin.sym} 620 420 0 1 {name=l93 lab=vss}
T {1.5/0.15, 1/20 of Mcm above
Mnr, so Mnr sees the Vds of Mn} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=Mnr L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l94 lab=vnr}
C {lab_pin.sym} 780 420 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 820 450 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l97 lab=vss}
T {1/0.15 diode, 1/20 of Mn.
Its gate vbn biases Mn through Rg.} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=Cbn W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1200 450 0 0 {name=l99 lab=vss}
T {30 x 30 um, 1.8 pF. Bypasses vbn,
so only Rg makes gate noise.} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=Mnp L=2 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l100 lab=npd}
C {lab_pin.sym} 1580 420 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 1620 450 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l103 lab=vss}
T {4 x 10/2, about 26 uA into Mpr} 1560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=Mcp L=0.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l104 lab=vbp}
C {lab_pin.sym} 1780 420 0 0 {name=l105 lab=vnc}
C {lab_pin.sym} 1820 450 0 1 {name=l106 lab=npd}
C {lab_pin.sym} 1820 420 0 1 {name=l107 lab=vss}
T {4 x 10/0.5, cascode of Mnp on the core's vnc,
so Mpf's current does not follow vdd} 1760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=Mpr L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1980 420 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 2020 450 0 1 {name=l110 lab=xr}
C {lab_pin.sym} 2020 420 0 1 {name=l111 lab=vdd}
T {4/0.5, 2 fingers, the unit of Mpf,
with its gate on Msr's drain} 1960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 420 0 0 {name=Msr L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l112 lab=xr}
C {lab_pin.sym} 2180 420 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2220 450 0 1 {name=l114 lab=vbp}
C {lab_pin.sym} 2220 420 0 1 {name=l115 lab=vdd}
T {2/0.15, Msh scaled to Mpr's current. Holds
xr where x sits, so Mpr sees Mpf's Vds
and Mpf's current does not follow vdd.} 2160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 420 0 0 {name=Mp5 L=2 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2780 420 0 0 {name=l117 lab=pb}
C {lab_pin.sym} 2820 450 0 1 {name=l118 lab=p5d}
C {lab_pin.sym} 2820 420 0 1 {name=l119 lab=vdd}
T {5 x 5/2, about 17 uA into Mcr} 2760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 420 0 0 {name=Mpc5 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 390 0 1 {name=l120 lab=p5d}
C {lab_pin.sym} 3180 420 0 0 {name=l121 lab=vpc}
C {lab_pin.sym} 3220 450 0 1 {name=l122 lab=vcm}
C {lab_pin.sym} 3220 420 0 1 {name=l123 lab=vdd}
T {5 x 5/0.5, cascode of Mp5, so vcm
does not follow vdd} 3160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=Mcr L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l124 lab=vcm}
C {lab_pin.sym} 3580 420 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 3620 450 0 1 {name=l126 lab=vx}
C {lab_pin.sym} 3620 420 0 1 {name=l127 lab=vss}
T {1.5/0.15 diode, 1/20 of Mcm.
Sets vcm.} 3560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 420 0 0 {name=Rx W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 390 0 0 {name=l128 lab=vx}
C {lab_pin.sym} 4000 450 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3980 420 0 0 {name=l130 lab=vss}
T {0.69 x 36 um, about 17 kohm. Lifts the
replica's source, which sets the Vds of Mn.} 3960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 420 0 0 {name=Ccm W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4400 390 0 0 {name=l131 lab=vcm}
C {lab_pin.sym} 4400 450 0 0 {name=l132 lab=vss}
T {20 x 20 um, 0.8 pF. Holds vcm.} 4360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 420 0 0 {name=Cbp W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 390 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2400 450 0 0 {name=l134 lab=vbp}
T {20 x 20 um, 0.8 pF. Bypasses vbp
to vdd, so Mpr and Mnp add no noise.} 2360 480 0 0 0.2 0.2 {}
T {Constant-gm core} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mp1 L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 20 810 0 1 {name=l137 lab=p1d}
C {lab_pin.sym} 20 780 0 1 {name=l138 lab=vdd}
T {4 x 5/2, core mirror} -40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Mpc1 L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l139 lab=p1d}
C {lab_pin.sym} 380 780 0 0 {name=l140 lab=vpc}
C {lab_pin.sym} 420 810 0 1 {name=l141 lab=nb}
C {lab_pin.sym} 420 780 0 1 {name=l142 lab=vdd}
T {4 x 5/0.5, cascode of Mp1} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=Mp2 L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 780 780 0 0 {name=l144 lab=pb}
C {lab_pin.sym} 820 810 0 1 {name=l145 lab=pb}
C {lab_pin.sym} 820 780 0 1 {name=l146 lab=vdd}
T {4 x 5/2 diode} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Mnc2 L=0.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l147 lab=pb}
C {lab_pin.sym} 1180 780 0 0 {name=l148 lab=vnc}
C {lab_pin.sym} 1220 810 0 1 {name=l149 lab=n2d}
C {lab_pin.sym} 1220 780 0 1 {name=l150 lab=vss}
T {4 x 10/0.5, shields Mn2 from vdd.
Gate on vnc, which comes up with the core.} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mn1 L=2 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l151 lab=nb}
C {lab_pin.sym} 1580 780 0 0 {name=l152 lab=nb}
C {lab_pin.sym} 1620 810 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l154 lab=vss}
T {2 x 10/2 diode, about 14 uA} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=Mn2 L=2 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l155 lab=n2d}
C {lab_pin.sym} 1980 780 0 0 {name=l156 lab=nb}
C {lab_pin.sym} 2020 810 0 1 {name=l157 lab=ns}
C {lab_pin.sym} 2020 780 0 1 {name=l158 lab=vss}
T {8 x 10/2, K = 4 with Rc in its source} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=Mpcb L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2380 780 0 0 {name=l160 lab=vpc}
C {lab_pin.sym} 2420 810 0 1 {name=l161 lab=vpc}
C {lab_pin.sym} 2420 780 0 1 {name=l162 lab=vdd}
T {2/2 diode, sets vpc for the
pfet cascodes} 2360 840 0 0 0.2 0.2 {}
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
3.9 kohm. Same unit as R_ref, so gm^2 Rg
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
C {sky130_fd_pr/pfet_01v8.sym} 7400 780 0 0 {name=Mp6 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 750 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 7380 780 0 0 {name=l228 lab=pb}
C {lab_pin.sym} 7420 810 0 1 {name=l229 lab=vnc}
C {lab_pin.sym} 7420 780 0 1 {name=l230 lab=vdd}
T {5/2, about 3.5 uA into Mnd} 7360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 780 0 0 {name=Mnd L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 750 0 1 {name=l231 lab=vnc}
C {lab_pin.sym} 7780 780 0 0 {name=l232 lab=vnc}
C {lab_pin.sym} 7820 810 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 7820 780 0 1 {name=l234 lab=vss}
T {1/4 diode, sets vnc near 0.9 V} 7760 840 0 0 0.2 0.2 {}
T {Start-up and power-down} 0 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=Msu L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l235 lab=pb}
C {lab_pin.sym} -20 1140 0 0 {name=l236 lab=su}
C {lab_pin.sym} 20 1170 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l238 lab=vss}
T {1/1 start-up. Pulls pb low while the
core is off. Off once Msd holds su low.} -40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1140 0 0 {name=Mpu L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 380 1140 0 0 {name=l240 lab=enb}
C {lab_pin.sym} 420 1170 0 1 {name=l241 lab=su}
C {lab_pin.sym} 420 1140 0 1 {name=l242 lab=vdd}
T {0.42/10 weak pull-up of su,
about 1 uA, off in standby} 360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1140 0 0 {name=Msd L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1110 0 1 {name=l243 lab=su}
C {lab_pin.sym} 780 1140 0 0 {name=l244 lab=nb}
C {lab_pin.sym} 820 1170 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 820 1140 0 1 {name=l246 lab=vss}
T {4/1, a copy of Mn1 that pulls su
low once the core carries current} 760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1140 0 0 {name=Mdp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1180 1140 0 0 {name=l248 lab=en}
C {lab_pin.sym} 1220 1170 0 1 {name=l249 lab=pb}
C {lab_pin.sym} 1220 1140 0 1 {name=l250 lab=vdd}
T {1/0.15, pb to vdd in standby} 1160 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1140 0 0 {name=Mdn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 1 {name=l251 lab=nb}
C {lab_pin.sym} 1580 1140 0 0 {name=l252 lab=enb}
C {lab_pin.sym} 1620 1170 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1620 1140 0 1 {name=l254 lab=vss}
T {1/0.15, nb to vss in standby} 1560 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1140 0 0 {name=Mds L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 1 {name=l255 lab=su}
C {lab_pin.sym} 1980 1140 0 0 {name=l256 lab=enb}
C {lab_pin.sym} 2020 1170 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2020 1140 0 1 {name=l258 lab=vss}
T {1/0.15, holds su low in standby} 1960 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1140 0 0 {name=Mdb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1110 0 1 {name=l259 lab=vbn}
C {lab_pin.sym} 2380 1140 0 0 {name=l260 lab=enb}
C {lab_pin.sym} 2420 1170 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2420 1140 0 1 {name=l262 lab=vss}
T {1/0.15, vbn to vss in standby} 2360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1140 0 0 {name=Mdf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1110 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2780 1140 0 0 {name=l264 lab=en}
C {lab_pin.sym} 2820 1170 0 1 {name=l265 lab=vbp}
C {lab_pin.sym} 2820 1140 0 1 {name=l266 lab=vdd}
T {1/0.15, vbp to vdd in standby} 2760 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1140 0 0 {name=Mdv L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1110 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 3180 1140 0 0 {name=l268 lab=en}
C {lab_pin.sym} 3220 1170 0 1 {name=l269 lab=vpc}
C {lab_pin.sym} 3220 1140 0 1 {name=l270 lab=vdd}
T {1/0.15, vpc to vdd in standby} 3160 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1140 0 0 {name=Mdg L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1110 0 1 {name=l271 lab=vnc}
C {lab_pin.sym} 3580 1140 0 0 {name=l272 lab=enb}
C {lab_pin.sym} 3620 1170 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3620 1140 0 1 {name=l274 lab=vss}
T {1/0.15, vnc to vss in standby} 3560 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1140 0 0 {name=Mdm L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1110 0 1 {name=l275 lab=vcm}
C {lab_pin.sym} 4380 1140 0 0 {name=l276 lab=enb}
C {lab_pin.sym} 4420 1170 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 4420 1140 0 1 {name=l278 lab=vss}
T {1/0.15, vcm to vss in standby} 4360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1140 0 0 {name=Msv L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1110 0 1 {name=l279 lab=vpc}
C {lab_pin.sym} 3980 1140 0 0 {name=l280 lab=su}
C {lab_pin.sym} 4020 1170 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 4020 1140 0 1 {name=l282 lab=vss}
T {1/1, pulls vpc low with Msu, so
Mpc1 conducts before Mncb does} 3960 1200 0 0 0.2 0.2 {}
