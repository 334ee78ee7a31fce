# drawing helpers shared by the drawn cells' scripts, all in um

proc um {value} {
    return "[expr {round($value * 200) / 200.0}]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via {type x y {size 0.32}} {
    set half [expr {$size / 2}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# one kit generator call per device, each in its own guard ring; the finger pitch is the
# gate length plus one shared diffusion contact (0.29 um)
proc device {name kind w l nf} {
    global top dev
    set gen sky130::sky130_fd_pr__${kind}_g5v0d10v5
    load ${top}_$name -silent
    ${gen}_draw [dict merge [${gen}_defaults] [dict create w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100]]
    lassign [property FIXED_BBOX] - - bx by
    set ring_x [expr {$bx * 0.005}]
    set ring_y [expr {$by * 0.005}]
    # a PMOS well reaches 0.475 um past the ring centre, a substrate tap 0.145 um
    set margin [expr {$kind eq "pfet" ? 0.475 : 0.145}]
    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set dev($name) [dict create w $w nf $nf pitch [expr {$l + 0.29}] pad $pad ring_x $ring_x \
        half_w [expr {$ring_x + $margin}] half_h [expr {$ring_y + $margin}]]
    load $top
}

# as device, with further generator options merged in (for example viasrc 0, which leaves a
# two-finger device's middle strip in li only)
proc device_with {name kind w l nf options} {
    global top dev
    set gen sky130::sky130_fd_pr__${kind}_g5v0d10v5
    load ${top}_$name -silent
    ${gen}_draw [dict merge [${gen}_defaults] [dict create w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100] $options]
    lassign [property FIXED_BBOX] - - bx by
    set ring_x [expr {$bx * 0.005}]
    set ring_y [expr {$by * 0.005}]
    set margin [expr {$kind eq "pfet" ? 0.475 : 0.145}]
    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set dev($name) [dict create w $w nf $nf pitch [expr {$l + 0.29}] pad $pad ring_x $ring_x \
        half_w [expr {$ring_x + $margin}] half_h [expr {$ring_y + $margin}]]
    load $top
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc place {name x y} {
    global top dev
    dict set dev($name) x $x
    dict set dev($name) y $y
    getcell ${top}_$name child 0 0 parent [um $x] [um $y]
}

proc strip {name j} {
    return [expr {[get $name x] + ($j - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc finger {name k} {
    return [expr {[strip $name $k] + [get $name pitch] / 2.0}]
}

# m2 track at dy from the row centre over the given diffusion strips, out to x_end
proc bus {name strips dy x_end} {
    set y [expr {[get $name y] + $dy}]
    set xs {}
    foreach j $strips {
        lappend xs [strip $name $j]
    }
    if {$x_end < [get $name x]} {
        hwire m2 $y [expr {$x_end - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    } else {
        hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$x_end + 0.25}]
    }
    foreach x [concat $xs $x_end] {
        via via1 $x $y
    }
}

# m2 track over the gate contacts on one side (1 top, -1 bottom), out to x_end
proc gates {name fingers side x_end {tie 1}} {
    set y [expr {[get $name y] + $side * [get $name pad]}]
    set xs [list $x_end]
    foreach k $fingers {
        lappend xs [finger $name $k]
        via via1 [finger $name $k] $y
    }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.4
    if {$tie} {
        via via1 $x_end $y
    }
    return $y
}

# end dummy: its top gate contact joined in m1 to the outer strip
proc dummy {name k} {
    set j [expr {$k == 0 ? 0 : [get $name nf]}]
    set toward [expr {$k == 0 ? 1 : -1}]
    set x [strip $name $j]
    set y [expr {[get $name y] + [get $name w] / 2.0}]
    set y_pad [expr {[get $name y] + [get $name pad] + 0.115}]
    rect m1 [expr {$x - $toward * 0.115}] [expr {$y - 0.3}] [expr {$x + $toward * 0.3}] $y_pad
}

# guard ring tied out to a rail in m1 at the row centre
proc tap {name side x_end} {
    set x [expr {[get $name x] + $side * ([get $name ring_x] - 0.1)}]
    hwire m1 [get $name y] $x $x_end 0.5
}

# MIM units on the generator's own array pitch (33.06 by 31.6 um): bottom plates merged in
# m3, top plates strapped in m4 by column up to a bar above the top row
proc mim {x0 y0 slots} {
    global top
    load ${top}_mim -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w 30 l 30]]
    load $top
    set rows {}
    set columns {}
    foreach slot $slots {
        lassign $slot column row
        lappend rows $row
        lappend columns $column
        set x [expr {$x0 + $column * 33.06}]
        set y [expr {$y0 + $row * 31.6}]
        getcell ${top}_mim child 0 0 parent [um $x] [um $y]
        set east [expr {[lsearch -exact $slots [list [expr {$column + 1}] $row]] >= 0 ? 17.13 : 15.93}]
        set north [expr {[lsearch -exact $slots [list $column [expr {$row + 1}]]] >= 0 ? 16.4 : 15.2}]
        rect m3 [expr {$x - 15.93}] [expr {$y - 15.2}] [expr {$x + $east}] [expr {$y + $north}]
    }
    set y_bar [expr {$y0 + [tcl::mathfunc::max {*}$rows] * 31.6 + 16.1}]
    set columns [lsort -integer -unique $columns]
    foreach column $columns {
        vwire m4 [expr {$x0 + $column * 33.06 - 0.73}] [expr {$y0 - 14.0}] $y_bar 2.0
    }
    hwire m4 $y_bar [expr {$x0 + [lindex $columns 0] * 33.06 - 1.73}] \
        [expr {$x0 + [lindex $columns end] * 33.06 + 0.27}] 0.8
    return $y_bar
}
