# ota_n: folded-cascode OTA with a PMOS input pair and 7 MIM units on out

set cell ota_n
set top ${cell}_draft

source [file join [file dirname [info script]] draw.tcl]

# device rows, bottom to top
device sink_a nfet 4 16 8
device sink_b nfet 4 16 8
device ncas_a nfet 8 2 1
device ncas_b nfet 8 2 1
device pair pfet 10 2 18
device tail pfet 4 8 8
device pcas_a pfet 8 6 3
device pcas_b pfet 8 6 3
device mirror pfet 4 8 10

# rows stacked with 2.5 um between them, 3 um where nwells at different potentials meet
set y 0
foreach {row names gap_above} {
    1 {sink_a} 2.5
    2 {sink_b} 2.5
    3 {ncas_a ncas_b} 2.5
    4 {pair} 3
    5 {tail} 2.5
    6 {pcas_a pcas_b} 2.5
    7 {mirror} 0
} {
    set half 0
    foreach name $names {
        set half [expr {max($half, [get $name half_h])}]
    }
    set row_y($row) [expr {$y + $half}]
    set row_lo($row) $y
    set row_hi($row) [expr {$y + 2 * $half}]
    set y [expr {$y + 2 * $half + $gap_above}]
}

place sink_a 0 $row_y(1)
place sink_b 0 $row_y(2)
place ncas_a -8 $row_y(3)
place ncas_b 8 $row_y(3)
place pair 0 $row_y(4)
place tail 0 $row_y(5)
place pcas_a -14 $row_y(6)
place pcas_b 14 $row_y(6)
place mirror 0 $row_y(7)

# trunks: m1 in a channel on each side, the innermost one a rail
set inner [expr {[get sink_a half_w] + 1.5}]
set pitch 1.5
foreach {net index} {rail 0 f1 1 d1 2 p1 3 vbn 4} {
    set left($net) [expr {-$inner - $index * $pitch}]
}
foreach {net index} {rail 0 f2 1 out 2 p2 3} {
    set right($net) [expr {$inner + $index * $pitch}]
}
set left_edge [expr {$left(vbn) - 1.0}]
set right_edge [expr {$right(p2) + 1.0}]
set y_vss [expr {$row_lo(1) - 1.5}]
set y_vdd [expr {$row_hi(7) + 1.5}]

# folding sinks M4 (A) and M5 (B): X AA BB AA X over X BB AA BB X
foreach {name a b} {sink_a f1 f2 sink_b f2 f1} {
    bus $name {0 1 3 5 7 8} -1.2 $left(rail)
    bus $name {2 6} 0 [expr {$a eq "f1" ? $left(f1) : $right(f2)}]
    bus $name {4} 1.2 [expr {$b eq "f1" ? $left(f1) : $right(f2)}]
    gates $name {1 2 3 4 5 6} 1 $left(vbn)
    dummy $name 0
    dummy $name 7
    tap $name -1 $left(rail)
    tap $name 1 $right(rail)
}

# NMOS cascodes M6 and M7
bus ncas_a {0} -1.5 $left(f1)
bus ncas_a {1} 1.5 $left(d1)
bus ncas_b {1} -1.5 $right(f2)
bus ncas_b {0} 1.5 $right(out)
set y_vbnc [gates ncas_a {0} 1 $left_edge 0]
gates ncas_b {0} 1 $left_edge 0
tap ncas_a -1 $left(rail)
tap ncas_b 1 $right(rail)

# input pair M2 (A, inp) and M3 (B, inm): X AA BB BB AA AA BB BB AA X, well at tail
bus pair {0 1 3 5 7 9 11 13 15 17 18} 2.5 $left(rail)
bus pair {2 8 10 16} 0 $left(f1)
bus pair {4 6 12 14} -2.5 $right(f2)
set y_inp [gates pair {1 2 7 8 9 10 15 16} 1 $left_edge 0]
set y_inm [gates pair {3 4 5 6 11 12 13 14} -1 $right_edge 0]
dummy pair 0
dummy pair 17
tap pair -1 $left(rail)

# tail source M1
bus tail {0 2 4 6 8} -1 $right(rail)
bus tail {1 3 5 7} 1 $left(rail)
set y_vbp [gates tail {0 1 2 3 4 5 6 7} 1 $left_edge 0]
tap tail 1 $right(rail)

