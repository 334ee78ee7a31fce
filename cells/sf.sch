v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=hold}
C {opin.sym} 0 -240 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -200 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=MLS
W=40
L=0.5
nf=4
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
C {lab_pin.sym} 320 -330 0 1 {name=l1 lab=out}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 320 -270 0 1 {name=l3 lab=ls}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=ls}
T {level shifter, 4 fingers of 10/0.5 in its own p-well over deep n-well, body on ls} 420 -320 0 0 0.2 0.2 {}
T {VGS 0.79 V at ss and -20 C, 60 mV under L 1, so ls keeps 0.25 V at the bottom of the range} 420 -295 0 0 0.2 0.2 {}
T {drain on out: its overlap to the drain follows the hold} 420 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 -100 0 0 {name=DPW
model=model__parasitic__diode_pw2dn
area=1e-6
perim=146
spiceprefix=X
}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -70 0 1 {name=l6 lab=ls}
T {p-well to deep n-well, 13 by 9 um (117 um2, 44 um edge)} 360 -120 0 0 0.2 0.2 {}
T {The kit's pw2dn carries an rs near zero per um2, which leaves microamps of solver error on ls.} 360 -95 0 0 0.2 0.2 {}
T {So it gets a near-zero area and 146 um of edge, within 3 % of the real junction from 1.5 to 3 V.} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=MF
W=40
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
C {lab_pin.sym} 1120 -330 0 1 {name=l7 lab=out}
C {lab_pin.sym} 1080 -300 0 0 {name=l8 lab=ls}
C {lab_pin.sym} 1120 -270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l10 lab=out}
T {20 fingers of 2/1: 16 uA} 1220 -320 0 0 0.2 0.2 {}
T {L 1 because the L 0.5 bin bows the transfer by 0.5 mV} 1220 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -500 0 0 {name=MSB
W=36
L=4
nf=18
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
C {lab_pin.sym} 1120 -530 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l12 lab=vbs}
C {lab_pin.sym} 1120 -470 0 1 {name=l13 lab=ss}
C {lab_pin.sym} 1120 -500 0 1 {name=l14 lab=vdd}
T {self-cascode bottom} 1220 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MS
W=144
L=4
nf=36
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
C {lab_pin.sym} 1120 -130 0 1 {name=l15 lab=ss}
C {lab_pin.sym} 1080 -100 0 0 {name=l16 lab=vbs}
C {lab_pin.sym} 1120 -70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1120 -100 0 1 {name=l18 lab=vdd}
T {36 fingers of 4/4 over 18 of 2/4 (MSB), 18 times MB: 19 uA into out for MF and MLS} 1220 -120 0 0 0.2 0.2 {}
T {Sized for out to settle from a full-scale step within two cycles of the pre-charge at ss and -20 C.} 1220 -95 0 0 0.2 0.2 {}
T {Any slower, and the overlap of MLS to out lifts the released hold by up to 80 mV.} 1220 -70 0 0 0.2 0.2 {}
T {L 4 because the L 2 bin leaks 6 % of its current to the well by impact ionisation at 2 V} 1220 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -500 0 0 {name=MBB
W=2
L=4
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
C {lab_pin.sym} 2720 -530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l20 lab=vbs}
C {lab_pin.sym} 2720 -470 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 2720 -500 0 1 {name=l22 lab=vdd}
T {self-cascode bottom, 2/4} 2820 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -300 0 0 {name=MB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 -330 0 1 {name=l23 lab=sb}
C {lab_pin.sym} 2680 -300 0 0 {name=l24 lab=vbs}
C {lab_pin.sym} 2720 -270 0 1 {name=l25 lab=vbs}
C {lab_pin.sym} 2720 -300 0 1 {name=l26 lab=vdd}
T {local diode, 2 fingers of 4/4} 2820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -100 0 0 {name=MN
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
C {lab_pin.sym} 2720 -130 0 1 {name=l27 lab=vbs}
C {lab_pin.sym} 2680 -100 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 2720 -70 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 2720 -100 0 1 {name=l30 lab=vss}
T {two of the bias cell's 4/16 units in series: 1.1 uA} 2820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 100 0 0 {name=MNB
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
C {lab_pin.sym} 2720 70 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 2680 100 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 2720 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MK
W=120
L=2
nf=30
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
C {lab_pin.sym} 320 170 0 1 {name=l35 lab=ls}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=vbk}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=sk}
C {lab_pin.sym} 320 200 0 1 {name=l38 lab=vss}
T {sink, 30 fingers of 4/2 over 3 of 5/2 (MKB), 3 times MKD: 3.2 uA} 420 180 0 0 0.2 0.2 {}
T {a wide top and the self-cascode keep its output conductance low down to ls 0.2 V} 420 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MKB
W=15
L=2
nf=3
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
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=sk}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vbk}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=vss}
T {self-cascode bottom} 420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MKPB
W=2
L=4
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
C {lab_pin.sym} 1120 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l44 lab=vbs}
C {lab_pin.sym} 1120 30 0 1 {name=l45 lab=skp}
C {lab_pin.sym} 1120 0 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 200 0 0 {name=MKP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=l47 lab=skp}
C {lab_pin.sym} 1080 200 0 0 {name=l48 lab=vbs}
C {lab_pin.sym} 1120 230 0 1 {name=l49 lab=vbk}
C {lab_pin.sym} 1120 200 0 1 {name=l50 lab=vdd}
T {copy of MB and MBB: 1.1 uA into the sink's diode} 1220 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=MKD
W=40
L=2
nf=10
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
C {lab_pin.sym} 1120 370 0 1 {name=l51 lab=vbk}
C {lab_pin.sym} 1080 400 0 0 {name=l52 lab=vbk}
C {lab_pin.sym} 1120 430 0 1 {name=l53 lab=skd}
C {lab_pin.sym} 1120 400 0 1 {name=l54 lab=vss}
T {sink's diode, 10 fingers of 4/2 over one of 5/2} 1220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 600 0 0 {name=MKDB
W=5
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
C {lab_pin.sym} 1120 570 0 1 {name=l55 lab=skd}
C {lab_pin.sym} 1080 600 0 0 {name=l56 lab=vbk}
C {lab_pin.sym} 1120 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l58 lab=vss}
T {level shifter and PMOS follower} -20 -460 0 0 0.4 0.4 {}
