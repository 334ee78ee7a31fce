v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=hold}
C {opin.sym} 0 -160 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -260 0 0 {name=MS
W=80
L=1
nf=20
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
C {lab_pin.sym} 320 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -260 0 0 {name=l2 lab=vbsf}
C {lab_pin.sym} 320 -230 0 1 {name=l3 lab=out}
C {lab_pin.sym} 320 -260 0 1 {name=l4 lab=vdd}
T {12 fingers of 4/1, 2.4 times MB: 6 uA in weak inversion, 0.1 V across it at the top} 420 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -80 0 0 {name=MF
W=20
L=0.5
nf=20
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
C {lab_pin.sym} 320 -110 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 -80 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l8 lab=out}
T {16 fingers of 1/0.5, the lowest-threshold bin: VSG 0.95 V at ss and -20 C, 0.98 V with low resistors} 420 -90 0 0 0.2 0.2 {}
T {body tied to out to remove the body effect} 420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -260 0 0 {name=MB
W=20
L=1
nf=5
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
C {lab_pin.sym} 920 -290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 880 -260 0 0 {name=l10 lab=vbsf}
C {lab_pin.sym} 920 -230 0 1 {name=l11 lab=vbsf}
C {lab_pin.sym} 920 -260 0 1 {name=l12 lab=vdd}
T {local diode 20/1: the shared PMOS unit saturates at 0.46 V, too much under out} 1020 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -80 0 0 {name=MN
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
C {lab_pin.sym} 920 -110 0 1 {name=l13 lab=vbsf}
C {lab_pin.sym} 880 -80 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 920 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=l16 lab=vss}
T {NMOS unit, 2.5 uA into MB} 1020 -90 0 0 0.2 0.2 {}
