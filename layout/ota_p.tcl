# ota_p: folded-cascode OTA with an NMOS input pair, its own PMOS bias and 10 MIM units on out

set cell ota_p
set top ${cell}_draft

source [file join [file dirname [info script]] draw.tcl]

# guard ring tied to an m2 track that crosses it
proc ring_via {name side dy} {
    via via1 [expr {[get $name x] + $side * [get $name ring_x]}] [expr {[get $name y] + $dy}]
}

# guard ring tied out in m1 above the row centre, clear of a neighbour in the way
proc tap_above {name side x_end dy} {
    set x [expr {[get $name x] + $side * ([get $name ring_x] - 0.1)}]
    hwire m1 [expr {[get $name y] + $dy}] $x $x_end 0.5
}

# device rows, bottom to top
device tail_a nfet 4 16 4
device tail_b nfet 4 16 4
device pair_a nfet 8 4 18
device pair_b nfet 8 4 18
device ncas_a nfet 8 2 1
device mirror nfet 4 8 4
device ncas_b nfet 8 2 1
device sink_cascode nfet 2 16 1
device sink_source nfet 2 16 1
device triode pfet 1 6 1
device replica pfet 6 3 1
device diode pfet 4 4 1
device pcas_a pfet 6 3 4
device pcas_b pfet 6 3 4
device source_a pfet 4 4 14
device source_b pfet 4 4 14

