v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=inm}
C {opin.sym} -200 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 -360 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -200 -320 0 0 {name=p8 lab=vbn}
C {ipin.sym} -200 -280 0 0 {name=p9 lab=vbnc}
T {folded cascode, PMOS input} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -500 0 0 {name=M1
W=32
L=8
nf=8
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail: 8 PMOS units, 20 uA} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -500 0 0 {name=M2
W=80
L=2
nf=8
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
C {lab_pin.sym} 640 -530 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -500 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 -470 0 1 {name=l7 sig_type=std_logic lab=f1}
C {lab_pin.sym} 640 -500 0 1 {name=l8 sig_type=std_logic lab=tail}
T {input pair at 10 uA: 160 um2 each keeps 1/f below thermal} 700 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -500 0 0 {name=M3
W=80
L=2
nf=8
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
C {lab_pin.sym} 1160 -530 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 -500 0 0 {name=l10 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1160 -470 0 1 {name=l11 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1160 -500 0 1 {name=l12 sig_type=std_logic lab=tail}
T {input pair, body on tail} 1220 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -500 0 0 {name=M4
W=24
L=16
nf=6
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
C {lab_pin.sym} 1680 -530 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1640 -500 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {folding sink: 6 NMOS units, 15 uA, low gm for noise} 1740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -240 0 0 {name=M5
W=24
L=16
nf=6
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
C {lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 80 -240 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -210 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {folding sink} 180 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -240 0 0 {name=M6
W=8
L=2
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
C {lab_pin.sym} 640 -270 0 1 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 -240 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 640 -210 0 1 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 640 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode, 5 uA} 700 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -240 0 0 {name=M7
W=8
L=2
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
C {lab_pin.sym} 1160 -270 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 -240 0 0 {name=l26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1160 -210 0 1 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1160 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NMOS cascode} 1220 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -240 0 0 {name=M8
W=16
L=8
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
C {lab_pin.sym} 1680 -270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -240 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1680 -210 0 1 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1680 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {mirror load, 4 PMOS units: 0.3 V of margin at ss_cold} 1740 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 20 0 0 {name=M9
W=16
L=8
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
C {lab_pin.sym} 120 -10 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 20 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 50 0 1 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror load} 180 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 20 0 0 {name=M10
W=24
L=6
nf=3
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
C {lab_pin.sym} 640 -10 0 1 {name=l37 sig_type=std_logic lab=p1}
C {lab_pin.sym} 600 20 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 50 0 1 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 20 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS cascode, 6/24: at L 2 impact ionization cut the gain to 60 dB at ss, -20 C, 3.45 V} 700 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 20 0 0 {name=M11
W=24
L=6
nf=3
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
C {lab_pin.sym} 1160 -10 0 1 {name=l41 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 20 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1160 50 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 20 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS cascode} 1220 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 20 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=7 spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1660 50 0 1 {name=l46 sig_type=std_logic lab=vss}
T {12.7 pF on the gate of MNI, seven units for 60 deg with low resistors and MIM at ss and -20 C} 1740 65 0 0 0.2 0.2 {}
