v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
mode_ctl.sch    Mode gates for dicke, hot, ext and en
============================================================} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=dicke}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=hot}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=ext}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=dq}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=hq}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=xq}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=enq}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=enb}
C {iopin.sym} -400 -210 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=vss}
T {Dicke gate} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=PD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=nd}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=dicke}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=PD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 220 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=ND1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=xd}
C {lab_pin.sym} -20 -180 0 0 {name=l11 lab=dicke}
C {lab_pin.sym} 20 -180 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=ND2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l13 lab=xd}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=en}
C {lab_pin.sym} 20 -60 0 1 {name=l16 lab=vss}
T {NAND of dicke and en. en sits next to vss,
so a Dicke clock left running in standby
only moves the stack's middle node.} -40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=PD3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=dq}
C {lab_pin.sym} 420 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=ND3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l21 lab=dq}
C {lab_pin.sym} 420 -150 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 380 -180 0 0 {name=l23 lab=nd}
C {lab_pin.sym} 420 -180 0 1 {name=l24 lab=vss}
T {dq into the driver chain of dicke_sw,
whose first inverter is n 2/0.15, p 4/0.15.} 360 -120 0 0 0.2 0.2 {}
T {Hot gate} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=PH1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=nh}
C {lab_pin.sym} 20 210 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=dicke}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=PH2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=nh}
C {lab_pin.sym} 220 210 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l31 lab=hot}
C {lab_pin.sym} 220 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=PH3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=nh}
C {lab_pin.sym} 420 210 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l35 lab=en}
C {lab_pin.sym} 420 240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=NH1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=nh}
C {lab_pin.sym} 20 390 0 1 {name=l38 lab=xh1}
C {lab_pin.sym} -20 360 0 0 {name=l39 lab=hot}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=NH2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=xh1}
C {lab_pin.sym} 20 510 0 1 {name=l42 lab=xh2}
C {lab_pin.sym} -20 480 0 0 {name=l43 lab=dicke}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=NH3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=xh2}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=en}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {Three-input NAND, stack 3/0.15 for the
same pull-down as the two-input gate.
hq is high only in the reference state
with en and hot both high.} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=PH4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l49 lab=hq}
C {lab_pin.sym} 620 210 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l51 lab=nh}
C {lab_pin.sym} 620 240 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=NH4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l53 lab=hq}
C {lab_pin.sym} 620 390 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 360 0 0 {name=l55 lab=nh}
C {lab_pin.sym} 620 360 0 1 {name=l56 lab=vss}
T {hq into the steering inverters
of noise_inj, a few fF.} 560 420 0 0 0.2 0.2 {}
T {Ext gate} 0 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=PX1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l73 lab=nx}
C {lab_pin.sym} 20 1050 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l75 lab=dicke}
C {lab_pin.sym} 20 1080 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=PX2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l77 lab=nx}
C {lab_pin.sym} 220 1050 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 180 1080 0 0 {name=l79 lab=ext}
C {lab_pin.sym} 220 1080 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1080 0 0 {name=PX3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l81 lab=nx}
C {lab_pin.sym} 420 1050 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 380 1080 0 0 {name=l83 lab=en}
C {lab_pin.sym} 420 1080 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=NX1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=nx}
C {lab_pin.sym} 20 1230 0 1 {name=l86 lab=xx1}
C {lab_pin.sym} -20 1200 0 0 {name=l87 lab=ext}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=NX2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l89 lab=xx1}
C {lab_pin.sym} 20 1350 0 1 {name=l90 lab=xx2}
C {lab_pin.sym} -20 1320 0 0 {name=l91 lab=dicke}
C {lab_pin.sym} 20 1320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=NX3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l93 lab=xx2}
C {lab_pin.sym} 20 1470 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -20 1440 0 0 {name=l95 lab=en}
C {lab_pin.sym} 20 1440 0 1 {name=l96 lab=vss}
T {The hot gate's NAND with ext in place
of hot, en again next to vss. hot does
not enter it, so xq is the same in the
ext state with hot and without.} -40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=PX4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l97 lab=xq}
C {lab_pin.sym} 620 1050 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 580 1080 0 0 {name=l99 lab=nx}
C {lab_pin.sym} 620 1080 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=NX4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l101 lab=xq}
C {lab_pin.sym} 620 1230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l103 lab=nx}
C {lab_pin.sym} 620 1200 0 1 {name=l104 lab=vss}
T {xq into the input inverter of
ext_sw, a few fF, so sized as hq.} 560 1260 0 0 0.2 0.2 {}
T {Enable buffers} 1000 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=PE1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 1020 -330 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l59 lab=en}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=NE1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 1020 -150 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 980 -180 0 0 {name=l63 lab=en}
C {lab_pin.sym} 1020 -180 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=PE2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l65 lab=enq}
C {lab_pin.sym} 1320 -330 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1320 -300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=NE2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l69 lab=enq}
C {lab_pin.sym} 1320 -150 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1280 -180 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 1320 -180 0 1 {name=l72 lab=vss}
T {enb and enq run across the macro to the
power-down switches of out_buf and
noise_inj, about 50 fF each with the
wire. n 2/0.15, p 4/0.15 settle them
in well under a nanosecond.} 960 -120 0 0 0.2 0.2 {}
