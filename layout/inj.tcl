# inj: cascoded injection transistors, NMOS pair below, PMOS pair above in det_b's wells

set cell inj
set top ${cell}_draft

source [file join [file dirname [info script]] draw.tcl]

# m1 to m2 on one strip of a narrow device
proc short_via {name j dy {size 0.32}} {
    via via1 [strip $name $j] [expr {[get $name y] + $dy}] $size
}

# The cascodes' vint strips and MNI's xn strip are drawn without m1 (viasrc 0), so that they
# do not couple to the strips beside them, and are taken up through a single contact.
proc li_contact {name j dy} {
    via mcon [strip $name $j] [expr {[get $name y] + $dy}] 0.23
}

# device rows, bottom to top: MNI, MNC, MPC, MPI
device_with mni nfet 5 0.5 2 {viasrc 0}
device_with mnc nfet 1.25 0.6 2 {viasrc 0}
device_with mpc pfet 3.5 0.6 2 {viasrc 0}
device mpi pfet 4 0.5 8

set y 0
foreach {row name gap_above} {1 mni 1.0 2 mnc 0.8 3 mpc 3 4 mpi 0} {
    set half [get $name half_h]
    set row_y($row) [expr {$y + $half}]
    set y [expr {$y + 2 * $half + $gap_above}]
    place $name 0 $row_y($row)
}

# trunks in m1: vss and the detector nodes on the left, xn and xp on the right
set widest [tcl::mathfunc::max [get mni half_w] [get mpi half_w]]
set inner [expr {$widest + 1.5}]
foreach {net index} {vss 0 det_a 1 det_b 2} {
    set left($net) [expr {-$inner - $index * 1.5}]
}
set right(xn) [expr {[tcl::mathfunc::max [get mni half_w] [get mnc half_w]] + 0.8}]
set right(xp) [expr {[tcl::mathfunc::max [get mpc half_w] [get mpi half_w]] + 0.8}]
set left_edge [expr {$left(det_b) - 1.0}]

# MNI: sources to det_a, the drain to xn, both gates to gn
bus mni {0 2} -1.5 $left(det_a)
bus mni {1} 1.5 $right(xn)
li_contact mni 1 1.5
set y_gn [gates mni {0 1} 1 $left_edge 0]
tap mni -1 $left(vss)

# MNC: outer strips to xn on a narrow track, the middle strip is vint
set y_xn [expr {[get mnc y] - 0.25}]
hwire m2 $y_xn [expr {[strip mnc 0] - 0.16}] [expr {$right(xn) + 0.16}] 0.32
short_via mnc 0 -0.25
short_via mnc 2 -0.25
via via1 $right(xn) $y_xn
set y_vint_n [expr {[get mnc y] + 0.3}]
li_contact mnc 1 0.3
short_via mnc 1 0.3
set y_vcn [gates mnc {0 1} -1 $left_edge 0]
tap mnc -1 $left(vss)

# MPC: outer strips to xp, the middle strip is vint; its own well sits on xp
set y_xp [expr {[get mpc y] + 0.6}]
bus mpc {0 2} 0.6 $right(xp)
set y_vint_p [expr {[get mpc y] - 1.3}]
li_contact mpc 1 -1.3
short_via mpc 1 -1.3
set y_vcp [gates mpc {0 1} 1 $left_edge 0]
tap mpc 1 $right(xp)

# MPI: sources and well at det_b, drains to xp, every gate to gp
bus mpi {0 2 4 6 8} 1.5 $left(det_b)
bus mpi {1 3 5 7} -1.5 $right(xp)
set y_gp [gates mpi {0 1 2 3 4 5 6 7} -1 $left_edge 0]
tap mpi -1 $left(det_b)

# vint: one short m3 stub between the two cascode drains
vwire m3 0 [expr {$y_vint_n - 0.2}] [expr {$y_vint_p + 0.2}] 0.4
via via2 0 $y_vint_n 0.4
via via2 0 $y_vint_p 0.4

# trunks
vwire m1 $left(vss) [expr {$row_y(1) - 0.5}] [expr {$row_y(2) + 0.5}]
vwire m1 $left(det_a) [expr {$row_y(1) - 2.5}] [expr {$row_y(1) - 1.0}]
vwire m1 $left(det_b) [expr {$row_y(4) - 0.5}] [expr {$row_y(4) + 2.5}]
vwire m1 $right(xn) [expr {$row_y(1) + 1.0}] [expr {$y_xn + 0.25}]
vwire m1 $right(xp) [expr {$row_y(3) - 0.25}] [expr {$row_y(4) - 1.0}]

flatten $cell
load $cell

# ports
pin vss m1 $left(vss) $row_y(1)
pin det_a m1 $left(det_a) [expr {$row_y(1) - 2.2}]
pin det_b m1 $left(det_b) [expr {$row_y(4) + 2.2}]
pin gn m2 [expr {$left_edge + 0.2}] $y_gn
pin vcn m2 [expr {$left_edge + 0.2}] $y_vcn
pin vcp m2 [expr {$left_edge + 0.2}] $y_vcp
pin gp m2 [expr {$left_edge + 0.2}] $y_gp
pin vint m3 0 [expr {($y_vint_n + $y_vint_p) / 2}]
pin xn m1 $right(xn) [expr {$row_y(1) + 1.3}]
pin xp m1 $right(xp) [expr {$row_y(4) - 1.3}]

select top cell
puts "size [box values]"
gds write $cell
quit -noprompt
