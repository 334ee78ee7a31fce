# cint: MIM integration capacitors, CF and CS around one centre inside a ring of dummies, CH beside it

# unit size and counts, as in cells/cint.sch
set unit 2.94
set n_cf 5
set n_cs 48
set n_ch 3

# Two trim units of CS, smaller than the others, sit point-symmetric about the array's
# centre. They set the ratio of the windows in steps finer than one CS unit.
set n_trim 2
set trim 1.5

# CH sits in a column of its own east of the array, between dummies, so that no plate or
# track of vint or cs lies next to the hold. The main array holds CF and CS alone.
set n_ch_main 0

# spacing in um
# The gap is MIM edge to MIM edge, and the channel the same across the fast tracks.
# The moat is extra space around the fast zone. It moves the fast plates away from
# the CS plates and lengthens the CS jumpers beside it, which evens out the non-MIM
# load per unit between the fast and slow windows.
set gap 1.0
set channel 5.0
set moat 4.0
set margin 1.0
set jumper 1.0

# drawing helpers: um and rect from the shared file, the rest below
source [file join [file dirname [info script]] draw.tcl]

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc stub {x y dx dy from to width} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x + $dx * $from - $dy * $half}] [expr {$y + $dy * $from - $dx * $half}] \
        [expr {$x + $dx * $to + $dy * $half}] [expr {$y + $dy * $to + $dx * $half}]
}

proc pad {edge y side} {
    rect metal4 $edge [expr {$y - 0.59}] [expr {$edge - $side * 1.28}] [expr {$y + 0.59}]
    set x [expr {$edge - $side * 0.69}]
    square via4 $x $y 1.18
    return $x
}

proc span {x1 x2 y} {
    rect metal5 [expr {min($x1, $x2) - 0.8}] [expr {$y - 0.8}] [expr {max($x1, $x2) + 0.8}] [expr {$y + 0.8}]
}

proc extent {layer} {
    select clear
    box values -20um -20um 20um 20um
    select area $layer
    set scale [cif scale out]
    set found {}
    foreach value [select bbox] {
        lappend found [expr {$value * $scale}]
    }
    select clear
    return $found
}

proc combinations {items count} {
    if {$count == 0} {
        return [list {}]
    }
    set found {}
    for {set at 0} {$at <= [llength $items] - $count} {incr at} {
        set first [lindex $items $at]
        foreach rest [combinations [lrange $items [expr {$at + 1}] end] [expr {$count - 1}]] {
            lappend found [concat [list $first] $rest]
        }
    }
    return $found
}

# unit cell from the kit's generator
# Magic would load a cell saved by an earlier run and draw over it, so those go first.
file delete -force cint.mag cint_unit.mag
load cint_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $unit l $unit]]
lassign [extent mimcap] x1 y1 x2 y2
set unit_x [expr {($x1 + $x2) / 2}]
set unit_y [expr {($y1 + $y2) / 2}]
set half [expr {$unit / 2.0}]

# The bottom plates join on one metal3 sheet, so the generator's via3 contact beside
# each unit is cut away, with the fixed outline that still held it. The contact
# would block the metal4 jumpers between neighbours.
box values [um [expr {$unit_x + $half + 0.2}]] -3um [um [expr {$unit_x + $half + 3}]] 3um
erase via3
erase metal4
erase metal3
property FIXED_BBOX ""
lassign [extent metal4] x1 y1 x2 y2
set plate [expr {($y2 - $y1) / 2}]
save cint_unit

# trim unit, cut the same way
load cint_trim -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $trim l $trim]]
lassign [extent mimcap] x1 y1 x2 y2
set trim_x [expr {($x1 + $x2) / 2}]
set trim_y [expr {($y1 + $y2) / 2}]
box values [um [expr {$trim_x + $trim / 2.0 + 0.2}]] -3um [um [expr {$trim_x + $trim / 2.0 + 3}]] 3um
erase via3
erase metal4
erase metal3
property FIXED_BBOX ""
save cint_trim

