v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=det_a}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=det_b}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=gn}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=gp}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=vcn}
C {ipin.sym} -200 -360 0 0 {name=p7 lab=vcp}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=vint}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=xn}
C {iopin.sym} -200 -240 0 0 {name=p10 lab=xp}
T {cascoded injection transistors} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -500 0 0 {name=MNI
W=5
L=0.5
nf=1
mult=2
ad="'1 * W * 0.29 / 2'"
pd="'2 * 1 * (W + 0.29) / 2'"
as="'2 * W * 0.29 / 2'"
ps="'2 * 2 * (W + 0.29) / 2'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=xn}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=det_a}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=vss}
T {MNI: two fingers of 5/0.5 around one xn strip, one device each so the models bin them as drawn} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -500 0 0 {name=MNC
W=1.25
L=0.6
nf=1
mult=2
ad="'1 * W * 0.29 / 2'"
pd="'2 * 1 * (W + 0.29) / 2'"
as="'2 * W * 0.29 / 2'"
ps="'2 * 2 * (W + 0.29) / 2'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -530 0 1 {name=l5 lab=vint}
C {lab_pin.sym} 600 -500 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 640 -470 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 640 -500 0 1 {name=l8 lab=vss}
T {MNC: two 1.25/0.6 fingers around one vint strip; the longer channel keeps xn still near 1.04 V, the width keeps vdsat under 0.15 V} 700 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -500 0 0 {name=MPI
W=4
L=0.5
nf=1
mult=8
ad="'4 * W * 0.29 / 8'"
pd="'2 * 4 * (W + 0.29) / 8'"
as="'5 * W * 0.29 / 8'"
ps="'2 * 5 * (W + 0.29) / 8'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 -530 0 1 {name=l9 lab=det_b}
C {lab_pin.sym} 1120 -500 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1160 -470 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 1160 -500 0 1 {name=l12 lab=det_b}
T {MPI: eight fingers of 4/0.5, weak inversion at 5 uA; body on its source} 1220 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -500 0 0 {name=MPC
W=3.5
L=0.6
nf=1
mult=2
ad="'1 * W * 0.29 / 2'"
pd="'2 * 1 * (W + 0.29) / 2'"
as="'2 * W * 0.29 / 2'"
ps="'2 * 2 * (W + 0.29) / 2'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 -530 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 1640 -500 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 1680 -470 0 1 {name=l15 lab=vint}
C {lab_pin.sym} 1680 -500 0 1 {name=l16 lab=xp}
T {MPC: two 3.5/0.6 fingers around one vint strip in a well of its own on xp, so its impact ionisation current stays inside the stack; as wide as the 8 fF on vint allows, which puts vdsat near 0.15 V at ff, 85 C} 1740 -455 0 0 0.2 0.2 {}
