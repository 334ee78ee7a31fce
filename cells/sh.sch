v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=vint}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=hold}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vrst}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=smp}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=smpb}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=pre}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=preb}
T {sample} 300 -480 0 0 0.3 0.3 {}
T {No dummies. The smallest the kit allows take up a whole channel charge where the switch leaves about half,} 300 -120 0 0 0.2 0.2 {}
T {so they over-correct, and they cost 2 fF on the hold. Without them the step keeps within 0.09 % of full scale of a line.} 300 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -380 0 0 {name=MSN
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
C {lab_pin.sym} 320 -410 0 1 {name=l1 lab=vint}
C {lab_pin.sym} 280 -380 0 0 {name=l2 lab=smp}
C {lab_pin.sym} 320 -350 0 1 {name=l3 lab=hold}
C {lab_pin.sym} 320 -380 0 1 {name=l4 lab=vss}
T {0.42/0.5, minimum: its channel charge sets the step on the hold} 420 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MSP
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
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=smpb}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vint}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {0.42/0.5, as MSN} 420 -210 0 0 0.2 0.2 {}
T {pre-charge} 1400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -380 0 0 {name=MPC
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
C {lab_pin.sym} 1420 -410 0 1 {name=l17 lab=vrst}
C {lab_pin.sym} 1380 -380 0 0 {name=l18 lab=preb}
C {lab_pin.sym} 1420 -350 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1420 -380 0 1 {name=l20 lab=vdd}
T {minimum size, 60 fF settles in 31 ns} 1520 -390 0 0 0.2 0.2 {}
T {PMOS alone: the hold is pre-charged to vrst, where it conducts well} 1400 -290 0 0 0.2 0.2 {}
T {pre is not used, the PMOS takes preb} 1400 -260 0 0 0.2 0.2 {}