# grid: an even number of columns split by the channel, rows near square, and a zone
# of fast units centred on the middle rows
set n_fast [expr {$n_cf + $n_ch_main}]
set n_all [expr {$n_fast + $n_cs + $n_trim}]
set best {}
for {set cols 4} {$cols <= $n_all} {incr cols 2} {
    set rows [expr {($n_all + $cols - 1) / $cols}]
    set zone_rows [expr {($n_fast + 1) / 2}]
    if {($rows - $zone_rows) % 2} {
        incr zone_rows
    }
    if {$rows < $zone_rows + 2} {
        continue
    }
    set score [expr {$rows * $cols - $n_all + abs($rows - $cols) + 2 * $zone_rows - $n_fast}]
    if {$best eq {} || $score < [lindex $best 0]} {
        set best [list $score $rows $cols $zone_rows]
    }
}
lassign $best score rows cols zone_rows
set left [expr {$cols / 2 - 1}]
set right [expr {$cols / 2}]
set zone_first [expr {($rows - $zone_rows) / 2}]
set zone_last [expr {$zone_first + $zone_rows - 1}]
set pitch [expr {$unit + $gap}]

proc column_x {j} {
    global cols pitch channel half moat
    set offset [expr {$channel / 2 + $half + ($j < $cols / 2 - 1 || $j > $cols / 2 ? $moat : 0)}]
    if {$j < $cols / 2} {
        return [expr {-$offset - ($cols / 2 - 1 - $j) * $pitch}]
    }
    return [expr {$offset + ($j - $cols / 2) * $pitch}]
}

proc row_y {i} {
    global rows pitch moat zone_first zone_last
    set y [expr {($i - ($rows - 1) / 2.0) * $pitch}]
    if {$i < $zone_first} {
        return [expr {$y - $moat}]
    } elseif {$i > $zone_last} {
        return [expr {$y + $moat}]
    }
    return $y
}

proc centroid {sites} {
    set sx 0.0
    set sy 0.0
    foreach site $sites {
        lassign $site i j
        set sx [expr {$sx + [column_x $j]}]
        set sy [expr {$sy + [row_y $i]}]
    }
    set n [llength $sites]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc miss {sites} {
    if {$sites eq {}} {
        return 0
    }
    lassign [centroid $sites] x y
    return [expr {$x * $x + $y * $y}]
}

proc before {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y}]
        }
    }
    return 0
}

# Where the centroids tie, the placement with the fewest vint and hold plates stacked
# on each other, bridges and rows that both tracks pass is taken, to keep vint from
# coupling into the held sample.
proc coupling {cf ch} {
    global zone_first zone_last left right
    set count 0
    set low $zone_last
    set high $zone_first
    foreach site $cf {
        set low [expr {min($low, [lindex $site 0])}]
        if {[lindex $site 1] == $right} {
            incr count
        }
    }
    foreach site $ch {
        set high [expr {max($high, [lindex $site 0])}]
        if {[lindex $site 1] == $left} {
            incr count
        }
        foreach step {-1 1} {
            if {[list [expr {[lindex $site 0] + $step}] [lindex $site 1]] in $cf} {
                incr count
            }
        }
    }
    return [expr {$count + max(0, $high - $low + 1)}]
}

# fast units in the two columns beside the channel, middle rows
# Odd counts can't share the centre exactly, so the search keeps the offsets smallest
# and the log prints them. A row with hold on the left and vint on the right would
# need two bridges side by side, so it is skipped.
set zone {}
for {set i $zone_first} {$i <= $zone_last} {incr i} {
    lappend zone [list $i $left] [list $i $right]
}
set best {}
foreach cf [combinations $zone $n_cf] {
    set rest {}
    foreach site $zone {
        if {$site ni $cf} {
            lappend rest $site
        }
    }
    foreach ch [combinations $rest $n_ch_main] {
        set crossed 0
        for {set i $zone_first} {$i <= $zone_last} {incr i} {
            if {[list $i $left] in $ch && [list $i $right] in $cf} {
                set crossed 1
            }
        }
        if {$crossed} {
            continue
        }
        set key [list [expr {round(([miss $cf] + [miss $ch]) * 1e3)}] [coupling $cf $ch]]
        if {$best eq {} || [before $key [lindex $best 0]]} {
            set best [list $key $cf $ch]
        }
    }
}
if {$best eq {}} {
    error "cint: no placement of the fast units avoids a row with two bridges"
}
lassign $best key cf_sites ch_sites

