v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=vint}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=cs}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=vrst}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=rst}
C {ipin.sym} 0 -200 0 0 {name=p7 lab=rstb}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=mode}
C {ipin.sym} 0 -120 0 0 {name=p9 lab=modeb}
C {ipin.sym} 0 -80 0 0 {name=p10 lab=park}
C {ipin.sym} 0 -40 0 0 {name=p11 lab=parkb}
T {reset} 300 -480 0 0 0.3 0.3 {}
T {rst is not used: at vrst = 2.0 V an NMOS adds capacitance and little conductance} 420 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MRP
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
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vrst}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vint}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {PMOS alone, 1/0.5: VSG is at least vrst, 2.0 V, so it conducts over the whole swing} 420 -210 0 0 0.2 0.2 {}
T {with the mode switch in series it settles 1.28 pF well inside the 64 us line's reset} 300 -90 0 0 0.2 0.2 {}
T {mode} 850 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 -380 0 0 {name=MMN
W=0.84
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
C {lab_pin.sym} 870 -410 0 1 {name=l9 lab=vint}
C {lab_pin.sym} 830 -380 0 0 {name=l10 lab=mode}
C {lab_pin.sym} 870 -350 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 870 -380 0 1 {name=l12 lab=vss}
T {0.84/0.5, one finger: small on vint, where it is off in the 10 us window} 970 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 -200 0 0 {name=MMP
W=0.84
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
C {lab_pin.sym} 870 -230 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 830 -200 0 0 {name=l14 lab=modeb}
C {lab_pin.sym} 870 -170 0 1 {name=l15 lab=vint}
C {lab_pin.sym} 870 -200 0 1 {name=l16 lab=vdd}
T {0.84/0.5, as MMN} 970 -210 0 0 0.2 0.2 {}
T {carries CS's share of the 20 nA while integrating, 1 mV across it at most} 850 -90 0 0 0.2 0.2 {}
T {park} 1400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -380 0 0 {name=MPK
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
C {lab_pin.sym} 1420 -410 0 1 {name=l17 lab=vrst}
C {lab_pin.sym} 1380 -380 0 0 {name=l18 lab=parkb}
C {lab_pin.sym} 1420 -350 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 1420 -380 0 1 {name=l20 lab=vdd}
T {1/0.5, only holds CS at vrst} 1520 -390 0 0 0.2 0.2 {}
T {PMOS alone: cs is parked at vrst, where it conducts well, and a fully-on 5 V NMOS reads negative thermal noise in the models} 1400 -290 0 0 0.2 0.2 {}
T {park is not used, the PMOS takes parkb} 1400 -260 0 0 0.2 0.2 {}
