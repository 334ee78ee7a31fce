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
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vint}
T {injection transistors} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -500 0 0 {name=M1
W=16
L=1
nf=2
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=vint}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=gn}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=det_a}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MNI: moderate inversion at 5 uA; wide to stay out of triode down to 0.8 V} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -500 0 0 {name=M2
W=12
L=1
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
C {lab_pin.sym} 640 -530 0 1 {name=l5 sig_type=std_logic lab=det_b}
C {lab_pin.sym} 600 -500 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 -470 0 1 {name=l7 sig_type=std_logic lab=vint}
C {lab_pin.sym} 640 -500 0 1 {name=l8 sig_type=std_logic lab=det_b}
T {MPI: L of 1 um halves its loop load on vint against 0.5 um; body on source} 700 -455 0 0 0.2 0.2 {}
