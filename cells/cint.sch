v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vint}
C {iopin.sym} 0 -160 0 0 {name=p2 lab=cs}
C {iopin.sym} 0 -120 0 0 {name=p3 lab=hold}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -100 0 0 {name=CF model=cap_mim_m3_1 W=2.94 L=2.94 MF=6 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l1 lab=vint}
C {lab_pin.sym} 250 -70 0 1 {name=l2 lab=vss}
T {CF, 6 units: with CH and about 17 fF of non-MIM and wiring load, 0.2 pF at typical} 210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -100 0 0 {name=CS model=cap_mim_m3_1 W=2.94 L=2.94 MF=52 spiceprefix=X}
C {lab_pin.sym} 550 -130 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 550 -70 0 1 {name=l4 lab=vss}
T {CS, 52 units and the trims: the 64 us window, 6.4 times the fast total} 510 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -100 0 0 {name=CH model=cap_mim_m3_1 W=2.94 L=2.94 MF=3 spiceprefix=X}
C {lab_pin.sym} 850 -130 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 850 -70 0 1 {name=l6 lab=vss}
T {CH, 3 units, in a column of their own between dummies} 810 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -100 0 0 {name=CD model=cap_mim_m3_1 W=2.94 L=2.94 MF=57 spiceprefix=X}
C {lab_pin.sym} 1150 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1150 -70 0 1 {name=l8 lab=vss}
T {dummies: ring around the 6 x 11 array, its six spare sites, and beside CH} 1110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -100 0 0 {name=CT model=cap_mim_m3_1 W=2.0 L=2.0 MF=2 spiceprefix=X}
C {lab_pin.sym} 1450 -130 0 1 {name=l9 lab=cs}
C {lab_pin.sym} 1450 -70 0 1 {name=l10 lab=vss}
T {CS trim, 2 units of 2.0 x 2.0 um (0.48 of a unit each), point-symmetric about the centre: sets the window ratio finer than one unit} 1410 -40 0 0 0.2 0.2 {}
T {unit 2.94 x 2.94 um, 19.1 fF at tt} 250 -250 0 0 0.25 0.25 {}
T {top plate c0 on the signal, bottom plate c1 on vss} 250 -220 0 0 0.25 0.25 {}
