v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=gn}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=gp}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=vint}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=xn}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=xp}
C {opin.sym} -200 -320 0 0 {name=p8 lab=vcn}
C {opin.sym} -200 -280 0 0 {name=p9 lab=vcp}
C {ipin.sym} -200 -240 0 0 {name=p10 lab=vbp}
T {cascode gate biases and vint clamps} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -500 0 0 {name=M1
W=8
L=4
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=g1}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=vss}
T {PTAT core: M2 is four M1 in weak inversion, so r2 sits 2.5 kT/q up; 4 um long, because both clamp offsets scale with this current} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -500 0 0 {name=M2
W=32
L=4
nf=8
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
C {lab_pin.sym} 640 -530 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 600 -500 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 640 -470 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 640 -500 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -500 0 0 {name=RA
W=0.5
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 -530 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 1140 -470 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1120 -500 0 0 {name=l11 lab=vss}
T {sets the PTAT unit, about 0.36 uA at 27 C} 1220 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -500 0 0 {name=MP1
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
C {lab_pin.sym} 1680 -530 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1640 -500 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 1680 -470 0 1 {name=l14 lab=d2}
C {lab_pin.sym} 1680 -500 0 1 {name=l15 lab=vdd}
T {PMOS unit 4/8, every PTAT source copies it; the long channel keeps each copy within about 2 %} 1740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -240 0 0 {name=MP2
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
C {lab_pin.sym} 120 -270 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 80 -240 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 120 -210 0 1 {name=l18 lab=g1}
C {lab_pin.sym} 120 -240 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 0 {name=MSU
W=0.42
L=20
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
C {lab_pin.sym} 640 -270 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 600 -240 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 640 -210 0 1 {name=l22 lab=g1}
C {lab_pin.sym} 640 -240 0 1 {name=l23 lab=vdd}
T {start-up: a trickle from the main bias keeps the loop off zero} 700 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -240 0 0 {name=PR
W=4.4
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
C {lab_pin.sym} 1160 -270 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1120 -240 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 1160 -210 0 1 {name=l26 lab=d1}
C {lab_pin.sym} 1160 -240 0 1 {name=l27 lab=vdd}
T {a tenth over one unit into the MNI replica} 1220 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -240 0 0 {name=MR1S
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 -270 0 1 {name=l28 lab=d1}
C {lab_pin.sym} 1640 -240 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 1680 -210 0 1 {name=l30 lab=sn}
C {lab_pin.sym} 1680 -240 0 1 {name=l31 lab=vss}
T {MNI's own finger on gn at a twenty-fifth of its density: sn follows det_a by a PTAT step} 1740 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 20 0 0 {name=MSK
W=2
L=1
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
C {lab_pin.sym} 120 -10 0 1 {name=l32 lab=sn}
C {lab_pin.sym} 80 20 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 120 50 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 120 20 0 1 {name=l35 lab=vss}
T {flipped follower: holds sn without loading it} 180 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 20 0 0 {name=P2
W=4
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -10 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 600 20 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 640 50 0 1 {name=l38 lab=vcn}
C {lab_pin.sym} 640 20 0 1 {name=l39 lab=vdd}
T {five units, near MNC's density in MR2} 700 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 20 0 0 {name=MR2
W=1.25
L=0.6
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
C {lab_pin.sym} 1160 -10 0 1 {name=l40 lab=vcn}
C {lab_pin.sym} 1120 20 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 1160 50 0 1 {name=l42 lab=sn}
C {lab_pin.sym} 1160 20 0 1 {name=l43 lab=vss}
T {MNC's own finger as a diode: vcn puts xn 4 kT/q above det_a at 0.8 V} 1220 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 20 0 0 {name=NR
W=8
L=4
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
C {lab_pin.sym} 1680 -10 0 1 {name=l44 lab=d3}
C {lab_pin.sym} 1640 20 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 1680 50 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1680 20 0 1 {name=l47 lab=vss}
T {one unit out of the MPI replica} 1740 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 280 0 0 {name=MR3S
W=4
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 250 0 1 {name=l48 lab=sp}
C {lab_pin.sym} 80 280 0 0 {name=l49 lab=gp}
C {lab_pin.sym} 120 310 0 1 {name=l50 lab=d3}
C {lab_pin.sym} 120 280 0 1 {name=l51 lab=sp}
T {MPI's own finger on gp at a thirtieth of its density: sp sits a PTAT step under det_b} 180 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 280 0 0 {name=PSK
W=8
L=0.5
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
C {lab_pin.sym} 640 250 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l53 lab=d3}
C {lab_pin.sym} 640 310 0 1 {name=l54 lab=sp}
C {lab_pin.sym} 640 280 0 1 {name=l55 lab=vdd}
T {flipped follower from vdd; needs under 0.15 V at 3.15 V} 700 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 280 0 0 {name=N2
W=8
L=4
nf=2
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 250 0 1 {name=l56 lab=vcp}
C {lab_pin.sym} 1120 280 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 1160 310 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1160 280 0 1 {name=l59 lab=vss}
T {three units, under MPC's density in MR4, which lifts xp toward det_b} 1220 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 280 0 0 {name=MR4
W=3.5
L=0.6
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
C {lab_pin.sym} 1680 250 0 1 {name=l60 lab=sp}
C {lab_pin.sym} 1640 280 0 0 {name=l61 lab=vcp}
C {lab_pin.sym} 1680 310 0 1 {name=l62 lab=vcp}
C {lab_pin.sym} 1680 280 0 1 {name=l63 lab=sp}
T {MPC's own finger as a diode} 1740 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 540 0 0 {name=PTH
W=4
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 510 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 80 540 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 120 570 0 1 {name=l66 lab=ah}
C {lab_pin.sym} 120 540 0 1 {name=l67 lab=vdd}
T {four units} 180 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 540 0 0 {name=MSH
W=0.42
L=1.5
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
C {lab_pin.sym} 640 510 0 1 {name=l68 lab=ah}
C {lab_pin.sym} 600 540 0 0 {name=l69 lab=vint}
C {lab_pin.sym} 640 570 0 1 {name=l70 lab=ohc}
C {lab_pin.sym} 640 540 0 1 {name=l71 lab=ah}
T {the only gate on vint for the hot side: minimum width, 1.5 um long to cut its offset} 700 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 540 0 0 {name=MRH
W=0.42
L=1.5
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
C {lab_pin.sym} 1160 510 0 1 {name=l72 lab=bh}
C {lab_pin.sym} 1120 540 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 1160 570 0 1 {name=l74 lab=dhc}
C {lab_pin.sym} 1160 540 0 1 {name=l75 lab=bh}
T {compares vint with MNI's drain replica} 1220 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 540 0 0 {name=RH
W=0.5
L=425
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1660 510 0 1 {name=l76 lab=ah}
C {lab_pin.sym} 1660 570 0 1 {name=l77 lab=bh}
C {lab_pin.sym} 1640 540 0 0 {name=l78 lab=vss}
T {PTAT offset: takes hold about 0.22 V above sn, midway between the NMOS floor and 1.04 V} 1740 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 800 0 0 {name=MKH1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 770 0 1 {name=l79 lab=ohc}
C {lab_pin.sym} 80 800 0 0 {name=l80 lab=sn}
C {lab_pin.sym} 120 830 0 1 {name=l81 lab=oh}
C {lab_pin.sym} 120 800 0 1 {name=l82 lab=ohc}
T {cascode: keeps oh's swing off MSH's gate} 180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 800 0 0 {name=MKH2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 770 0 1 {name=l83 lab=dhc}
C {lab_pin.sym} 600 800 0 0 {name=l84 lab=sn}
C {lab_pin.sym} 640 830 0 1 {name=l85 lab=dh}
C {lab_pin.sym} 640 800 0 1 {name=l86 lab=dhc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 800 0 0 {name=MLH1
W=4
L=4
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
C {lab_pin.sym} 1160 770 0 1 {name=l87 lab=dh}
C {lab_pin.sym} 1120 800 0 0 {name=l88 lab=dh}
C {lab_pin.sym} 1160 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1160 800 0 1 {name=l90 lab=vss}
T {long mirror: a mismatch here moves the current in RH} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 800 0 0 {name=MLH2
W=4
L=4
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
C {lab_pin.sym} 1680 770 0 1 {name=l91 lab=oh}
C {lab_pin.sym} 1640 800 0 0 {name=l92 lab=dh}
C {lab_pin.sym} 1680 830 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1680 800 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1060 0 0 {name=MCH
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
C {lab_pin.sym} 120 1030 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 80 1060 0 0 {name=l96 lab=oh}
C {lab_pin.sym} 120 1090 0 1 {name=l97 lab=xn}
C {lab_pin.sym} 120 1060 0 1 {name=l98 lab=vss}
T {feeds xn, so MNC draws less from vint; gate at vss inside the range} 180 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1060 0 0 {name=NTC
W=8
L=4
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1030 0 1 {name=l99 lab=ac}
C {lab_pin.sym} 600 1060 0 0 {name=l100 lab=g1}
C {lab_pin.sym} 640 1090 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 640 1060 0 1 {name=l102 lab=vss}
T {four units} 700 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 1060 0 0 {name=MSC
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
C {lab_pin.sym} 1160 1030 0 1 {name=l103 lab=occ}
C {lab_pin.sym} 1120 1060 0 0 {name=l104 lab=vint}
C {lab_pin.sym} 1160 1090 0 1 {name=l105 lab=ac}
C {lab_pin.sym} 1160 1060 0 1 {name=l106 lab=vss}
T {the only gate on vint for the cold side} 1220 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1060 0 0 {name=MRC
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
C {lab_pin.sym} 1680 1030 0 1 {name=l107 lab=dcc}
C {lab_pin.sym} 1640 1060 0 0 {name=l108 lab=sp}
C {lab_pin.sym} 1680 1090 0 1 {name=l109 lab=bc}
C {lab_pin.sym} 1680 1060 0 1 {name=l110 lab=vss}
T {compares vint with MPI's drain replica} 1740 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1320 0 0 {name=RC
W=0.5
L=276
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 1290 0 1 {name=l111 lab=bc}
C {lab_pin.sym} 100 1350 0 1 {name=l112 lab=ac}
C {lab_pin.sym} 80 1320 0 0 {name=l113 lab=vss}
T {PTAT offset: takes hold about 0.26 V under sp, midway between 2.25 V and the PMOS ceiling} 180 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1320 0 0 {name=MKC1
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
C {lab_pin.sym} 640 1290 0 1 {name=l114 lab=oc}
C {lab_pin.sym} 600 1320 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 640 1350 0 1 {name=l116 lab=occ}
C {lab_pin.sym} 640 1320 0 1 {name=l117 lab=vss}
T {cascode: keeps oc's swing off MSC's gate} 700 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 1320 0 0 {name=MKC2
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
C {lab_pin.sym} 1160 1290 0 1 {name=l118 lab=dc}
C {lab_pin.sym} 1120 1320 0 0 {name=l119 lab=sp}
C {lab_pin.sym} 1160 1350 0 1 {name=l120 lab=dcc}
C {lab_pin.sym} 1160 1320 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 1320 0 0 {name=MLC1
W=8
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
C {lab_pin.sym} 1680 1290 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1640 1320 0 0 {name=l123 lab=dc}
C {lab_pin.sym} 1680 1350 0 1 {name=l124 lab=dc}
C {lab_pin.sym} 1680 1320 0 1 {name=l125 lab=vdd}
T {wide loads: little headroom at 3.15 V} 1740 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1580 0 0 {name=MLC2
W=8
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
C {lab_pin.sym} 120 1550 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 80 1580 0 0 {name=l127 lab=dc}
C {lab_pin.sym} 120 1610 0 1 {name=l128 lab=oc}
C {lab_pin.sym} 120 1580 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1580 0 0 {name=MCC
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
C {lab_pin.sym} 640 1550 0 1 {name=l130 lab=xp}
C {lab_pin.sym} 600 1580 0 0 {name=l131 lab=oc}
C {lab_pin.sym} 640 1610 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 640 1580 0 1 {name=l133 lab=vdd}
T {takes current from xp, so MPC feeds vint less; gate at vdd inside the range} 700 1625 0 0 0.2 0.2 {}
