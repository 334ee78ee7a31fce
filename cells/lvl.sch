v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=in}
C {opin.sym} -200 -200 0 0 {name=p5 lab=o}
C {opin.sym} -200 -160 0 0 {name=p6 lab=ob}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=M1
W=2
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
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vddd}
T {W/L 2/0.5: only 1.62 V of gate drive, so twice M2} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -160 0 0 {name=M2
W=1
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
C {lab_pin.sym} 80 -160 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 -190 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -160 0 1 {name=l8 lab=vss}
T {W/L 1/0.5: drives the gate of M6 only} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=M3
W=0.42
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
C {lab_pin.sym} 480 -300 0 0 {name=l9 lab=b}
C {lab_pin.sym} 520 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=a}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=vdd}
T {W/L 0.42/1: weak latch, 27 uA at ss -20 C 3.15 V} 460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -160 0 0 {name=M4
W=3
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
C {lab_pin.sym} 480 -160 0 0 {name=l13 lab=in}
C {lab_pin.sym} 520 -190 0 1 {name=l14 lab=a}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l16 lab=vss}
T {W/L 3/0.5: 215 uA at 1.62 V gate, 8x M3 at ss -20 C} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=M5
W=0.42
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
C {lab_pin.sym} 880 -300 0 0 {name=l17 lab=a}
C {lab_pin.sym} 920 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=b}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=vdd}
T {W/L 0.42/1: weak latch, 27 uA at ss -20 C 3.15 V} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -160 0 0 {name=M6
W=3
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
C {lab_pin.sym} 880 -160 0 0 {name=l21 lab=inb}
C {lab_pin.sym} 920 -190 0 1 {name=l22 lab=b}
C {lab_pin.sym} 920 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l24 lab=vss}
T {W/L 3/0.5: 215 uA at 1.62 V gate, 8x M5 at ss -20 C} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M7
W=2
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
C {lab_pin.sym} 1280 -300 0 0 {name=l25 lab=a}
C {lab_pin.sym} 1320 -330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 -270 0 1 {name=l27 lab=o}
C {lab_pin.sym} 1320 -300 0 1 {name=l28 lab=vdd}
T {W/L 2/0.5: switch gates and wiring, 40 fF in 1 ns} 1260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -160 0 0 {name=M8
W=1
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
C {lab_pin.sym} 1280 -160 0 0 {name=l29 lab=a}
C {lab_pin.sym} 1320 -190 0 1 {name=l30 lab=o}
C {lab_pin.sym} 1320 -130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l32 lab=vss}
T {W/L 1/0.5: switch gates and wiring, 40 fF in 1 ns} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=M9
W=2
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
C {lab_pin.sym} 1680 -300 0 0 {name=l33 lab=b}
C {lab_pin.sym} 1720 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l35 lab=ob}
C {lab_pin.sym} 1720 -300 0 1 {name=l36 lab=vdd}
T {W/L 2/0.5: switch gates and wiring, 40 fF in 1 ns} 1660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -160 0 0 {name=M10
W=1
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
C {lab_pin.sym} 1680 -160 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1720 -190 0 1 {name=l38 lab=ob}
C {lab_pin.sym} 1720 -130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l40 lab=vss}
T {W/L 1/0.5: switch gates and wiring, 40 fF in 1 ns} 1660 -110 0 0 0.2 0.2 {}