# rows stacked with 2.5 um between them, 3 um from NMOS to PMOS
set y 0
foreach {row names gap_above} {
    1 {tail_a} 2.5
    2 {tail_b} 2.5
    3 {pair_a} 2.5
    4 {pair_b} 2.5
    5 {ncas_a mirror ncas_b} 2.5
    6 {sink_cascode sink_source} 3
    7 {triode replica diode} 2.5
    8 {pcas_a pcas_b} 2.5
    9 {source_a} 2.5
    10 {source_b} 0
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

place tail_a 0 $row_y(1)
place tail_b 0 $row_y(2)
place pair_a 0 $row_y(3)
place pair_b 0 $row_y(4)
place ncas_a -21.5 $row_y(5)
place mirror 0 $row_y(5)
place ncas_b 21.5 $row_y(5)
place sink_cascode -10.5 $row_y(6)
place sink_source 10.5 $row_y(6)
place triode -20 $row_y(7)
place replica -10.5 $row_y(7)
place diode 14 $row_y(7)
place pcas_a -11 $row_y(8)
place pcas_b 11 $row_y(8)
place source_a 0 $row_y(9)
place source_b 0 $row_y(10)

# trunks: m1 in a channel on each side, the innermost one a rail
set inner [expr {[get pair_a half_w] + 1.5}]
set pitch 1.5
foreach {net index} {rail 0 tail 1 f1 2 d1 3 inp 4 vbn 5 cascode_bias 6} {
    set left($net) [expr {-$inner - $index * $pitch}]
}
foreach {net index} {rail 0 f2 1 out 2 inm 3 source_bias 4} {
    set right($net) [expr {$inner + $index * $pitch}]
}
set left_edge [expr {$left(cascode_bias) - 1.0}]
set y_vss [expr {$row_lo(1) - 1.5}]
set y_vdd [expr {$row_hi(10) + 1.5}]

# tail sink M1
foreach name {tail_a tail_b} {
    bus $name {0 2 4} -1 $left(rail)
    bus $name {1 3} 1 $left(tail)
    gates $name {0 1 2 3} 1 $left(vbn)
    tap $name -1 $left(rail)
    tap $name 1 $right(rail)
}

# input pair M2 (A, inp) and M3 (B, inm): X AA BB BB AA AA BB BB AA X over
# X BB AA AA BB BB AA AA BB X
foreach {name a b a_fingers b_fingers} {
    pair_a {2 8 10 16} {4 6 12 14} {1 2 7 8 9 10 15 16} {3 4 5 6 11 12 13 14}
    pair_b {4 6 12 14} {2 8 10 16} {3 4 5 6 11 12 13 14} {1 2 7 8 9 10 15 16}
} {
    bus $name {0 1 3 5 7 9 11 13 15 17 18} 2.5 $left(tail)
    bus $name $a 0 $left(f1)
    bus $name $b -2.5 $right(f2)
    gates $name $a_fingers 1 $left(inp)
    gates $name $b_fingers -1 $right(inm)
    dummy $name 0
    dummy $name 17
    tap $name -1 $left(rail)
    tap $name 1 $right(rail)
}

# NMOS cascodes M10 and M11 either side of the mirror M8 (A) and M9 (B): X A B X
bus ncas_a {0} 1.5 $left(d1)
bus ncas_b {1} 1.5 $right(out)
bus mirror {0 1} -1.5 [strip ncas_a 1]
bus mirror {3 4} -1.5 [strip ncas_b 0]
bus mirror {2} 0 $left(rail)
ring_via mirror -1 0
gates mirror {1 2} 1 $left(d1)
dummy mirror 0
dummy mirror 3
set y_vbnc [gates ncas_a {0} 1 $left_edge 0]
gates ncas_b {0} 1 $left_edge 0
tap ncas_a -1 $left(rail)
tap ncas_b 1 $right(rail)

# bias sinks M16 (cascode bias) and M13 (source bias), each half an NMOS unit
bus sink_cascode {0} 0.4 $left(cascode_bias)
bus sink_cascode {1} -0.4 $left(rail)
bus sink_source {1} 0.4 $right(source_bias)
bus sink_source {0} -0.4 $right(rail)
gates sink_cascode {0} 1 $left(vbn)
gates sink_source {0} 1 $left(vbn)
tap sink_cascode -1 $left(rail)
tap sink_source 1 $right(rail)

# cascode bias: triode top M14 under the replica diode M15
bus triode {0} 0 $left(rail)
bus replica {0} 0 [strip triode 1]
bus replica {1} 2.2 $left(cascode_bias)
gates triode {0} 1 $left(cascode_bias)
gates replica {0} 1 $left(cascode_bias)
tap triode -1 $left(rail)
tap_above replica -1 $left(rail) 3.5

# source bias diode M12
bus diode {1} 0 $right(rail)
bus diode {0} 1.2 $right(source_bias)
gates diode {0} 1 $right(source_bias)
tap diode 1 $right(rail)

# PMOS cascodes M6 and M7
bus pcas_a {0 2 4} 1.5 $left(d1)
bus pcas_a {1 3} -1.5 $left(f1)
bus pcas_b {0 2 4} 1.5 $right(out)
bus pcas_b {1 3} -1.5 $right(f2)
gates pcas_a {0 1 2 3} 1 $left(cascode_bias)
gates pcas_b {0 1 2 3} 1 $left(cascode_bias)
tap pcas_a -1 $left(rail)
tap pcas_b 1 $right(rail)

# folding sources M4 (A) and M5 (B): X AA BB AA BB AA BB X over X BB AA BB AA BB AA X
foreach {name a b} {source_a f1 f2 source_b f2 f1} {
    bus $name {0 1 3 5 7 9 11 13 14} -1.2 $right(rail)
    bus $name {2 6 10} 0 [expr {$a eq "f1" ? $left(f1) : $right(f2)}]
    bus $name {4 8 12} 1.2 [expr {$b eq "f1" ? $left(f1) : $right(f2)}]
    gates $name {1 2 3 4 5 6 7 8 9 10 11 12} 1 $right(source_bias)
    dummy $name 0
    dummy $name 13
    tap $name -1 $left(rail)
    tap $name 1 $right(rail)
}

# rails: vss up to row 6, vdd above
set split [expr {($row_hi(6) + $row_lo(7)) / 2}]
foreach x [list $left(rail) $right(rail)] {
    vwire m1 $x $y_vss [expr {$split - 0.5}]
    vwire m1 $x [expr {$split + 0.5}] $y_vdd
}
hwire m1 $y_vss $left(rail) $right(rail) 1.0
hwire m1 $y_vdd $left(rail) $right(rail) 1.0

# signal trunks
set y_out [expr {($row_hi(5) + $row_lo(6)) / 2}]
vwire m1 $left(tail) [expr {$row_y(1) + 0.5}] [expr {$row_y(4) + 3}]
vwire m1 $left(f1) [expr {$row_y(3) - 0.5}] [expr {$row_y(10) + 1.7}]
vwire m1 $left(d1) [expr {$row_y(5) + 1}] [expr {$row_y(8) + 2}]
vwire m1 $left(inp) [expr {$row_y(3) + 3.8}] [expr {$row_y(4) + 4.8}]
vwire m1 $left(vbn) [expr {$row_y(1) + 1.8}] [expr {$row_y(6) + 1.6}]
vwire m1 $left(cascode_bias) [expr {$row_y(6)}] [expr {$row_y(8) + 3.6}]
vwire m1 $right(f2) [expr {$row_y(3) - 3}] [expr {$row_y(10) + 1.7}]
vwire m1 $right(out) [expr {$row_y(5) + 1}] [expr {$row_y(8) + 2}]
vwire m1 $right(inm) [expr {$row_y(3) - 4.8}] [expr {$row_y(4) - 3.8}]
vwire m1 $right(source_bias) [expr {$row_y(6)}] [expr {$row_y(10) + 2.6}]

# compensation MIM over the devices, its bottom plates at vss: two slots at the top right
# are left empty to bring out up to the top plates
set cap_y [expr {($row_lo(1) + $row_hi(10)) / 2}]
set y0 [expr {$cap_y - 1.5 * 31.6}]
set y_bar [mim -33.06 $y0 {{0 0} {1 0} {2 0} {0 1} {1 1} {2 1} {0 2} {1 2} {0 3} {1 3}}]

# vss into the bottom plates between two columns, clear of the MIM
via via1 16.1 $y_vss
hwire m2 $y_vss 15.8 17.0 0.6
via via2 16.7 $y_vss 0.4

# top plates to out through the empty slots
via via1 $right(out) $y_out
hwire m2 $y_out [expr {$right(out) - 0.2}] [expr {$right(out) + 1.2}] 0.6
via via2 [expr {$right(out) + 0.9}] $y_out 0.4
hwire m3 $y_out [expr {$right(out) + 0.6}] [expr {$right(out) + 2.2}] 0.8
via via3 [expr {$right(out) + 1.9}] $y_out 0.4
hwire m4 $y_out 32.0 [expr {$right(out) + 2.2}] 0.8

# one flat cell, so that no generated subcell name can clash at the level above
flatten $cell
load $cell

# ports
pin vss m1 0 $y_vss
pin vdd m1 0 $y_vdd
pin inp m1 $left(inp) $row_y(4)
pin inm m1 $right(inm) $row_y(3)
pin vbn m1 $left(vbn) $row_y(2)
pin vbnc m2 [expr {$left_edge + 0.2}] $y_vbnc
pin out m1 $right(out) $row_y(8)

select top cell
puts "size [box values]"
gds write $cell
quit -noprompt