# PMOS cascodes M10 and M11
bus pcas_a {0 2} -1.5 $left(p1)
bus pcas_a {1 3} 1.5 $left(d1)
bus pcas_b {1 3} -1.5 $right(p2)
bus pcas_b {0 2} 1.5 $right(out)
set y_vbpc [gates pcas_a {0 1 2} 1 $left_edge 0]
gates pcas_b {0 1 2} 1 $left_edge 0
tap pcas_a -1 $left(rail)
tap pcas_b 1 $right(rail)

# mirror M8 (A) and M9 (B): X AA BB BB AA X
bus mirror {0 1 3 5 7 9 10} -1.2 $right(rail)
bus mirror {2 8} 0 $left(p1)
bus mirror {4 6} 1.2 $right(p2)
gates mirror {1 2 3 4 5 6 7 8} 1 $left(d1)
dummy mirror 0
dummy mirror 9
tap mirror -1 $left(rail)
tap mirror 1 $right(rail)

# rails: vss below row 4, tail on the left beside rows 4 and 5, vdd above
set split_low [expr {($row_hi(3) + $row_lo(4)) / 2}]
set split_high [expr {($row_hi(5) + $row_lo(6)) / 2}]
vwire m1 $left(rail) $y_vss [expr {$split_low - 0.5}]
vwire m1 $left(rail) [expr {$split_low + 0.5}] [expr {$split_high - 0.5}]
vwire m1 $left(rail) [expr {$split_high + 0.5}] $y_vdd
vwire m1 $right(rail) $y_vss [expr {$split_low - 0.5}]
vwire m1 $right(rail) $row_lo(5) $y_vdd
hwire m1 $y_vss $left(rail) $right(rail) 1.0
hwire m1 $y_vdd $left(rail) $right(rail) 1.0

# signal trunks
vwire m1 $left(f1) [expr {$row_y(1) - 0.5}] [expr {$row_y(4) + 0.5}]
vwire m1 $left(d1) [expr {$row_y(3) + 1}] [expr {$row_y(7) + [get mirror pad] + 0.5}]
vwire m1 $left(p1) [expr {$row_y(6) - 2}] [expr {$row_y(7) + 0.5}]
vwire m1 $left(vbn) [expr {$row_y(1) + 2}] [expr {$row_y(2) + [get sink_b pad] + 0.5}]
vwire m1 $right(f2) [expr {$row_y(1) - 0.5}] [expr {$row_y(4) - 2}]
vwire m1 $right(p2) [expr {$row_y(6) - 2}] [expr {$row_y(7) + 2}]
set y_out [expr {($row_hi(6) + $row_lo(7)) / 2}]
vwire m1 $right(out) [expr {$row_y(3) + 1}] [expr {$y_out + 0.5}]

# compensation MIM over the devices, its bottom plates at vss
set cap_y [expr {($row_lo(1) + $row_hi(7)) / 2}]
set y_bar [mim -33.06 [expr {$cap_y - 15.8}] {{0 0} {1 0} {2 0} {0 1} {1 1} {2 1} {1 2}}]

# bottom plates down to the vss bar
vwire m3 0 [expr {$cap_y - 30.5}] $y_vss 2.0
via via1 -0.6 $y_vss
hwire m2 $y_vss -1.0 1.0 0.6
via via2 0.6 $y_vss 0.4

# top plates to out, round the right side of the bottom plates
hwire m4 $y_bar 32.0 52.0 0.8
via via3 51.6 $y_bar 0.4
hwire m3 $y_bar 51.2 [expr {$right(out) + 1.2}] 0.6
vwire m3 [expr {$right(out) + 0.9}] $y_bar $y_out 0.6
via via2 [expr {$right(out) + 0.9}] $y_out 0.4
hwire m2 $y_out [expr {$right(out) - 0.2}] [expr {$right(out) + 1.2}] 0.6
via via1 $right(out) $y_out

# one flat cell, so that no generated subcell name can clash at the level above
flatten $cell
load $cell

# ports
pin vss m1 0 $y_vss
pin vdd m1 0 $y_vdd
pin inp m2 [expr {$left_edge + 0.2}] $y_inp
pin inm m2 [expr {$right_edge - 0.2}] $y_inm
pin vbp m2 [expr {$left_edge + 0.2}] $y_vbp
pin vbpc m2 [expr {$left_edge + 0.2}] $y_vbpc
pin vbnc m2 [expr {$left_edge + 0.2}] $y_vbnc
pin vbn m1 $left(vbn) [expr {$row_y(1) + 2.5}]
pin out m1 $right(out) $row_y(6)

select top cell
puts "size [box values]"
gds write $cell
quit -noprompt