for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $cols} {incr j} {
        if {$i < 0 || $j < 0 || $i == $rows || $j == $cols} {
            set kind($i,$j) vss
        } else {
            set kind($i,$j) cs
        }
    }
}
foreach site $cf_sites {
    set kind([join $site ,]) vint
}
foreach site $ch_sites {
    set kind([join $site ,]) hold
}

# CS units join through metal4 jumpers between neighbours on one side of the channel,
# and across it on one metal5 bridge in the lowest row that has CS on both sides
proc bridge_row {} {
    global kind left right zone_first
    for {set i 0} {$i < $zone_first} {incr i} {
        if {$kind($i,$left) eq "cs" && $kind($i,$right) eq "cs"} {
            return $i
        }
    }
    return -1
}

proc linked {a b} {
    global kind left right
    lassign $a i1 j1
    lassign $b i2 j2
    if {![info exists kind($i2,$j2)] || $kind($i1,$j1) ni {cs trim} || $kind($i2,$j2) ni {cs trim}} {
        return 0
    }
    if {$i1 == $i2 && [lsort -integer [list $j1 $j2]] eq [list $left $right]} {
        return [expr {$i1 == [bridge_row]}]
    }
    return 1
}

proc joined {} {
    global kind
    set sites {}
    foreach key [array names kind] {
        if {$kind($key) in {cs trim}} {
            lappend sites [split $key ,]
        }
    }
    set reached [lrange $sites 0 0]
    set queue $reached
    while {[llength $queue]} {
        set queue [lassign $queue site]
        lassign $site i j
        foreach next [list [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]] {
            if {$next ni $reached && [linked $site $next]} {
                lappend reached $next
                lappend queue $next
            }
        }
    }
    return [expr {[llength $reached] == [llength $sites]}]
}


# trim units beside the fast zone, in the middle rows, one on each side of the channel
if {$n_trim} {
    set below [expr {($rows - 1) / 2}]
    set above [expr {$rows / 2}]
    set trim_sites [list [list $below [expr {$left - 1}]] [list $above [expr {$right + 1}]]]
    foreach site $trim_sites {
        if {$kind([join $site ,]) ne "cs"} {
            error "cint: trim site $site is not free"
        }
        set kind([join $site ,]) trim
    }
} else {
    set trim_sites {}
}

# Sites left over become dummies where they pull the CS centroid least and leave the
# CS units joined. A zone site comes first, because it sits beside the fast tracks.
set spare [expr {$rows * $cols - $n_all}]
for {set n 0} {$n < $spare} {incr n} {
    set sx 0.0
    set sy 0.0
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            if {$kind($i,$j) eq "cs"} {
                set sx [expr {$sx + [column_x $j]}]
                set sy [expr {$sy + [row_y $i]}]
            }
        }
    }
    set best {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            if {$kind($i,$j) ne "cs"} {
                continue
            }
            set kind($i,$j) vss
            set kept [joined]
            set kind($i,$j) cs
            if {!$kept} {
                continue
            }
            set x [column_x $j]
            set y [row_y $i]
            set pull [expr {round((($sx - $x) ** 2 + ($sy - $y) ** 2) * 1e3)}]
            set key [list $pull [expr {[list $i $j] ni $zone}] [expr {round(($x * $x + $y * $y) * 1e3)}] $i $j]
            if {$best eq {} || [before $key $best]} {
                set best $key
            }
        }
    }
    if {$best eq {}} {
        error "cint: no spare site leaves the CS units joined"
    }
    set kind([lindex $best 3],[lindex $best 4]) vss
}
if {![joined]} {
    error "cint: CS units are not all joined by jumpers"
}

