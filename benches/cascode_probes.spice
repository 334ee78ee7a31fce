* one finger of each injection cascode, driven from the deck's vint, vcn, xn, vcp and xp

* The extracted cell numbers its transistors, so each cascode's saturation margin is read
* on these copies. Their sizes follow MNC and MPC in cells/inj.sch.
epn_d pn_d 0 vint 0 1
epn_g pn_g 0 vcn 0 1
epn_s pn_s 0 xn 0 1
xprobe_n pn_d pn_g pn_s 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.25 L=0.6 nf=1 ad=0.181 as=0.363 pd=1.54 ps=3.08
epp_d pp_d 0 vint 0 1
epp_g pp_g 0 vcp 0 1
epp_s pp_s 0 xp 0 1
xprobe_p pp_d pp_g pp_s pp_s sky130_fd_pr__pfet_g5v0d10v5 W=3.5 L=0.6 nf=1 ad=0.508 as=1.015 pd=3.79 ps=7.58
