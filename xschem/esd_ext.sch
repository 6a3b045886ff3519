v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 esd_ext.sch    Second pad's ESD diodes and rail clamp
==============================================================} -760 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} -740 -800 0 0 {name=p1 lab=pad_up}
C {devices/iopin.sym} -740 -770 0 0 {name=p2 lab=pad_down}
C {devices/iopin.sym} -740 -740 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -740 -710 0 0 {name=p4 lab=vss_clamp}
C {devices/iopin.sym} -740 -680 0 0 {name=p5 lab=vss}
T {D_up's cathodes, the clamp's drains and the drivers' supply are one
drawn rail, vdd. The pad and vss ends of the zap paths have ports of
their own, so that their drawn resistance and the 1.1101 ohm that the
kit's _esd diodes hide sit as resistors in the level above, which
joins pad_up and pad_down at the bond pad and vss_clamp to vss.} -580 -800 0 0 0.25 0.25 {}
T {Pad diodes} -740 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/diode.sym} -640 -440 0 0 {name=D_up[9:0]
model=diode_pd2nw_05v5
area=15.4
perim="15.8 rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} -640 -470 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -640 -410 0 0 {name=l2 lab=pad_up}
T {Ten units of the kit's pd2nw_05v5_esd (area 10,
perimeter 14), drawn as the plain pd2nw_05v5 of
4.4 x 3.5 um as in esd_pad. pad2 has no primary
beside it, so D_up and the clamp take the whole
of +1 A: a tenth unit and the larger clamp hold
the peak near 3.4 V. Each unit adds about 8.3 fF
at px. rs_int=0 is what the ESD model passes to
its plain diode. In parallel the kit's 1.1101 ohm
per unit is 0.111 ohm, placed in the level above
with the licons of the anodes and of their n+
rings.} -740 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} -280 -440 0 0 {name=D_dn[9:0]
model=diode_pw2nd_05v5
area=6.16
perim="10 rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l3 lab=pad_down}
C {devices/lab_pin.sym} -280 -410 0 0 {name=l4 lab=vss}
T {Ten units of pw2nd_05v5_esd (area 4, perimeter
8), drawn as pw2nd_05v5 of 2.2 x 2.8 um. pad2 has
no other path for a -1 A zap, so they take all of
it. Each adds 8.7 fF at zero bias, so there are
as few as hold px above -2.5 V with margin, and
their wide p+ rings carry the licons instead.
1.1101 / 10 ohm and the licons of the cathodes
and of their rings in the level above.} -380 -360 0 0 0.25 0.25 {}
T {Trigger RC} 0 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 80 -460 0 0 {name=R_trig
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -490 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l6 lab=trigger}
C {devices/lab_pin.sym} 60 -460 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -340 0 0 {name=C_trig model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l8 lab=trigger}
C {devices/lab_pin.sym} 80 -310 0 0 {name=l9 lab=vss}
T {About 200 kohm and 5 pF, so RC is near 1 us.
The clamp stays on for several hundred ns
and stays off for supply ramps slower than
10 us. Minimum poly width gives the most
resistance per area. Bottom plate on vss.} 0 -250 0 0 0.25 0.25 {}
T {Inverter chain} 360 -600 0 0 0.5 0.5 {}
T {Every pfet here uses L = 0.25 because pfet_01v8 at L = 0.15 leaks
about 40 nA/um at ff 85 C in the kit models.} 360 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -470 0 0 {name=MP1
L=0.25
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 380 -470 0 0 {name=l12 lab=trigger}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MN1
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l16 lab=trigger}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l17 lab=vss}
T {MP1 is 10 um. At 4 um
the clamp came on late
enough for px to peak in
the first nanosecond of
+1 A, above its flat top.} 360 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -470 0 0 {name=MP2
L=0.25
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -500 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 700 -440 0 1 {name=l19 lab=stage2}
C {devices/lab_pin.sym} 660 -470 0 0 {name=l20 lab=stage1}
C {devices/lab_pin.sym} 700 -470 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -350 0 0 {name=MN2
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 660 -350 0 0 {name=l24 lab=stage1}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l25 lab=vss}
T {MN2 pulls stage2 low
to turn MP3 on within
a nanosecond of a zap.} 640 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -470 0 0 {name=MP3
L=0.25
W=300
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l27 lab=clamp_gate}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l28 lab=stage2}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -350 0 0 {name=MN3
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l30 lab=clamp_gate}
C {devices/lab_pin.sym} 980 -320 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 940 -350 0 0 {name=l32 lab=stage2}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l33 lab=vss}
T {MP3 turns the 9 pF
clamp gate on within
0.6 ns of a zap. MN3
only holds it low
when powered.} 920 -270 0 0 0.25 0.25 {}
T {Rail clamp} 1240 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -410 0 0 {name=M_clamp
L=0.15
W=100
nf=20
mult=66
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l35 lab=vss_clamp}
C {devices/lab_pin.sym} 1260 -410 0 0 {name=l36 lab=clamp_gate}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l37 lab=vss}
T {6600 um as 66 blocks of
20 x 5 um fingers, drawn
as eleven rows of 120.
Holds vdd to 1.33 V at
1 A (tt), with D_up's
2.07 V above it.} 1240 -320 0 0 0.25 0.25 {}