set cs_sites {}
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $cols} {incr j} {
        if {$kind($i,$j) eq "cs"} {
            lappend cs_sites [list $i $j]
        }
    }
}
puts "cint: $rows x $cols units inside the ring"
foreach {name sites} [list CF $cf_sites CS $cs_sites CH $ch_sites trim $trim_sites] {
    if {$sites eq {}} {
        continue
    }
    lassign [centroid $sites] x y
    puts [format "cint: %s %d units, centroid %+.3f %+.3f um" $name [llength $sites] $x $y]
}

# array
load cint -silent
set xmin [expr {[column_x -1] - $half - $margin}]
set xmax [expr {[column_x $cols] + $half + $margin}]
set ymin [expr {[row_y -1] - $half - $margin}]
set ymax [expr {[row_y $rows] + $half + $margin}]
for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $cols} {incr j} {
        if {[info exists kind($i,$j)] && $kind($i,$j) eq "trim"} {
            set x [expr {[column_x $j] - $trim_x}]
            set y [expr {[row_y $i] - $trim_y}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell cint_trim child 0 0 parent [um $x] [um $y]
            continue
        }
        set x [expr {[column_x $j] - $unit_x}]
        set y [expr {[row_y $i] - $unit_y}]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell cint_unit child 0 0 parent [um $x] [um $y]
    }
}
select clear

# The bottom plates share one metal3 sheet. It is cut away under the channel to keep
# the capacitance of the fast tracks to vss low, all but a strip along the south edge
# that joins the two halves.
rect metal3 $xmin $ymin $xmax $ymax
set slot [expr {$channel / 2 - 0.2}]
box values [um -$slot] [um [expr {$ymin + $margin}]] [um $slot] [um $ymax]
erase metal3

# cs jumpers, the bridge over the hold track and the exit to the south edge
# A jumper to a trim unit runs to its centre, over its smaller plate.
proc reach {i j} {
    global kind plate
    return [expr {$kind($i,$j) eq "trim" ? 0 : $plate}]
}

foreach site [concat $cs_sites $trim_sites] {
    lassign $site i j
    set x [column_x $j]
    set y [row_y $i]
    if {$j != $left && [linked $site [list $i [expr {$j + 1}]]]} {
        rect metal4 [expr {$x + [reach $i $j]}] [expr {$y - $jumper / 2}] \
            [expr {[column_x [expr {$j + 1}]] - [reach $i [expr {$j + 1}]]}] [expr {$y + $jumper / 2}]
    }
    if {[linked $site [list [expr {$i + 1}] $j]]} {
        rect metal4 [expr {$x - $jumper / 2}] [expr {$y + [reach $i $j]}] \
            [expr {$x + $jumper / 2}] [expr {[row_y [expr {$i + 1}]] - [reach [expr {$i + 1}] $j]}]
    }
}
set i [bridge_row]
if {$i < 0} {
    error "cint: no row below the zone joins the two CS halves"
}
set y [row_y $i]
span [pad [expr {[column_x $left] + $plate}] $y -1] [pad [expr {[column_x $right] - $plate}] $y 1] $y
set cs_exit {}
for {set j 0} {$j < $left} {incr j} {
    if {[linked [list 0 $j] [list 0 [expr {$j + 1}]]]} {
        set cs_exit [expr {([column_x $j] + [column_x [expr {$j + 1}]]) / 2}]
        break
    }
}
if {$cs_exit eq {}} {
    error "cint: no jumper in the first row for the cs exit"
}
rect metal4 [expr {$cs_exit - 0.25}] $ymin [expr {$cs_exit + 0.25}] [row_y 0]

