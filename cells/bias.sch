v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -520 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -480 0 0 {name=p4 lab=vbpc}
C {opin.sym} -200 -440 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 -400 0 0 {name=p6 lab=vbnc}
T {constant-gm bias with start-up} -220 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -500 0 0 {name=M1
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {PMOS unit 4/8: 2.5 uA, every PMOS source copies it} 180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -500 0 0 {name=M2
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
C {lab_pin.sym} 640 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -500 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -470 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS unit, diode for vbp} 700 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -500 0 0 {name=M3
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
C {lab_pin.sym} 1160 -530 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 -500 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS unit 4/16: long L, low gm and 1/f in the sinks it sets} 1220 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -500 0 0 {name=M4
W=16
L=16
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
C {lab_pin.sym} 1680 -530 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1640 -500 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 -470 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1680 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four units against R1 fix the loop current} 1740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -240 0 0 {name=R1
W=0.5
L=107.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -270 0 1 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 100 -210 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -240 0 0 {name=l19 sig_type=std_logic lab=vss}
T {70 kOhm sets 2.5 uA in each branch} 180 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 0 {name=M5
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
C {lab_pin.sym} 640 -270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -240 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -210 0 1 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 640 -240 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {PMOS unit feeding the NMOS cascode bias} 700 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -240 0 0 {name=M6
W=1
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
C {lab_pin.sym} 1160 -270 0 1 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1120 -240 0 0 {name=l25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1160 -210 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -240 0 1 {name=l27 sig_type=std_logic lab=vss}
T {weak diode, vbnc about 1.8 V: 0.6 V across the sinks} 1220 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -240 0 0 {name=M7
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
C {lab_pin.sym} 1680 -270 0 1 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1640 -240 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 -210 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
T {NMOS unit feeding the PMOS cascode bias} 1740 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 20 0 0 {name=M8
W=1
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
C {lab_pin.sym} 120 -10 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 20 0 0 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 50 0 1 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 20 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {weak diode, vbpc about vdd - 2.1 V: 0.6 V across the sources} 180 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 20 0 0 {name=M9
W=0.5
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
C {lab_pin.sym} 640 -10 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 20 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 50 0 1 {name=l38 sig_type=std_logic lab=su1}
C {lab_pin.sym} 640 20 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {start-up pull-up, four in series for 0.45 uA} 700 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 20 0 0 {name=M10
W=0.5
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
C {lab_pin.sym} 1160 -10 0 1 {name=l40 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1120 20 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 50 0 1 {name=l42 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1160 20 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {start-up pull-up} 1220 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 20 0 0 {name=M11
W=0.5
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
C {lab_pin.sym} 1680 -10 0 1 {name=l44 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1640 20 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 50 0 1 {name=l46 sig_type=std_logic lab=su3}
C {lab_pin.sym} 1680 20 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {start-up pull-up} 1740 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 280 0 0 {name=M12
W=0.5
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
C {lab_pin.sym} 120 250 0 1 {name=l48 sig_type=std_logic lab=su3}
C {lab_pin.sym} 80 280 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l50 sig_type=std_logic lab=su}
C {lab_pin.sym} 120 280 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {start-up pull-up} 180 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 280 0 0 {name=M13
W=4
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
C {lab_pin.sym} 640 250 0 1 {name=l52 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 280 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 310 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 280 0 1 {name=l55 sig_type=std_logic lab=vss}
T {holds su low once vbn is up} 700 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 280 0 0 {name=M14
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 250 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 280 0 0 {name=l57 sig_type=std_logic lab=su}
C {lab_pin.sym} 1160 310 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 280 0 1 {name=l59 sig_type=std_logic lab=vss}
T {pulls vbp down while su is high} 1220 325 0 0 0.2 0.2 {}
