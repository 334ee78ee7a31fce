# cint: MIM integration capacitors, CF and CS around one centre inside a ring of dummies, CH beside it

# unit size and counts, as in cells/cint.sch
set unit 2.94
set n_cf 6
set n_cs 52
set n_ch 3

# Two trim units of CS, smaller than the others, sit point-symmetric about the array's
# centre. They set the ratio of the windows in steps finer than one CS unit.
set n_trim 2
set trim 2.0

# CF fills the centre column from ring to ring, one unit a row, so vint leaves through
# the north ring with no track along the array. CS fills the columns on both sides, and
# its halves meet below the south ring, where cs leaves. CH sits in a column of its own
# east of the ring with dummies all around, and hold leaves east between two of them.

# spacing in um, MIM edge to MIM edge
# The gap of 1.6 um lets the sheet be cut under the vint and hold jumpers and tracks.
# The kit wants metal3 between bottom plates closer than 1.48 um, and Magic keeps the
# far side of a cut 1.34 um off each MIM, where a unit's own metal3 reaches 0.2 um.
set gap 1.6
set margin 1.0
set jumper 1.0
set track 0.3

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

# metal3 cut out of the sheet, kept 0.2 um off every MIM like the unit's own metal3
proc slot {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    erase metal3
}

# unit cell from the kit's generator
# Magic would load a cell saved by an earlier run and draw over it, so those go first.
file delete -force cint.mag cint_unit.mag cint_trim.mag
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

# grid: one row per CF unit, an even number of CS columns around the CF column, the
# ring at rows -1 and rows and columns -1 and cols, then the CH column and one more
# column of dummies east of the ring
set rows $n_cf
set side [expr {($n_cs + $n_trim + 2 * $rows - 1) / (2 * $rows)}]
set cols [expr {2 * $side + 1}]
set centre $side
set hold_j [expr {$cols + 1}]
set east_j [expr {$cols + 2}]
set pitch [expr {$unit + $gap}]
if {$side < 2} {
    error "cint: too few CS units for a column on each side of CF"
}

proc site_x {j} {
    global centre pitch
    return [expr {($j - $centre) * $pitch}]
}

proc site_y {i} {
    global rows pitch
    return [expr {($i - ($rows - 1) / 2.0) * $pitch}]
}

for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $east_j} {incr j} {
        set kind($i,$j) vss
        if {$i >= 0 && $i < $rows && $j >= 0 && $j < $cols} {
            set kind($i,$j) [expr {$j == $centre ? "vint" : "cs"}]
        }
    }
}

# trim units beside the CF column, point-symmetric about the centre
set trim_sites {}
if {$n_trim == 2} {
    set trim_sites [list [list [expr {($rows - 1) / 2}] [expr {$centre - 1}]] \
        [list [expr {$rows / 2}] [expr {$centre + 1}]]]
} elseif {$n_trim != 0} {
    error "cint: the trim units come in one pair"
}
foreach site $trim_sites {
    set kind([join $site ,]) trim
}

# Spare sites become dummies in point-symmetric pairs from the ends of the outer
# columns inward, which keeps each CS column in one piece. An odd one goes nearest the
# centre, where it moves the CS centroid least.
set spare [expr {$rows * 2 * $side - $n_cs - $n_trim}]
set order {}
for {set j 0} {$j < $centre} {incr j} {
    for {set k 0} {$k < $rows} {incr k} {
        lappend order [list [expr {$k % 2 ? $rows - 1 - $k / 2 : $k / 2}] $j]
    }
}
foreach site [lrange $order 0 [expr {$spare / 2 - 1}]] {
    lassign $site i j
    foreach place [list $i,$j [expr {$rows - 1 - $i}],[expr {$cols - 1 - $j}]] {
        if {$kind($place) ne "cs"} {
            error "cint: spare site $place is not free"
        }
        set kind($place) vss
    }
}
if {$spare % 2} {
    set best {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            if {$kind($i,$j) ne "cs" || ($i == 0 && abs($j - $centre) == 1)} {
                continue
            }
            set key [list [expr {round(([site_x $j] ** 2 + [site_y $i] ** 2) * 1e3)}] $i $j]
            if {$best eq {} || [lindex $key 0] < [lindex $best 0]} {
                set best $key
            }
        }
    }
    set kind([lindex $best 1],[lindex $best 2]) vss
}

# CH in the middle rows of its column
set first_ch [expr {($rows - $n_ch) / 2}]
if {$first_ch < 0} {
    error "cint: more CH units than rows"
}
for {set k 0} {$k < $n_ch} {incr k} {
    set kind([expr {$first_ch + $k}],$hold_j) hold
}

# CS jumpers: a spanning tree of each half, columns first and then the lowest row that
# joins two columns, so every unit beyond the first adds one jumper
proc root {site} {
    global parent
    while {$parent($site) ne $site} {
        set site $parent($site)
    }
    return $site
}

