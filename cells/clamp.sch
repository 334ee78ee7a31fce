v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=det_a}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=gp}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=vint}
C {opin.sym} -200 -400 0 0 {name=p6 lab=vcn}
C {opin.sym} -200 -360 0 0 {name=p7 lab=vcp}
C {ipin.sym} -200 -320 0 0 {name=p8 lab=vbp}
C {ipin.sym} -200 -280 0 0 {name=p9 lab=vbn}
T {cascode gate bias and vint clamps} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -500 0 0 {name=MFA
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=vcn}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=det_a}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=vcn}
T {follower on det_a: vcn sits one VSG above, xn 0.1 V above det_a} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -500 0 0 {name=MFAS
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -500 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 640 -470 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} 640 -500 0 1 {name=l8 lab=vdd}
T {PMOS unit, 2.5 uA} 700 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -500 0 0 {name=MFB
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 -530 0 1 {name=l9 lab=u}
C {lab_pin.sym} 1120 -500 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1160 -470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 -500 0 1 {name=l12 lab=u}
T {replica of MPI's density: u follows det_b} 1220 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -500 0 0 {name=MBB
W=8
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1640 -500 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1680 -470 0 1 {name=l15 lab=u}
C {lab_pin.sym} 1680 -500 0 1 {name=l16 lab=vdd}
T {two PMOS units into u} 1740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -240 0 0 {name=MDB
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -270 0 1 {name=l17 lab=u}
C {lab_pin.sym} 80 -240 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 120 -210 0 1 {name=l19 lab=vcp}
C {lab_pin.sym} 120 -240 0 1 {name=l20 lab=u}
T {weaker than MPC: xp sits 0.1 to 0.2 V below det_b} 180 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -240 0 0 {name=MFBS
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -270 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} 600 -240 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 640 -210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -240 0 1 {name=l24 lab=vss}
T {NMOS unit, 2.5 uA} 700 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -240 0 0 {name=MSA
W=0.5
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 -270 0 1 {name=l25 lab=vcn}
C {lab_pin.sym} 1120 -240 0 0 {name=l26 lab=vint}
C {lab_pin.sym} 1160 -210 0 1 {name=l27 lab=gla}
C {lab_pin.sym} 1160 -240 0 1 {name=l28 lab=vcn}
T {low sense: on once vint falls 0.15 to 0.25 V above det_a} 1220 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -240 0 0 {name=MPA
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 -270 0 1 {name=l29 lab=gla}
C {lab_pin.sym} 1640 -240 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1680 -210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 -240 0 1 {name=l32 lab=vss}
T {pull-down, about 0.26 uA} 1740 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 20 0 0 {name=MCA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -10 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 20 0 0 {name=l34 lab=gla}
C {lab_pin.sym} 120 50 0 1 {name=l35 lab=vint}
C {lab_pin.sym} 120 20 0 1 {name=l36 lab=vss}
T {low clamp: gate at vss inside the range} 180 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 20 0 0 {name=MSB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -10 0 1 {name=l37 lab=glb}
C {lab_pin.sym} 600 20 0 0 {name=l38 lab=vint}
C {lab_pin.sym} 640 50 0 1 {name=l39 lab=vcp}
C {lab_pin.sym} 640 20 0 1 {name=l40 lab=vss}
T {high sense: on once vint nears xp} 700 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 20 0 0 {name=MPB
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 -10 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 20 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1160 50 0 1 {name=l43 lab=glb}
C {lab_pin.sym} 1160 20 0 1 {name=l44 lab=vdd}
T {pull-up, about 0.26 uA} 1220 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 20 0 0 {name=MCB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 -10 0 1 {name=l45 lab=vint}
C {lab_pin.sym} 1640 20 0 0 {name=l46 lab=glb}
C {lab_pin.sym} 1680 50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1680 20 0 1 {name=l48 lab=vdd}
T {high clamp: gate at vdd inside the range} 1740 65 0 0 0.2 0.2 {}
