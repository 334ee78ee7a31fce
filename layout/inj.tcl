# inj: cascoded injection transistors, NMOS pair below, PMOS pair above in det_b's wells

set cell inj
set top ${cell}_draft

source [file join [file dirname [info script]] draw.tcl]

# device rows, bottom to top: MNI, MNC, MPC, MPI, the two cascodes next to each other so
# that vint stays a short m3 stub between their shared drains
device mni nfet 8 1 8
device mnc nfet 2 1 2
device mpc pfet 4 1 2
device mpi pfet 8 1 8

set y 0
foreach {row name gap_above} {1 mni 2.5 2 mnc 3 3 mpc 3 4 mpi 0} {
    set half [get $name half_h]
    set row_y($row) [expr {$y + $half}]
    set row_lo($row) $y
    set row_hi($row) [expr {$y + 2 * $half}]
    set y [expr {$y + 2 * $half + $gap_above}]
    place $name 0 $row_y($row)
}

# trunks in m1: detector nodes and vss on the left, the cascode sources on the right
set inner [expr {[get mni half_w] + 1.5}]
foreach {net index} {vss 0 det_a 1 det_b 2} {
    set left($net) [expr {-$inner - $index * 1.5}]
}
foreach {net index} {xn 0 xp 1} {
    set right($net) [expr {$inner + $index * 1.5}]
}
set left_edge [expr {$left(det_b) - 1.0}]
set right_edge [expr {$right(xp) + 1.0}]

# MNI: sources to det_a, drains to xn, every gate to gn
bus mni {0 2 4 6 8} -1.5 $left(det_a)
bus mni {1 3 5 7} 1.5 $right(xn)
set y_gn [gates mni {0 1 2 3 4 5 6 7} 1 $left_edge 0]
tap mni -1 $left(vss)

# MNC: outer strips from xn, the shared middle strip is vint
bus mnc {0 2} -0.5 $right(xn)
set y_vint_n [expr {[get mnc y] + 0.5}]
hwire m2 $y_vint_n -0.25 0.25
via via1 0 $y_vint_n
set y_vcn [gates mnc {0 1} -1 $left_edge 0]
tap mnc -1 $left(vss)

# MPC: outer strips from xp, the shared middle strip is vint
bus mpc {0 2} 0.5 $right(xp)
set y_vint_p [expr {[get mpc y] - 0.5}]
hwire m2 $y_vint_p -0.25 0.25
via via1 0 $y_vint_p
set y_vcp [gates mpc {0 1} 1 $left_edge 0]
tap mpc -1 $left(det_b)

# MPI: sources and well at det_b, drains to xp, every gate to gp
bus mpi {0 2 4 6 8} 1.5 $left(det_b)
bus mpi {1 3 5 7} -1.5 $right(xp)
set y_gp [gates mpi {0 1 2 3 4 5 6 7} -1 $left_edge 0]
tap mpi -1 $left(det_b)

# vint: one short m3 stub between the two shared drains
vwire m3 0 [expr {$y_vint_n - 0.3}] [expr {$y_vint_p + 0.3}] 0.4
via via2 0 $y_vint_n 0.4
via via2 0 $y_vint_p 0.4

# trunks
vwire m1 $left(vss) [expr {$row_y(1) - 0.5}] [expr {$row_y(2) + 0.5}]
vwire m1 $left(det_a) [expr {$row_y(1) - 2}] [expr {$row_y(1) + 0.5}]
vwire m1 $left(det_b) [expr {$row_y(3) - 0.5}] [expr {$row_y(4) + 2}]
vwire m1 $right(xn) [expr {$row_y(1) + 1}] [expr {$row_y(2) + 0.5}]
vwire m1 $right(xp) [expr {$row_y(3) - 0.5}] [expr {$row_y(4) - 1}]

flatten $cell
load $cell

# ports
pin vss m1 $left(vss) $row_y(1)
pin det_a m1 $left(det_a) [expr {$row_y(1) - 1.8}]
pin det_b m1 $left(det_b) [expr {$row_y(4) + 1.8}]
pin gn m2 [expr {$left_edge + 0.2}] $y_gn
pin vcn m2 [expr {$left_edge + 0.2}] $y_vcn
pin vcp m2 [expr {$left_edge + 0.2}] $y_vcp
pin gp m2 [expr {$left_edge + 0.2}] $y_gp
pin vint m3 0 [expr {($y_vint_n + $y_vint_p) / 2}]

select top cell
puts "size [box values]"
gds write $cell
quit -noprompt