set cs_sites {}
set edges {}
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $cols} {incr j} {
        if {$kind($i,$j) ni {cs trim}} {
            continue
        }
        lappend cs_sites [list $i $j]
        set parent($i,$j) $i,$j
        if {$i + 1 < $rows && $kind([expr {$i + 1}],$j) in {cs trim}} {
            lappend edges [list 0 $i $j [expr {$i + 1}] $j]
        }
        if {$j + 1 < $cols && $kind($i,[expr {$j + 1}]) in {cs trim}} {
            lappend edges [list [expr {1 + $i}] $i $j $i [expr {$j + 1}]]
        }
    }
}
set links {}
foreach edge [lsort -integer -index 0 $edges] {
    lassign $edge - i1 j1 i2 j2
    set a [root $i1,$j1]
    set b [root $i2,$j2]
    if {$a ne $b} {
        set parent($a) $b
        lappend links [lrange $edge 1 end]
    }
}
foreach j [list [expr {$centre - 1}] [expr {$centre + 1}]] {
    if {$kind(0,$j) ne "cs"} {
        error "cint: the cs tap at 0 $j has no CS unit"
    }
}
set left_root [root 0,[expr {$centre - 1}]]
set right_root [root 0,[expr {$centre + 1}]]
foreach site $cs_sites {
    set group [root [join $site ,]]
    if {$group ne $left_root && $group ne $right_root} {
        error "cint: CS unit $site is not joined"
    }
}

proc centroid {name} {
    global kind rows cols
    set sx 0.0
    set sy 0.0
    set n 0
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            if {$kind($i,$j) in $name} {
                set sx [expr {$sx + [site_x $j]}]
                set sy [expr {$sy + [site_y $i]}]
                incr n
            }
        }
    }
    return [format "%d units, centroid %+.3f %+.3f um" $n [expr {$sx / $n}] [expr {$sy / $n}]]
}
puts "cint: $rows x $cols units inside the ring, $spare spare"
puts "cint: CF [centroid vint]"
puts "cint: CS [centroid cs]"
puts "cint: CS with trim [centroid {cs trim}]"

# array and CH columns
load cint -silent
for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $east_j} {incr j} {
        if {$kind($i,$j) eq "trim"} {
            set x [expr {[site_x $j] - $trim_x}]
            set y [expr {[site_y $i] - $trim_y}]
            set cell cint_trim
        } else {
            set x [expr {[site_x $j] - $unit_x}]
            set y [expr {[site_y $i] - $unit_y}]
            set cell cint_unit
        }
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}
select clear

set xmin [expr {[site_x -1] - $half - $margin}]
set xmax [expr {[site_x $east_j] + $half + $margin}]
set ymin [expr {[site_y -1] - $half - $margin}]
set ymax [expr {[site_y $rows] + $half + $margin}]
rect metal3 $xmin $ymin $xmax $ymax

# top-plate jumpers between neighbours, plate edge to plate edge
# A jumper to a trim unit runs to its centre, over its smaller plate.
proc reach {i j} {
    global kind plate
    return [expr {$kind($i,$j) eq "trim" ? 0 : $plate}]
}

proc link {i1 j1 i2 j2} {
    global jumper
    set x1 [site_x $j1]
    set y1 [site_y $i1]
    set x2 [site_x $j2]
    set y2 [site_y $i2]
    set half [expr {$jumper / 2}]
    if {$i1 == $i2} {
        rect metal4 [expr {$x1 + [reach $i1 $j1]}] [expr {$y1 - $half}] \
            [expr {$x2 - [reach $i2 $j2]}] [expr {$y2 + $half}]
    } else {
        rect metal4 [expr {$x1 - $half}] [expr {$y1 + [reach $i1 $j1]}] \
            [expr {$x2 + $half}] [expr {$y2 - [reach $i2 $j2]}]
    }
}

# the sheet cut away across the row gap above one unit
proc row_slot {i j} {
    global half pitch
    set y [expr {[site_y $i] + $pitch / 2}]
    set cut [expr {$pitch / 2 - $half - 0.2}]
    slot [expr {[site_x $j] - $half}] [expr {$y - $cut}] [expr {[site_x $j] + $half}] [expr {$y + $cut}]
}

foreach edge $links {
    link {*}$edge
}

# CF and CH jumpers cross a slot in the sheet
for {set i 0} {$i + 1 < $rows} {incr i} {
    link $i $centre [expr {$i + 1}] $centre
    row_slot $i $centre
}
for {set k 1} {$k < $n_ch} {incr k} {
    set i [expr {$first_ch + $k}]
    link [expr {$i - 1}] $hold_j $i $hold_j
    row_slot [expr {$i - 1}] $hold_j
}