# fast tracks, vint to the north edge and hold to the south edge
# Leaving on opposite edges keeps the two tracks apart outside the zone, because a
# reset step on vint would couple into the held sample. A unit on the far side of the
# other track crosses it on a metal5 bridge.
set track(vint) -0.9
set track(hold) 0.9
set low $ymax
foreach site $cf_sites {
    set low [expr {min($low, [row_y [lindex $site 0]] - 0.8)}]
}
rect metal4 [expr {$track(vint) - 0.15}] $low [expr {$track(vint) + 0.15}] $ymax
set high $ymin
foreach site $ch_sites {
    set high [expr {max($high, [row_y [lindex $site 0]] + 0.8)}]
}
if {$ch_sites ne {}} {
    rect metal4 [expr {$track(hold) - 0.15}] $ymin [expr {$track(hold) + 0.15}] $high
}
foreach site [concat $cf_sites $ch_sites] {
    lassign $site i j
    set net $kind($i,$j)
    set x [column_x $j]
    set y [row_y $i]
    set side [expr {$j == $left ? -1 : 1}]
    set edge [expr {$x - $side * $plate}]
    if {$side * $track($net) > 0} {
        rect metal4 $edge [expr {$y - 0.4}] $track($net) [expr {$y + 0.4}]
    } else {
        set far [expr {$track($net) - $side * 0.44}]
        square via4 $far $y 1.18
        span [pad $edge $y $side] $far $y
    }
}

# dummy top plates to the sheet, outward on the ring
for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $cols} {incr j} {
        if {$kind($i,$j) ne "vss"} {
            continue
        }
        if {$i == -1} {
            lassign {0 -1} dx dy
        } elseif {$i == $rows} {
            lassign {0 1} dx dy
        } elseif {$j < $cols / 2} {
            lassign {-1 0} dx dy
        } else {
            lassign {1 0} dx dy
        }
        set x [column_x $j]
        set y [row_y $i]
        set reach [expr {$half + 0.5}]
        square via3 [expr {$x + $dx * $reach}] [expr {$y + $dy * $reach}] 0.32
        stub $x $y $dx $dy $plate [expr {$reach + 0.26}] 0.8
    }
}

# hold column: CH units in the middle rows of a column east of the ring, dummies above
# and below them and in one more column further east, bottom plates on the same sheet
set hold_j [expr {$cols + 1}]
set rows_ch {}
set first_ch [expr {($rows - $n_ch) / 2}]
for {set k 0} {$k < $n_ch} {incr k} {
    lappend rows_ch [expr {$first_ch + $k}]
}
set hold_xmax [expr {[column_x $cols] + 2 * $pitch + $half + $margin}]
rect metal3 [expr {$xmax - $margin}] $ymin $hold_xmax $ymax
foreach dj {1 2} {
    set xc [expr {[column_x $cols] + $dj * $pitch}]
    for {set i -1} {$i <= $rows} {incr i} {
        set yc [row_y $i]
        box values [um [expr {$xc - $unit_x}]] [um [expr {$yc - $unit_y}]] [um [expr {$xc - $unit_x}]] [um [expr {$yc - $unit_y}]]
        getcell cint_unit child 0 0 parent [um [expr {$xc - $unit_x}]] [um [expr {$yc - $unit_y}]]
        if {$dj == 1 && $i in $rows_ch} {
            continue
        }
        set reach [expr {$half + 0.5}]
        square via3 [expr {$xc + $reach}] $yc 0.32
        stub $xc $yc 1 0 $plate [expr {$reach + 0.26}] 0.8
    }
}
set xc [expr {[column_x $cols] + $pitch}]
foreach i [lrange $rows_ch 0 end-1] {
    rect metal4 [expr {$xc - $jumper / 2}] [expr {[row_y $i] + $plate}] [expr {$xc + $jumper / 2}] [expr {[row_y [expr {$i + 1}]] - $plate}]
}
set hold_y [row_y [lindex $rows_ch [expr {$n_ch / 2}]]]
square via4 $xc $hold_y 1.18
rect metal5 [expr {$xc - 0.8}] [expr {$hold_y - 0.8}] $hold_xmax [expr {$hold_y + 0.8}]
set xmax $hold_xmax

# ports in the schematic's order
pin vint metal4 $track(vint) [expr {$ymax - 0.15}] 1
pin cs metal4 $cs_exit [expr {$ymin + 0.15}] 2
pin hold metal5 [expr {$xmax - 0.3}] $hold_y 3
pin vss metal3 [expr {$xmin + 0.3}] [expr {$ymin + 0.3}] 4

puts [format "cint: %.2f x %.2f um" [expr {$xmax - $xmin}] [expr {$ymax - $ymin}]]
save cint
gds write cint
quit -noprompt
