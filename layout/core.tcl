# Layout of core: the LNA and the I and Q mixers, from the sky130 device generators

# Device sizes (um), as in circuit/lna.spice and circuit/mixer.spice
set size {
    m1  {w 240 l 0.18 nf 24}
    cg1 {w 31.6 l 31.6}
    mp  {w 320 l 0.35 nf 64}
    rp  {l 3.13 count 4}
    cgp {w 31.6 l 31.6}
    m2  {w 40 l 0.15 nf 4}
    m3  {w 40 l 0.15 nf 4}
    sw  {w 10 l 0.15 nf 2}
    cb  {w 7.07 l 7.07}
    rl  {l 18.5}
    cf  {w 11.2 l 11.2}
}

# Clearances (um)
set gap 1.0
set rail_height 2.0
set strap 1.2

set build build/layout
file delete -force $build/devices
file mkdir $build/devices

proc size {device key} {
    return [dict get $::size $device $key]
}

proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

# Drawing

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A via stack between two metals, with its metals grown around the cut area
set metals {metal1 metal2 metal3 metal4}
set cuts {via1 via2 via3}
proc via {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set margin [expr {$level == 4 ? 0.01 : 0.06}]
        rect [lindex $::metals [expr {$level - 1}]] [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $::cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices

# Each device is drawn once by its generator and read back from the .mag that
# Magic writes, so that placement and wiring follow its real shapes.
proc generate {name type args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    # The generator hands back the same cell for the same parameters
    if {![file exists $::build/devices/$def.mag]} {
        cellname filepath $def $::build/devices
        load $def
        save
        load core
    }
    set shapes [dict create]
    set file [open $::build/devices/$def.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    set ::device($name) [dict create def $def shapes $shapes]
}

proc shapes {name layer} {
    set shapes [dict get $::device($name) shapes]
    if {[dict exists $shapes $layer]} {
        return [dict get $shapes $layer]
    }
    return {}
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc extent {name} {
    set all {}
    dict for {layer rects} [dict get $::device($name) shapes] {
        if {$layer ni {checkpaint properties}} {
            lappend all {*}$rects
        }
    }
    return [bounds $all]
}

# A placed device: its local origin at (x, y), mirrored left to right if flip
proc place {name x y {flip 0}} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    if {$flip} {
        getcell [dict get $::device($name) def] child 0 0 parent [grid $x] [grid $y] h
    } else {
        getcell [dict get $::device($name) def] child 0 0 parent [grid $x] [grid $y]
    }
    return [list $name $x $y [expr {$flip ? -1 : 1}]]
}

proc at {instance rect} {
    lassign $instance name x y sign
    lassign $rect x1 y1 x2 y2
    set a [expr {$x + $sign * $x1}]
    set b [expr {$x + $sign * $x2}]
    return [list [expr {min($a, $b)}] [expr {$y + $y1}] [expr {max($a, $b)}] [expr {$y + $y2}]]
}

# Transistor rows: S/D strips and gate pads as metal1 rectangles, left to right
proc mos_terminals {name} {
    set gates [lsort -real -index 0 [concat [shapes $name nmos] [shapes $name nmoslvt] [shapes $name pmos] [shapes $name pmoslvt]]]
    set centres {}
    foreach g $gates {
        lappend centres [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
    }
    set contacts [concat [shapes $name ndiffc] [shapes $name pdiffc]]
    set strips {}
    set pads {}
    set taps {}
    foreach v [shapes $name viali] {
        lassign $v x1 y1 x2 y2
        set on_diffusion 0
        foreach c $contacts {
            if {[overlaps $v $c]} { set on_diffusion 1 }
        }
        set on_poly 0
        foreach c [shapes $name polycont] {
            if {[overlaps $v $c]} { set on_poly 1 }
        }
        if {$on_diffusion} {
            lappend strips [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
        } elseif {$on_poly} {
            set xc [expr {($x1 + $x2) / 2.0}]
            set finger 0
            foreach c $centres {
                if {abs($c - $xc) < abs([lindex $centres $finger] - $xc)} {
                    set finger [lsearch -exact $centres $c]
                }
            }
            lappend pads [list $finger [expr {$y1 > 0 ? "top" : "bottom"}] \
                [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]]
        } else {
            lappend taps $v
        }
    }
    set ring [bounds [concat [shapes $name psubdiff] [shapes $name nsubdiff]]]
    dict set ::device($name) strips [lsort -real -index 0 $strips]
    dict set ::device($name) pads $pads
    dict set ::device($name) fingers $centres
    dict set ::device($name) ring $ring
    dict set ::device($name) taps $taps
}

proc strips {name} { return [dict get $::device($name) strips] }
proc ring {name} { return [dict get $::device($name) ring] }

# Pads of the given fingers on one side, placed
proc pads {instance side fingers} {
    set found {}
    foreach pad [dict get $::device([lindex $instance 0]) pads] {
        lassign $pad finger where r
        if {$where eq $side && $finger in $fingers} {
            lappend found [at $instance $r]
        }
    }
    return $found
}

# A metal2 bar across a row between local heights y1 and y2, with via1 on each strip whose net is listed
proc bar {instance nets net y1 y2 {x1 {}} {x2 {}}} {
    set xs {}
    set n 0
    foreach strip [strips [lindex $instance 0]] {
        if {[lindex $nets $n] eq $net} {
            lassign [at $instance $strip] a b c d
            set xc [expr {($a + $c) / 2.0}]
            set lo [expr {[lindex $instance 2] + $y1 + 0.1}]
            set hi [expr {[lindex $instance 2] + $y2 - 0.1}]
            rect metal1 [expr {$xc - 0.13}] [expr {$lo - 0.06}] [expr {$xc + 0.13}] [expr {$hi + 0.06}]
            rect via1 [expr {$xc - 0.13}] $lo [expr {$xc + 0.13}] $hi
            lappend xs [expr {$xc - 0.2}] [expr {$xc + 0.2}]
        }
        incr n
    }
    if {$x1 ne {}} { lappend xs $x1 }
    if {$x2 ne {}} { lappend xs $x2 }
    set xs [lsort -real $xs]
    set y [lindex $instance 2]
    rect metal2 [lindex $xs 0] [expr {$y + $y1}] [lindex $xs end] [expr {$y + $y2}]
}

# A metal1 bar joining gate pads on one side, from x1 to x2 (either may be empty)
proc gate_bar {instance side fingers {x1 {}} {x2 {}}} {
    set r [bounds [pads $instance $side $fingers]]
    lassign $r a b c d
    if {$x1 ne {}} { set a [expr {min($a, $x1)}] }
    if {$x2 ne {}} { set c [expr {max($c, $x2)}] }
    rect metal1 $a $b $c $d
    return [list $a $b $c $d]
}

# A dummy finger's gate pad tied to both of its strips
proc tie_dummy {instance finger side} {
    lassign [lindex [pads $instance $side [list $finger]] 0] a b c d
    lassign [at $instance [lindex [strips [lindex $instance 0]] $finger]] s1 s2 s3 s4
    lassign [at $instance [lindex [strips [lindex $instance 0]] [expr {$finger + 1}]]] t1 t2 t3 t4
    if {$side eq "top"} {
        rect metal1 $s1 [expr {$s4 - 0.1}] $t3 $d
    } else {
        rect metal1 $s1 $b $t3 [expr {$s2 + 0.1}]
    }
}

# MIM capacitors, drawn as arrays of units within the generator's 30 um limit:
# top plate contacts, bottom plate contact columns (metal4 over via3), metal3
proc mim_terminals {name} {
    dict set ::device($name) tops [shapes $name mimcapcontact]
    dict set ::device($name) bottoms [shapes $name via3]
    dict set ::device($name) plate [bounds [shapes $name metal3]]
    dict set ::device($name) capm [bounds [shapes $name mimcap]]
}

proc mim {cap} {
    set nx [expr {int(ceil([size $cap w] / 30.0))}]
    set ny [expr {int(ceil([size $cap l] / 30.0))}]
    generate $cap sky130_fd_pr__cap_mim_m3_1 w [expr {[size $cap w] / $nx}] l [expr {[size $cap l] / $ny}] nx $nx ny $ny
    mim_terminals $cap
    dict set ::device($cap) array [expr {$nx * $ny > 1}]
}

# The generator joins an array's units by columns only, with metal4 stubs
# that reach its top and bottom edges. The columns' top plates are joined
# above the array and their bottom plates below it.
proc join_columns {instance} {
    set name [lindex $instance 0]
    if {![dict get $::device($name) array]} {
        return
    }
    lassign [extent $name] - low - high
    foreach {edge sign} [list $high 1 $low -1] {
        set plates {}
        set columns {}
        foreach r [shapes $name metal4] {
            if {abs(($sign > 0 ? [top $r] : [bottom $r]) - $edge) > 0.001} {
                continue
            }
            set on_top 0
            foreach unit [dict get $::device($name) tops] {
                if {[left $r] < [right $unit] && [right $r] > [left $unit]} { set on_top 1 }
            }
            lappend [expr {$on_top ? "plates" : "columns"}] [at $instance $r]
        }
        set stubs [expr {$sign > 0 ? $plates : $columns}]
        set far [expr {[lindex $instance 2] + $edge + $sign * 1.1}]
        set near [expr {[lindex $instance 2] + $edge + $sign * 0.5}]
        foreach stub $stubs {
            rect metal4 [left $stub] [expr {[lindex $instance 2] + $edge}] [right $stub] $far
        }
        lassign [bounds $stubs] x1 - x2 -
        rect metal4 $x1 $near $x2 $far
    }
}

proc terminal {instance key} {
    return [at $instance [dict get $::device([lindex $instance 0]) $key]]
}

# Resistor arrays: end pads (metal1), bottom ones then top ones, left to right
proc res_terminals {name} {
    set ends {}
    foreach v [shapes $name viali] {
        lassign $v x1 y1 x2 y2
        lappend ends [list [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]]
    }
    set bottom {}
    set top {}
    foreach e [lsort -real -index 0 $ends] {
        if {[lindex $e 1] < 0} { lappend bottom $e } else { lappend top $e }
    }
    dict set ::device($name) bottom $bottom
    dict set ::device($name) top $top
    dict set ::device($name) ring [bounds [shapes $name psubdiff]]
}

# Generate

drc off
snap internal
load core

proc finger_width {device} {
    return [expr {[size $device w] / double([size $device nf])}]
}

# Mirror row: dummy, then two-finger units of M2, M3I and M3Q around shared drains, dummy
set units [expr {[size m2 nf] / 2}]
if {[size m2 nf] % 2 || [size m3 nf] != [size m2 nf] || [size m3 w] != [size m2 w] || [size m3 l] != [size m2 l]} {
    error "the mirror row needs M2 and M3 of one size with an even number of fingers"
}
# Left half cycles 2 I Q (M2 at most half its units there), the right half is its
# mirror with I and Q exchanged, and an odd count puts one M2 unit in the middle
set quota [expr {$units / 2}]
set left {}
set k 0
while {[llength $left] < 3 * $units / 2} {
    set unit [lindex {m2 i q} [expr {$k % 3}]]
    incr k
    if {$unit eq "m2"} {
        if {$quota == 0} continue
        incr quota -1
    }
    lappend left $unit
}
set order $left
if {$units % 2} {
    lappend order m2
}
foreach unit [lreverse $left] {
    lappend order [string map {i q q i} $unit]
}
set row_fingers [expr {2 * [llength $order] + 2}]
set row_nets {vss}
foreach unit $order {
    lappend row_nets vss [dict get {m2 x i cs_i q cs_q} $unit]
}
lappend row_nets vss vss

generate m1 sky130_fd_pr__nfet_01v8 w [finger_width m1] l [size m1 l] nf [size m1 nf] guard 1 viagt 100 viagb 100
generate row sky130_fd_pr__nfet_01v8_lvt w [finger_width m2] l [size m2 l] nf $row_fingers guard 1 viagt 100 viagb 100
generate mp sky130_fd_pr__pfet_01v8_lvt w [finger_width mp] l [size mp l] nf [size mp nf] guard 1 viagt 100
generate sw sky130_fd_pr__nfet_01v8_lvt w [finger_width sw] l [size sw l] nf [expr {2 * [size sw nf]}] guard 1 viagl 100 viagr 100
generate rp sky130_fd_pr__res_high_po_2p85 l [size rp l] nx [size rp count]
generate rl sky130_fd_pr__res_high_po_0p69 l [size rl l] nx 2
foreach cap {cg1 cgp cb cf} {
    mim $cap
}
foreach mos {m1 row mp sw} {
    mos_terminals $mos
}
foreach res {rp rl} {
    res_terminals $res
}

# Strip nets, left to right
set m1_nets {}
set mp_nets {}
for {set k 0} {$k <= [size m1 nf]} {incr k} {
    lappend m1_nets [expr {$k % 2 ? "x" : "rf"}]
}
for {set k 0} {$k <= [size mp nf]} {incr k} {
    lappend mp_nets [expr {$k % 2 ? "x" : "sp"}]
}
puts "mirror row: [join $order { }]"

# Floorplan
#
# The mirror row sits at the origin with the switch pairs beside it. M1 is
# below it across the vss rail, with its gate bypass on the left and vg_p's on
# the right. MP and Rp are above, with each mixer's loads and IF capacitors
# outside them. The mixers are drawn for the right side (Q) and mirrored for I.

proc top {r} { return [lindex $r 3] }
proc bottom {r} { return [lindex $r 1] }
proc left {r} { return [lindex $r 0] }
proc right {r} { return [lindex $r 2] }
proc middle {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc level {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

lassign [extent row] - row_bottom - row_top
lassign [extent m1] m1_left m1_bottom m1_right m1_top
lassign [extent mp] mp_left mp_bottom mp_right mp_top
set rail_top [expr {[bottom [ring row]] - 0.3}]
set rail_bottom [expr {$rail_top - $rail_height}]
set m1_y [expr {$rail_bottom - 0.3 - [top [ring m1]]}]
set band_a [expr {$row_top + 2.0}]
set mp_y [expr {$band_a - $mp_bottom}]
set rp_y [expr {$mp_y + $mp_top + $gap - [bottom [extent rp]]}]

set row [place row 0 0]
set m1 [place m1 0 $m1_y]
set mp [place mp 0 $mp_y]
set rp [place rp 0 $rp_y]

# x straps on metal4, either side of the row
set strap_x [expr {[right [ring row]] + 0.3}]
set strap_x2 [expr {$strap_x + $strap}]

# M1: rf on the outer and even strips, x on the odd ones
set m1_last [expr {[size m1 nf] - 1}]
set odd {}
set even {}
for {set k 0} {$k <= $m1_last} {incr k} {
    lappend [expr {$k % 2 ? "odd" : "even"}] $k
}
set width [expr {[right [ring m1]] - [left [ring m1]]}]
bar $m1 $m1_nets rf -4.8 -0.3 -1.5 1.5
bar $m1 $m1_nets x 0.3 4.8 [expr {-$strap_x2}] $strap_x2
set join_x2 [expr {[left [ring m1]] - 0.4}]
set join_x1 [expr {$join_x2 - 0.5}]
set top_bar [gate_bar $m1 top $odd $join_x1]
set bottom_bar [gate_bar $m1 bottom $even $join_x1]
rect metal1 $join_x1 [bottom $bottom_bar] $join_x2 [top $top_bar]

# rf: metal2 and metal3 strap from M1 to the bottom edge
set cap_bottom [expr {$rail_bottom - ([top [dict get $::device(cg1) plate]] - [bottom [dict get $::device(cg1) plate]])}]
set rf_top [expr {$m1_y - 0.4}]
rect metal2 -1.5 $cap_bottom 1.5 $rf_top
rect metal3 -1.5 $cap_bottom 1.5 $rf_top
rect via2 -1.35 [expr {$cap_bottom + 0.15}] 1.35 [expr {$rf_top - 0.15}]
label_port rf metal3 -1.5 $cap_bottom 1.5 [expr {$cap_bottom + 1.0}]

# Gate bypass of M1, mirrored so that its bottom plate contacts face out
set cg1_x [expr {$m1_left - 3.0 - [right [extent cg1]]}]
set cg1_y [expr {$rail_bottom - [top [dict get $::device(cg1) plate]]}]
set cg1 [place cg1 $cg1_x $cg1_y 1]
join_columns $cg1
set m1_mid [expr {$m1_y}]
via 1 4 [expr {$join_x1 + 0.06}] [expr {$m1_mid - 0.4}] [expr {$join_x2 - 0.06}] [expr {$m1_mid + 0.4}]
set nearest {}
foreach unit [dict get $::device(cg1) tops] {
    set placed [at $cg1 $unit]
    if {[bottom $placed] < $m1_mid && [top $placed] > $m1_mid && ($nearest eq {} || [right $placed] > [right $nearest])} {
        set nearest $placed
    }
}
rect metal4 [expr {[right $nearest] - 1.0}] [expr {$m1_mid - 0.4}] $join_x2 [expr {$m1_mid + 0.4}]
label_port vg_lna metal4 [expr {[right $nearest] - 1.0}] [expr {$m1_mid - 0.4}] [right $nearest] [expr {$m1_mid + 0.4}]

# Mirror row: shared drains under metal2 bars, x at the top, vss at the bottom
set row_last [expr {$row_fingers - 1}]
set x_fingers {}
for {set k 1} {$k < $row_last} {incr k} {
    lappend x_fingers $k
}
set top_x {}
set bottom_x {}
foreach k $x_fingers {
    lappend [expr {$k % 2 ? "top_x" : "bottom_x"}] $k
}
bar $row $row_nets x 3.1 4.8 [expr {-$strap_x2}] $strap_x2
bar $row $row_nets cs_i 0.9 2.6 -6.8
bar $row $row_nets cs_q -2.6 -0.9 {} 6.8
bar $row $row_nets vss -4.8 -3.1
tie_dummy $row 0 bottom
tie_dummy $row $row_last top
set top_bar [gate_bar $row top $top_x [expr {-$strap_x2}]]
set bottom_bar [gate_bar $row bottom $bottom_x {} $strap_x2]

# Row gates to the straps: the top bar on the left, the bottom bar on the right
rect metal1 [expr {-$strap_x2}] [bottom $top_bar] [expr {-$strap_x}] [expr {[top $top_bar] + 0.45}]
rect metal2 [expr {-$strap_x2}] 3.1 [expr {-$strap_x}] [expr {[top $top_bar] + 0.45}]
via 1 2 [expr {-$strap_x2 + 0.1}] [expr {[bottom $top_bar] + 0.06}] [expr {-$strap_x - 0.1}] [expr {[top $top_bar] + 0.39}]
rect metal1 $strap_x [expr {[bottom $bottom_bar] - 0.45}] $strap_x2 [top $bottom_bar]
via 1 4 [expr {$strap_x + 0.1}] [expr {[bottom $bottom_bar] - 0.39}] [expr {$strap_x2 - 0.1}] [expr {[top $bottom_bar] - 0.06}]

# vss: metal1 bridge between the rings of M1 and the row, under the metal3 rail
set bridge [expr {[right [ring row]] - 0.6}]
rect metal1 [expr {-$bridge}] [expr {$m1_y + [top [ring m1]] - 0.2}] $bridge [expr {[bottom [ring row]] + 0.2}]
via 1 3 [expr {-$bridge + 0.1}] [expr {$rail_bottom + 0.5}] [expr {$bridge - 0.1}] [expr {$rail_top - 0.5}]
foreach x {-3.0 1.0} {
    rect metal2 $x [expr {$rail_bottom + 0.5}] [expr {$x + 2.0}] -3.1
}

# x straps from M1 through the row to MP
foreach sign {-1 1} {
    set a [expr {$sign * $strap_x}]
    set b [expr {$sign * $strap_x2}]
    rect metal4 $a [expr {$m1_y + 0.3}] $b [expr {$mp_y - 0.3}]
    via 2 4 [expr {$a + $sign * 0.1}] [expr {$m1_y + 0.5}] [expr {$b - $sign * 0.1}] [expr {$m1_y + 4.6}]
    via 2 4 [expr {$a + $sign * 0.1}] 3.3 [expr {$b - $sign * 0.1}] 4.6
    via 2 4 [expr {$a + $sign * 0.1}] [expr {$mp_y - 2.2}] [expr {$b - $sign * 0.1}] [expr {$mp_y - 0.45}]
}
via 2 4 [expr {-$strap_x2 + 0.1}] [expr {[top $top_bar] - 0.1}] [expr {-$strap_x - 0.1}] [expr {[top $top_bar] + 0.39}]
label_port x metal4 [expr {-$strap_x2}] [expr {$band_a - 1.0}] [expr {-$strap_x}] [expr {$band_a - 0.3}]

# MP: x on the odd strips, sp on the even ones, gates joined at the right end
set mp_last [expr {[size mp nf] - 1}]
set all {}
for {set k 0} {$k <= $mp_last} {incr k} {
    lappend all $k
}
bar $mp $mp_nets x -2.4 -0.25 [expr {-$strap_x2}] $strap_x2
bar $mp $mp_nets sp 0.25 2.4
set gp_x1 [expr {[right [ring mp]] + 0.4}]
set gp_x2 [expr {$gp_x1 + 0.5}]
set top_bar [gate_bar $mp top $all {} $gp_x2]
set bottom_bar [gate_bar $mp bottom $all {} $gp_x2]
rect metal1 $gp_x1 [bottom $bottom_bar] $gp_x2 [top $top_bar]
via 1 4 [expr {$gp_x1 + 0.06}] [expr {$mp_y - 0.4}] [expr {$gp_x2 - 0.06}] [expr {$mp_y + 0.4}]

# Rp: bottom ends to sp, top ends to vdd
foreach pad [dict get $::device(rp) bottom] {
    lassign [at $rp $pad] a b c d
    rect metal2 [expr {$a + 0.1}] [expr {$mp_y + 0.25}] [expr {$c - 0.1}] $d
    rect via1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
}

# vdd rail on metal4 along the top
set rl_y [expr {$band_a - [bottom [extent rl]]}]
set rail_vdd [expr {$rl_y + [top [extent rl]] + 0.8}]
foreach pad [dict get $::device(rp) top] {
    lassign [at $rp $pad] a b c d
    via 1 4 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect metal4 [expr {$a + 0.15}] $b [expr {$c - 0.15}] $rail_vdd
}

# MP's well ring to vdd beside Rp
set ring_top [expr {$mp_y + [top [ring mp]]}]
foreach x [list [expr {-[right [extent rp]] - 1.5}] [expr {[right [extent rp]] + 1.0}]] {
    rect metal1 [expr {$x - 0.05}] [expr {$ring_top - 0.3}] [expr {$x + 0.55}] [expr {$ring_top + 0.7}]
    via 1 4 [expr {$x + 0.05}] [expr {$ring_top + 0.2}] [expr {$x + 0.45}] [expr {$ring_top + 0.6}]
    rect metal4 [expr {$x + 0.05}] [expr {$ring_top + 0.2}] [expr {$x + 0.45}] $rail_vdd
}

# Mixers, drawn in the right-hand frame; side -1 mirrors the frame for I
proc mrect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}
proc mvia {side bottom top x1 y1 x2 y2} {
    via $bottom $top [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}
proc local_pad {name finger side} {
    foreach pad [dict get $::device($name) pads] {
        lassign $pad k where r
        if {$k == $finger && $where eq $side} {
            return $r
        }
    }
    error "no $side pad on finger $finger of $name"
}

set sw_x [expr {6.8 + 0.4 + 1.9}]
set cb_a_x [expr {$sw_x + 4.2 - [left [dict get $::device(cb) plate]]}]
set cb_b_x [expr {$cb_a_x + [right [dict get $::device(cb) plate]] + 1.2 - [left [dict get $::device(cb) plate]]}]
set rl_x [expr {$gp_x2 + 1.2 + [right [extent rl]]}]
set cf_x [expr {$rl_x + [right [extent rl]] + 2.0 - [left [extent cf]]}]
set cf_p_y [expr {$band_a - [bottom [extent cf]]}]
set cf_n_y [expr {$cf_p_y + [top [extent cf]] + 1.2 - [bottom [extent cf]]}]
set vss_x [expr {$cf_x + [right [extent cf]] + 0.6}]
set vss_x2 [expr {$vss_x + 1.5}]
set cgp_x [expr {-$cg1_x}]

# The ABBA order of one switch pair: the gate of each finger, left to right
# in the right-hand frame. lo_p's fingers are the outer ones.
proc switch_pair {side gates cs_net} {
    global sw_x cb_a_x cb_b_x
    set sw [place sw [expr {$side * $sw_x}] 0 [expr {$side < 0}]]
    set strips [strips sw]
    set nets {}
    set k 0
    foreach strip $strips {
        if {$k % 2} {
            lappend nets cs
        } else {
            # a drain belongs to the fingers either side of it
            set finger [expr {$k == 0 ? 0 : $k - 1}]
            lappend nets [expr {$finger in {0 3} ? "if_p" : "if_n"}]
        }
        incr k
    }

    # drains and common source under metal2 bars
    set n 0
    foreach strip $strips {
        set xc [expr {$sw_x + [middle $strip]}]
        switch [lindex $nets $n] {
            if_p { set y1 1.25; set y2 2.4 }
            cs { set y1 -0.6; set y2 0.6 }
            if_n { set y1 -2.4; set y2 -1.25 }
        }
        mrect $side metal1 [expr {$xc - 0.13}] [expr {$y1 + 0.04}] [expr {$xc + 0.13}] [expr {$y2 - 0.04}]
        mrect $side via1 [expr {$xc - 0.13}] [expr {$y1 + 0.1}] [expr {$xc + 0.13}] [expr {$y2 - 0.1}]
        incr n
    }
    set first [expr {$sw_x + [left [lindex $strips 0]] - 0.1}]
    set last [expr {$sw_x + [right [lindex $strips end]] + 0.1}]
    mrect $side metal2 $first 1.25 $last 2.4
    mrect $side metal2 6.0 -0.6 $last 0.6
    mrect $side metal2 [expr {$sw_x - 0.4}] -2.4 [expr {$sw_x + 0.4}] -1.25

    # common source: from the row's bar, and on metal3 to the capacitors
    set cs_y [expr {$side > 0 ? -2.6 : 0.9}]
    mrect $side metal2 6.0 $cs_y 6.8 [expr {$cs_y + 1.7}]
    mrect $side metal2 6.0 [expr {min($cs_y, -0.6)}] 6.8 [expr {max($cs_y + 1.7, 0.6)}]
    mvia $side 2 3 [expr {$last - 0.45}] -0.4 [expr {$last - 0.1}] 0.4
    mrect $side metal3 [expr {$last - 0.51}] -0.5 [expr {$cb_a_x + [left [dict get $::device(cb) plate]] + 0.5}] 0.5
    mrect $side metal3 [expr {$cb_a_x + [right [dict get $::device(cb) plate]] - 0.5}] -0.5 \
        [expr {$cb_b_x + [left [dict get $::device(cb) plate]] + 0.5}] 0.5

    # IF outputs up on metal3
    mvia $side 2 3 [expr {$sw_x - 0.25}] -2.3 [expr {$sw_x + 0.25}] -1.35
    mvia $side 2 3 [expr {$last - 0.45}] 1.4 [expr {$last - 0.1}] 2.25

    # vss: the ring's left side down to the rail
    set ring [ring sw]
    set corner_x [expr {$sw_x + [left $ring] + 0.1}]
    set corner_y [bottom $ring]
    mrect $side metal1 [expr {$corner_x - 0.15}] [expr {$corner_y - 0.75}] [expr {$corner_x + 0.3}] [expr {$corner_y + 0.4}]
    mvia $side 1 2 [expr {$corner_x - 0.1}] [expr {$corner_y - 0.7}] [expr {$corner_x + 0.25}] [expr {$corner_y - 0.3}]
    mrect $side metal2 [expr {$corner_x - 0.15}] [expr {$::rail_top - 0.8}] [expr {$corner_x + 0.3}] [expr {$corner_y - 0.3}]
    mvia $side 2 3 [expr {$corner_x - 0.1}] [expr {$::rail_top - 0.75}] [expr {$corner_x + 0.25}] [expr {$::rail_top - 0.35}]

    # Gates: the fingers of lo_p rise to the inner lines, those of lo_n to the outer ones
    set lines {lo_p {3.75 4.25} lo_n {4.65 5.15}}
    foreach finger {0 1 2 3} {
        set net [lindex $gates $finger]
        set where [expr {$finger % 2 ? "top" : "bottom"}]
        set pad [local_pad sw $finger $where]
        set x1 [expr {$sw_x + [left $pad]}]
        set x2 [expr {$sw_x + [right $pad]}]
        lassign [dict get $lines $net] y1 y2
        if {$where eq "bottom"} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
            mrect $side metal1 $x1 [expr {$y1 + 0.04}] $x2 [bottom $pad]
        } else {
            mrect $side metal1 $x1 [top $pad] $x2 [expr {$y2 - 0.04}]
        }
        mrect $side via1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
        set line_end [expr {$net eq "lo_p" ? $last + 0.85 : $last + 1.7}]
        mrect $side metal2 [expr {$x1 - 0.05}] $y1 $line_end $y2
    }
    # lo_p loop, then its bypass capacitor on metal4
    mrect $side metal2 [expr {$last + 0.35}] -4.25 [expr {$last + 0.85}] 4.25
    mvia $side 2 4 [expr {$last + 0.4}] 2.3 [expr {$last + 0.8}] 2.7
    set cb_a [place cb [expr {$side * $cb_a_x}] 0 [expr {$side < 0}]]
    set top_a [at [list cb $cb_a_x 0 1] [lindex [dict get $::device(cb) tops] 0]]
    mrect $side metal4 [expr {$last + 0.4}] 2.3 [expr {[left $top_a] + 1.0}] 2.7
    # lo_n loop, and over the first capacitor to the second
    mrect $side metal2 [expr {$last + 1.2}] -5.15 [expr {$last + 1.7}] 5.15
    set cb_b [place cb [expr {$side * $cb_b_x}] 0 [expr {$side < 0}]]
    set top_b [at [list cb $cb_b_x 0 1] [lindex [dict get $::device(cb) tops] 0]]
    set stack_x [expr {[left $top_b] + 0.5}]
    # metal3 keeps 1.34 um from the capacitor
    mrect $side metal2 [expr {$last + 1.2}] 4.65 [expr {$stack_x + 0.5}] 5.4
    mvia $side 2 4 $stack_x 5.0 [expr {$stack_x + 0.4}] 5.4
    mrect $side metal4 $stack_x 2.0 [expr {$stack_x + 0.4}] 5.4
    return [list $top_a $top_b]
}

proc loads {side} {
    global rl_x band_a rl_y rail_vdd cf_x cf_p_y cf_n_y sw_x vss_x vss_x2
    set rl [place rl [expr {$side * $rl_x}] $rl_y [expr {$side < 0}]]
    lassign [dict get $::device(rl) bottom] inner outer
    lassign [dict get $::device(rl) top] inner_top outer_top
    foreach pad [list $inner_top $outer_top] {
        set a [expr {$rl_x + [left $pad] + 0.06}]
        set c [expr {$rl_x + [right $pad] - 0.06}]
        mvia $side 1 4 $a [expr {$rl_y + [bottom $pad] + 0.2}] $c [expr {$rl_y + [top $pad] - 0.2}]
        mrect $side metal4 $a [expr {$rl_y + [bottom $pad] + 0.2}] $c $rail_vdd
    }

    # if_n rises from the middle of the switch pair to the inner load, if_p
    # from its right side to the outer load, both on metal3
    set n_y [expr {$band_a - 0.6}]
    set p_y [expr {$band_a - 1.6}]
    set sw_last [expr {$sw_x + [right [lindex [strips sw] end]] + 0.1}]
    set inner_x [expr {$rl_x + [middle $inner]}]
    set outer_x [expr {$rl_x + [middle $outer]}]
    mrect $side metal3 [expr {$sw_x - 0.31}] -2.36 [expr {$sw_x + 0.31}] [expr {$n_y + 0.3}]
    mrect $side metal3 [expr {$sw_last - 0.51}] 1.34 [expr {$sw_last - 0.04}] [expr {$p_y + 0.3}]
    mrect $side metal3 [expr {$sw_x - 0.31}] [expr {$n_y - 0.3}] [expr {$inner_x + 0.26}] [expr {$n_y + 0.3}]
    mrect $side metal3 [expr {$sw_last - 0.51}] [expr {$p_y - 0.3}] [expr {$outer_x + 0.26}] [expr {$p_y + 0.3}]
    foreach {pad x line} [list $inner $inner_x $n_y $outer $outer_x $p_y] {
        set pad_bottom [expr {$rl_y + [bottom $pad]}]
        set pad_top [expr {$rl_y + [top $pad]}]
        mrect $side metal3 [expr {$x - 0.26}] [expr {$line - 0.3}] [expr {$x + 0.26}] [expr {$pad_top - 0.2}]
        mvia $side 1 4 [expr {$x - 0.2}] [expr {$pad_bottom + 0.2}] [expr {$x + 0.2}] [expr {$pad_top - 0.2}]
    }

    # IF capacitors, bottom plates to the vss strap on the outer edge
    set cf_p [place cf [expr {$side * $cf_x}] $cf_p_y [expr {$side < 0}]]
    set cf_n [place cf [expr {$side * $cf_x}] $cf_n_y [expr {$side < 0}]]
    set plate [dict get $::device(cf) plate]
    set top [lindex [dict get $::device(cf) tops] 0]
    foreach y [list $cf_p_y $cf_n_y] {
        mrect $side metal3 [expr {$cf_x + [right $plate] - 0.5}] [expr {$y - 2.0}] $vss_x [expr {$y + 2.0}]
    }
    # if_p straight out to the lower capacitor on metal4; if_n over the
    # loads' bodies and up the channel beside them to the upper one
    set pad_middle [expr {$rl_y + [level $outer]}]
    set entry [expr {$cf_x + [left $top] + 1.0}]
    mrect $side metal4 [expr {$outer_x - 0.2}] [expr {$pad_middle - 0.5}] $entry [expr {$pad_middle + 0.5}]
    set over [expr {$rl_y + [top $inner] + 1.0}]
    set channel [expr {$rl_x + [right [extent rl]] + 0.5}]
    mrect $side metal4 [expr {$inner_x - 0.2}] [expr {$rl_y + [bottom $inner] + 0.2}] [expr {$inner_x + 0.2}] [expr {$over + 0.5}]
    mrect $side metal4 [expr {$inner_x - 0.2}] [expr {$over - 0.5}] [expr {$channel + 0.6}] [expr {$over + 0.5}]
    mrect $side metal4 $channel [expr {$over - 0.5}] [expr {$channel + 0.6}] [expr {$cf_n_y + 0.5}]
    mrect $side metal4 $channel [expr {$cf_n_y - 0.5}] $entry [expr {$cf_n_y + 0.5}]
    return [list [list [expr {$cf_x + [left $top]}] [expr {$cf_p_y + [bottom $top]}] [expr {$cf_x + [right $top]}] [expr {$cf_p_y + [top $top]}]] \
        [list [expr {$cf_x + [left $top]}] [expr {$cf_n_y + [bottom $top]}] [expr {$cf_x + [right $top]}] [expr {$cf_n_y + [top $top]}]]]
}

foreach {side suffix gates} {
    1 q {lo_p lo_n lo_n lo_p}
    -1 i {lo_p lo_n lo_n lo_p}
} {
    lassign [switch_pair $side $gates cs_$suffix] top_a top_b
    lassign [loads $side] top_p top_n
    foreach {net r} [list g_${suffix}p $top_a g_${suffix}n $top_b if_${suffix}p $top_p if_${suffix}n $top_n] {
        set x [middle $r]
        set y [level $r]
        mrect $side metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        label $net c metal4
    }
}

# vss rail and the straps up the outer edges
rect metal3 [expr {-$vss_x2}] $rail_bottom $vss_x2 $rail_top
foreach side {-1 1} {
    mrect $side metal3 $vss_x $rail_bottom $vss_x2 [expr {$cf_n_y + [top [extent cf]]}]
}
label_port vss metal3 [expr {-$vss_x2}] $rail_bottom [expr {-$vss_x}] $rail_top

# vg_p's bypass on the right, under the Q mixer's capacitors
set cgp_y [expr {$rail_bottom - 1.5 - [top [dict get $::device(cgp) plate]]}]
set cgp [place cgp $cgp_x $cgp_y]
join_columns $cgp
set landing {}
foreach unit [dict get $::device(cgp) tops] {
    set placed [at $cgp $unit]
    if {$landing eq {} || [top $placed] > [top $landing] || ([top $placed] == [top $landing] && [right $placed] > [right $landing])} {
        set landing $placed
    }
}
set gp_lane [expr {$band_a - 0.5}]
set gp_down [expr {[middle $landing] - 0.5}]
rect metal4 [expr {$gp_x1 + 0.05}] [expr {$gp_lane - 0.5}] [expr {$gp_x2 - 0.05}] [expr {$mp_y + 0.4}]
rect metal4 [expr {$gp_x1 + 0.05}] [expr {$gp_lane - 0.5}] [expr {$gp_down + 1.0}] $gp_lane
rect metal4 $gp_down [expr {[top $landing] - 1.0}] [expr {$gp_down + 1.0}] $gp_lane
label_port vg_p metal4 $gp_down [expr {[top $landing] - 1.0}] [expr {$gp_down + 1.0}] [top $landing]

# vdd rail, and a strap down the right edge to the bottom plate of vg_p's bypass
set column {}
foreach c [dict get $::device(cgp) bottoms] {
    set placed [at $cgp $c]
    if {$column eq {} || [right $placed] > [right $column]} {
        set column $placed
    }
}
set vdd_x [expr {[left $column] - 0.1}]
rect metal4 [expr {-$vss_x2}] $rail_vdd [expr {$vdd_x + 1.2}] [expr {$rail_vdd + 2.0}]
rect metal4 $vdd_x [bottom $column] [expr {$vdd_x + 1.2}] $rail_vdd
label_port vdd metal4 [expr {-$vss_x2}] $rail_vdd [expr {-$vss_x2 + 1.0}] [expr {$rail_vdd + 2.0}]

# Write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
cellname filepath core $build
save
gds write $build/core.gds.part
quit -noprompt