# dummy top plates to the sheet, each through a via3 in a gap that no track uses
proc tie {i j dx dy} {
    global half plate gap
    set x [site_x $j]
    set y [site_y $i]
    set reach [expr {$half + $gap / 2}]
    square via3 [expr {$x + $dx * $reach}] [expr {$y + $dy * $reach}] 0.32
    set flank 0.4
    set far [expr {$reach + 0.26}]
    rect metal4 [expr {$x + $dx * $plate - $dy * $flank}] [expr {$y + $dy * $plate - $dx * $flank}] \
        [expr {$x + $dx * $far + $dy * $flank}] [expr {$y + $dy * $far + $dx * $flank}]
}

for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= $east_j} {incr j} {
        if {$kind($i,$j) ne "vss"} {
            continue
        }
        if {$i == -1} {
            tie $i $j 0 -1
        } elseif {$i == $rows} {
            tie $i $j 0 1
        } elseif {$j == -1} {
            tie $i $j -1 0
        } elseif {$j == $cols} {
            tie $i $j 0 1
        } elseif {$j == $hold_j} {
            tie $i $j 0 [expr {$i < $first_ch ? -1 : 1}]
        } elseif {$j == $east_j} {
            tie $i $j 1 0
        } elseif {$j < $centre} {
            tie $i $j -1 0
        } else {
            tie $i $j 1 0
        }
    }
}

# vint: from the top CF plate into the row gap above it, then north in the column gap
# beside the ring dummy, over a slot all the way
set half_track [expr {$track / 2}]
set top [expr {$rows - 1}]
set x [expr {[site_x $centre] + $pitch / 2}]
set y [expr {[site_y $top] + $pitch / 2}]
set tap [expr {[site_x $centre] + $plate - $half_track}]
rect metal4 [expr {$tap - $half_track}] [expr {[site_y $top] + $plate - 0.1}] \
    [expr {$tap + $half_track}] [expr {$y + $half_track}]
rect metal4 [expr {$tap - $half_track}] [expr {$y - $half_track}] [expr {$x + $half_track}] [expr {$y + $half_track}]
rect metal4 [expr {$x - $half_track}] [expr {$y - $half_track}] [expr {$x + $half_track}] $ymax
set cut [expr {$pitch / 2 - $half - 0.2}]
slot [expr {[site_x $centre] - $half}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
slot [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] $ymax
set vint_x $x

# cs: from the lowest unit on each side of CF into the row gap below it, south in the
# column gap beside the ring dummy, and across below the ring, clear of its ties
set y [expr {[site_y 0] - $pitch / 2}]
set y_link [expr {[site_y -1] - $half - $gap / 2 - 0.81}]
foreach dj {-1 1} {
    set x [expr {[site_x $centre] + $dj * $pitch / 2}]
    set tap [expr {[site_x [expr {$centre + $dj}]] - $dj * ($plate - $half_track)}]
    rect metal4 [expr {$tap - $half_track}] [expr {[site_y 0] - $plate + 0.1}] \
        [expr {$tap + $half_track}] [expr {$y - $half_track}]
    rect metal4 $tap [expr {$y - $half_track}] [expr {$x + $dj * $half_track}] [expr {$y + $half_track}]
    rect metal4 [expr {$x - $half_track}] [expr {$y + $half_track}] [expr {$x + $half_track}] $y_link
}
set cs_x [site_x $centre]
rect metal4 [expr {$cs_x - $pitch / 2 - $half_track}] [expr {$y_link - 0.25}] \
    [expr {$cs_x + $pitch / 2 + $half_track}] [expr {$y_link + 0.25}]

# hold: east along the row gap between two CH units and between two dummies of the outer
# column, over a slot
if {$n_ch < 2} {
    error "cint: one CH unit has no row gap to leave by"
}
set i [expr {$first_ch + $n_ch / 2 - 1}]
set y [expr {[site_y $i] + $pitch / 2}]
rect metal4 [expr {[site_x $hold_j] - $half_track}] [expr {$y - $half_track}] $xmax [expr {$y + $half_track}]
slot [expr {[site_x $hold_j] + $half}] [expr {$y - $cut}] $xmax [expr {$y + $cut}]
set hold_y $y

# ports in the schematic's order
pin vint metal4 $vint_x [expr {$ymax - 0.15}] 1
pin cs metal4 $cs_x $y_link 2
pin hold metal4 [expr {$xmax - 0.15}] $hold_y 3
pin vss metal3 [expr {$xmin + 0.3}] [expr {$ymin + 0.3}] 4

puts [format "cint: %.2f x %.2f um" [expr {$xmax - $xmin}] [expr {$ymax - $y_link + 0.25}]]
save cint
gds write cint
quit -noprompt
