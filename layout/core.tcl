# Core layout, drawn from the sky130 device generators

# Device sizes in um, as in the schematic
set size {
    m1  {w 240 l 0.18 nf 24}
    cg1 {w 54.8 l 54.8}
    mp  {w 200 l 0.35 nf 40}
    rp  {l 6.05 count 5}
    cgp {w 31.6 l 31.6}
    m2  {w 40 l 0.35 nf 4}
    mc  {w 20 l 0.15 nf 4}
    m3  {w 40 l 0.35 nf 4}
    sw  {w 10 l 0.15 nf 2}
    cb  {w 8.66 l 8.66}
    rl  {l 18.5}
    cf  {w 11.2 l 11.2}
    rd  {l 2.25}
    cd  {w 5 l 5}
}

set build build/layout
file delete -force $build/devices
file mkdir $build/devices

proc size {device key} {
    return [dict get $::size $device $key]
}

# Rectangles are lists {x1 y1 x2 y2} in um
proc left {r} { return [lindex $r 0] }
proc bottom {r} { return [lindex $r 1] }
proc right {r} { return [lindex $r 2] }
proc top {r} { return [lindex $r 3] }
proc middle {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc level {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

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
    return [expr {[left $a] < [right $b] && [left $b] < [right $a] && [bottom $a] < [top $b] && [bottom $b] < [top $a]}]
}

# Drawing, in um on the 5 nm grid

proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A via stack from metal bottom to metal top over one cut area, each metal
# grown around it. Stubs that meet a stack must reach past that margin.
proc via {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set margin [expr {$level == 4 ? 0.01 : 0.06}]
        rect metal$level [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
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

proc get {name key} {
    return [dict get $::device($name) $key]
}

proc extent {name} {
    set all {}
    dict for {layer rects} [get $name shapes] {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    return [bounds $all]
}

# A placed device is {name x y sign}: its origin at (x, y), mirrored left to right where sign is -1
proc place {name x y {sign 1}} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell [get $name def] child 0 0 parent [grid $x] [grid $y] {*}[expr {$sign < 0 ? "h" : ""}]
    return [list $name $x $y $sign]
}

proc at {instance r} {
    lassign $instance name x y sign
    set a [expr {$x + $sign * [left $r]}]
    set b [expr {$x + $sign * [right $r]}]
    return [list [expr {min($a, $b)}] [expr {$y + [bottom $r]}] [expr {max($a, $b)}] [expr {$y + [top $r]}]]
}

# Transistors: source and drain strips left to right, gate pads by finger and
# side, all as their metal1, and the guard ring's outer edge
proc mos_terminals {name} {
    set centres {}
    foreach gate [concat [shapes $name nmos] [shapes $name nmoslvt] [shapes $name pmoslvt]] {
        lappend centres [middle $gate]
    }
    set centres [lsort -real $centres]
    set strips {}
    set pads {}
    foreach v [shapes $name viali] {
        lassign $v x1 y1 x2 y2
        foreach c [concat [shapes $name ndiffc] [shapes $name pdiffc]] {
            if {[overlaps $v $c]} {
                lappend strips [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
            }
        }
        foreach c [shapes $name polycont] {
            if {[overlaps $v $c]} {
                set distances {}
                foreach centre $centres {
                    lappend distances [expr {abs($centre - [middle $v])}]
                }
                set finger [lsearch -exact $distances [lindex [lsort -real $distances] 0]]
                lappend pads [list $finger [expr {$y1 > 0 ? "top" : "bottom"}] \
                    [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]]
            }
        }
    }
    dict set ::device($name) strips [lsort -real -index 0 $strips]
    dict set ::device($name) pads $pads
    dict set ::device($name) ring [bounds [concat [shapes $name psubdiff] [shapes $name nsubdiff]]]
}

proc strips {name} { return [get $name strips] }
proc ring {name} { return [get $name ring] }

# Gates shorter than 0.26 um get one pad each, on alternate sides
proc pad {name finger side} {
    foreach entry [get $name pads] {
        lassign $entry k where r
        if {$k == $finger && $where eq $side} {
            return $r
        }
    }
    return {}
}

# count lanes for bars across the strips, bottom to top, in local heights
proc lanes {name count} {
    set low [expr {[bottom [bounds [strips $name]]] + 0.2}]
    set high [expr {[top [bounds [strips $name]]] - 0.2}]
    set height [expr {($high - $low - 0.4 * ($count - 1)) / $count}]
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        set y1 [expr {$low + $k * ($height + 0.4)}]
        lappend found [list $y1 [expr {$y1 + $height}]]
    }
    return $found
}

# A bar in a lane across a placed row, with vias on each strip of the net,
# widened to x1 and x2 where given. A metal3 bar lands on a narrow metal2 pad
# on each strip.
proc bar {instance nets net lane {x1 {}} {x2 {}} {layer metal2}} {
    lassign $lane y1 y2
    set y1 [expr {[lindex $instance 2] + $y1}]
    set y2 [expr {[lindex $instance 2] + $y2}]
    set xs [concat $x1 $x2]
    foreach strip [strips [lindex $instance 0]] strip_net $nets {
        if {$strip_net eq $net} {
            set x [middle [at $instance $strip]]
            rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y2 - 0.04}]
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
            if {$layer eq "metal3"} {
                rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
                rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
            }
            lappend xs [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
    }
    set xs [lsort -real $xs]
    rect $layer [lindex $xs 0] $y1 [lindex $xs end] $y2
}

# A metal1 bar over the gate pads of the given fingers on one side, reaching out to x where given
proc gate_bar {instance side fingers {x {}}} {
    set pads {}
    foreach finger $fingers {
        set r [pad [lindex $instance 0] $finger $side]
        if {$r ne {}} {
            lappend pads [at $instance $r]
        }
    }
    set r [bounds $pads]
    if {$x ne {}} {
        set r [bounds [list $r [list $x [bottom $r] $x [top $r]]]]
    }
    rect metal1 {*}$r
    return $r
}

# The gate pads of an end finger tied to its outer strip, and to the inner
# one where a pad overhangs it
proc tie_dummy {instance finger} {
    set name [lindex $instance 0]
    set outer [at $instance [lindex [strips $name] [expr {$finger == 0 ? 0 : $finger + 1}]]]
    set inner [at $instance [lindex [strips $name] [expr {$finger == 0 ? 1 : $finger}]]]
    foreach side {top bottom} {
        set r [pad $name $finger $side]
        if {$r eq {}} {
            continue
        }
        set r [at $instance $r]
        set tied [list $outer]
        if {[right $r] > [left $inner] && [left $r] < [right $inner]} {
            lappend tied $inner
        }
        foreach strip $tied {
            if {$side eq "top"} {
                rect metal1 [left $strip] [expr {[top $strip] - 0.05}] [right $strip] [top $r]
            } else {
                rect metal1 [left $strip] [bottom $r] [right $strip] [expr {[bottom $strip] + 0.05}]
            }
        }
        rect metal1 [left [bounds [concat $tied [list $r]]]] [bottom $r] [right [bounds [concat $tied [list $r]]]] [top $r]
    }
}

# MIM capacitors, as arrays of units within the generator's 30 um limit or as
# one of several equal parts: top plate contacts, bottom plate contact
# columns (via3) and the metal3 plate
proc mim {cap {parts 1}} {
    set l [expr {[size $cap l] / double($parts)}]
    set nx [expr {int(ceil([size $cap w] / 30.0))}]
    set ny [expr {int(ceil($l / 30.0))}]
    generate $cap sky130_fd_pr__cap_mim_m3_1 w [expr {[size $cap w] / double($nx)}] l [expr {$l / $ny}] nx $nx ny $ny
    dict set ::device($cap) tops [shapes $cap mimcapcontact]
    dict set ::device($cap) columns [shapes $cap via3]
    dict set ::device($cap) plate [bounds [shapes $cap metal3]]
    dict set ::device($cap) capm [bounds [shapes $cap mimcap]]
    dict set ::device($cap) array [expr {$nx * $ny > 1}]
}

# The generator joins an array's units by columns only, with metal4 stubs
# that reach its top and bottom edges. We join the top plates above the
# array and the bottom plates below it.
proc join_columns {instance} {
    set name [lindex $instance 0]
    if {![get $name array]} {
        return
    }
    lassign [extent $name] - low - high
    foreach {edge sign} [list $high 1 $low -1] {
        set stubs {}
        foreach r [shapes $name metal4] {
            if {abs(($sign > 0 ? [top $r] : [bottom $r]) - $edge) > 0.001} {
                continue
            }
            set on_plate 0
            foreach unit [get $name tops] {
                if {[left $r] < [right $unit] && [right $r] > [left $unit]} { set on_plate 1 }
            }
            if {$on_plate == ($sign > 0)} {
                lappend stubs [at $instance $r]
            }
        }
        set y [expr {[lindex $instance 2] + $edge}]
        foreach stub $stubs {
            rect metal4 [left $stub] $y [right $stub] [expr {$y + $sign * 1.1}]
        }
        rect metal4 [left [bounds $stubs]] [expr {$y + $sign * 0.5}] [right [bounds $stubs]] [expr {$y + $sign * 1.1}]
    }
}

# Resistor arrays: end pads (metal1) left to right, bottom and top
proc res_terminals {name} {
    foreach v [lsort -real -index 0 [shapes $name viali]] {
        lassign $v x1 y1 x2 y2
        dict lappend ::device($name) [expr {$y1 < 0 ? "bottom" : "top"}] \
            [list [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]]
    }
}

# Strip nets that alternate, left to right, and finger numbers
proc alternating {fingers even odd} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}

proc fingers {count} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        lappend found $k
    }
    return $found
}

proc finger_width {device} {
    return [expr {[size $device w] / double([size $device nf])}]
}

drc off
snap internal
load core

# Sizes the arrangement needs
if {[size sw nf] % 2} {
    error "an ABBA switch pair needs an even number of fingers in each switch"
}
if {[size m2 nf] % 2 || [size m3 nf] != [size m2 nf] || [size m3 w] != [size m2 w] || [size m3 l] != [size m2 l]} {
    error "the mirror row needs M2 and M3 of one size with an even number of fingers"
}

# Mirror row: a dummy at each end, and between them two-finger units of M2,
# M3I and M3Q, each around its own drain. The left half cycles 2 I Q, the
# right half mirrors it with I and Q exchanged, and an odd unit count puts
# one M2 unit in the middle: 2 I Q I Q 2 for two units each.
set units [expr {[size m2 nf] / 2}]
set quota [expr {$units / 2}]
set half {}
for {set k 0} {[llength $half] < 3 * $units / 2} {incr k} {
    set unit [lindex {m2 i q} [expr {$k % 3}]]
    if {$unit eq "m2" && [incr quota -1] < 0} {
        continue
    }
    lappend half $unit
}
set order [concat $half [expr {$units % 2 ? "m2" : ""}] [string map {i q q i} [lreverse $half]]]
set row_nets {vss}
foreach unit $order {
    lappend row_nets vss [dict get {m2 dm2 i cs_i q cs_q} $unit]
}
lappend row_nets vss vss
set row_fingers [expr {[llength $row_nets] - 1}]

generate m1 sky130_fd_pr__nfet_01v8 w [finger_width m1] l [size m1 l] nf [size m1 nf] guard 1 viagt 100 viagb 100
generate row sky130_fd_pr__nfet_01v8_lvt w [finger_width m2] l [size m2 l] nf $row_fingers guard 1 viagt 100 viagb 100
# MP's even strips (sp) carry metal1 on their upper half only, to keep it away
# from x's strips below. The li under the lower half adds about 0.7 ohm to sp,
# in series with Rp's 167 ohm.
generate mp sky130_fd_pr__pfet_01v8_lvt w [finger_width mp] l [size mp l] nf [size mp nf] guard 1 viagt 100 viadrn -50
generate mc sky130_fd_pr__nfet_01v8_lvt w [finger_width mc] l [size mc l] nf [size mc nf] guard 1 viagt 100 viagb 100
generate sw sky130_fd_pr__nfet_01v8_lvt w [finger_width sw] l [size sw l] nf [expr {2 * [size sw nf]}] guard 1 viagl 100 viagr 100
generate rp sky130_fd_pr__res_high_po_2p85 l [size rp l] nx [size rp count]
generate rl sky130_fd_pr__res_high_po_0p69 l [size rl l] nx 2
# Rd sits between the guard rings of M1 and the row, so it needs none of its own
generate rd sky130_fd_pr__res_high_po_2p85 l [size rd l] guard 0
foreach cap {cg1 cgp cb cf cd} {
    mim $cap
}
foreach mos {m1 row mc mp sw} {
    mos_terminals $mos
}
foreach res {rp rl rd} {
    res_terminals $res
}

# Floorplan
#
# The mirror row sits at the origin with the switch replica above it, and a
# switch pair on either side, then the pair's gate capacitors. M1 lies below
# the row on the bottom edge, and between the two the damper at x sits on the
# axis under the vss rail, whose metal3 is also the damper capacitor's bottom
# plate. MP and Rp lie above, between the mixers' loads and IF capacitors.
# M1's gate bypass flanks all this on the left and vg_p's on the right. The
# mixers are drawn in the right-hand frame (Q) and mirrored for I.

set strap_x [expr {[right [ring row]] + 0.3}]
set strap_x2 [expr {$strap_x + 1.2}]
set jog_x [expr {$strap_x2 + 0.5}]
set jog_x2 [expr {$jog_x + 0.8}]
set sw_x [expr {$jog_x2 + 0.45 - [left [ring sw]]}]
set sw_last [expr {$sw_x + [right [lindex [strips sw] end]] + 0.1}]
set sw_top [expr {[top [ring sw]]}]
set gate_lines [dict create lo_p [list [expr {$sw_top + 0.38}] [expr {$sw_top + 0.88}]] \
    lo_n [list [expr {$sw_top + 1.28}] [expr {$sw_top + 1.78}]]]
set cb_a_x [expr {$sw_last + 2.3 - [left [get cb plate]]}]
set cb_b_x [expr {$cb_a_x + [right [get cb plate]] + 1.2 - [left [get cb plate]]}]
# Metal3 off a MIM's bottom plate keeps 1.34 um from its capm: lo_n's stack
# beside the second gate capacitor, and the IF lines above the capacitors
set stack_y [expr {max([lindex [dict get $gate_lines lo_n] 0] + 0.06, [top [get cb capm]] + 1.42)}]
set mc_y [expr {[top [ring row]] + 0.4 - [bottom [ring mc]]}]
set vsw_y [expr {$mc_y + [top [ring mc]] + 0.5}]

# Damper: Rd's top end (xd) rises to metal4 above the capacitor, whose bottom
# plate keeps 1.2 um from that stack's metal3 (capm.2b)
set rd_y [expr {[bottom [ring row]] - 0.5 - [top [extent rd]]}]
set xd_y [expr {$rd_y + [top [lindex [get rd top] 0]] - 0.5}]
set cd_x [expr {-([left [get cd capm]] + [right [get cd capm]]) / 2.0}]
set cd_y [expr {$xd_y - 1.46 - [top [get cd plate]]}]

set band_a [expr {max($mc_y + [top [extent mc]] + 2.0, $stack_y + 2.7, [top [get cb capm]] + 3.3)}]
set rail_top [expr {$cd_y + [top [get cd plate]]}]
set rail_bottom [expr {$rail_top - 2.0}]
if {$rail_top > [bottom [get cb capm]] - 1.45} {
    error "the vss rail comes too close to the gate capacitors"
}
set m1_y [expr {min($rd_y + [bottom [extent rd]], $cd_y + [bottom [get cd plate]]) - 0.5 - [top [ring m1]]}]
set mp_y [expr {$band_a - [bottom [extent mp]]}]
set rp_y [expr {$mp_y + [top [extent mp]] + 1.0 - [bottom [extent rp]]}]
set gp_x [expr {[right [ring mp]] + 0.4}]
set gp_x2 [expr {$gp_x + 0.5}]
set rl_x [expr {$gp_x2 + 1.2 + [right [extent rl]]}]
set rl_y [expr {$band_a - [bottom [extent rl]]}]
set cf_x [expr {$rl_x + [right [extent rl]] + 2.0 - [left [extent cf]]}]
set cf_p_y [expr {$band_a - [bottom [extent cf]]}]
set cf_n_y [expr {$cf_p_y + [top [extent cf]] + 1.2 - [bottom [extent cf]]}]
set vss_x [expr {max($cf_x + [right [extent cf]], $cb_b_x + [right [extent cb]]) + 0.6}]
set vss_x2 [expr {$vss_x + 1.5}]
set rail_vdd [expr {max($rl_y + [top [extent rl]], $rp_y + [top [extent rp]], $cf_n_y + [top [extent cf]]) + 0.8}]
set bottom_edge [expr {$m1_y + [bottom [ring m1]] - 0.5}]
set strap_top [expr {$cf_n_y + [top [extent cf]]}]

set row [place row 0 0]
set m1 [place m1 0 $m1_y]
set mp [place mp 0 $mp_y]
set rp [place rp 0 $rp_y]

# M1: rf on the even strips, which include both ends, and x on the odd ones.
# The bars are on metal3, where they couple less to the other net's strips.
set m1_nets [alternating [size m1 nf] rf x]
lassign [lanes m1 2] m1_rf m1_x
bar $m1 $m1_nets rf $m1_rf -1.5 1.5 metal3
bar $m1 $m1_nets x $m1_x [expr {-$strap_x2}] $strap_x2 metal3
set join_x2 [expr {min([left [ring m1]], -$strap_x2) - 0.4}]
set join_x [expr {$join_x2 - 0.5}]
set top_bar [gate_bar $m1 top [fingers [size m1 nf]] $join_x]
set bottom_bar [gate_bar $m1 bottom [fingers [size m1 nf]] $join_x]
rect metal1 $join_x [bottom $bottom_bar] $join_x2 [top $top_bar]

# rf: metal3 from M1's bar down to the bottom edge
port rf metal3 -1.5 $bottom_edge 1.5 [expr {$m1_y + [lindex $m1_rf 1]}]

# M1's gate bypass on the left edge, mirrored so that its bottom plate
# contacts face out, and vg_lna along the bottom band from M1's gates. The
# vss strap beside it is widened over its full height, because a 1.5 um neck
# between two wide pieces of metal3 breaks Magic's met3.3c.
set cg1 [place cg1 [expr {-$vss_x2 - [right [get cg1 plate]]}] [expr {$bottom_edge - [bottom [extent cg1]]}] -1]
join_columns $cg1
rect metal3 [expr {-$vss_x2 - 2.0}] [expr {[lindex $cg1 2] + [bottom [get cg1 plate]]}] [expr {-$vss_x}] $strap_top
via 1 4 [expr {$join_x + 0.06}] [expr {$m1_y - 0.4}] [expr {$join_x2 - 0.06}] [expr {$m1_y + 0.4}]

# vg_lna lands on the bypass unit nearest to M1, level with M1's centre where
# that unit reaches it, and otherwise after a jog beside M1
set nearest {}
foreach unit [get cg1 tops] {
    set r [at $cg1 $unit]
    if {$nearest eq {} || [right $r] > [right $nearest] + 0.01 ||
        ([right $r] > [right $nearest] - 0.01 && abs([level $r] - $m1_y) < abs([level $nearest] - $m1_y))} {
        set nearest $r
    }
}
set bypass_y [expr {max([bottom $nearest] + 1.0, min([top $nearest] - 1.0, $m1_y))}]
rect metal4 $join_x [expr {min($bypass_y, $m1_y) - 0.4}] $join_x2 [expr {max($bypass_y, $m1_y) + 0.4}]
port vg_lna metal4 [expr {[right $nearest] - 1.0}] [expr {$bypass_y - 1.0}] $join_x2 [expr {$bypass_y + 1.0}]

# Mirror row: dm2, cs_i, cs_q and vss lanes. The top gate pads join a metal2
# bar out to both x straps. Where the pads alternate, the bottom ones are
# joined to the right x strap, past the last finger, which has none there.
set row_last [expr {$row_fingers - 1}]
set x_fingers [lrange [fingers $row_fingers] 1 end-1]
set alternate [expr {[pad row 2 top] eq {}}]
lassign [lanes row 4] row_vss row_cs_q row_cs_i row_dm2
bar $row $row_nets dm2 $row_dm2
bar $row $row_nets cs_i $row_cs_i [expr {-$jog_x2}]
bar $row $row_nets cs_q $row_cs_q {} $jog_x2
bar $row $row_nets vss $row_vss
tie_dummy $row 0
tie_dummy $row $row_last
lassign [gate_bar $row top $x_fingers] x1 y1 x2 y2
set row_x [list $y1 [expr {$y1 + 0.26}]]
rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.26}]
rect via1 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] [expr {$y1 + 0.26}]
rect metal2 [expr {-$strap_x2}] $y1 $strap_x2 [expr {$y1 + 0.26}]
set bottom_bar [gate_bar $row bottom $x_fingers [expr {$alternate ? $strap_x2 : {}}]]
if {$alternate} {
    rect metal1 $strap_x [expr {[bottom $bottom_bar] - 0.45}] $strap_x2 [top $bottom_bar]
    via 1 4 [expr {$strap_x + 0.1}] [expr {[bottom $bottom_bar] - 0.39}] [expr {$strap_x2 - 0.1}] [expr {[top $bottom_bar] - 0.06}]
}

# vss: metal1 between the guard rings of M1 and the row on either side of the
# damper, up to the metal3 rail, and the row's sources down to it
set bridge [expr {[right [ring row]] - 0.6}]
set bridge_in [expr {[right [lindex [get rd top] 0]] + 0.4}]
set rail_via [expr {max($bridge_in, $cd_x + [right [get cd capm]] + 0.4)}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $bridge_in}] [expr {$m1_y + [top [ring m1]] - 0.2}] [expr {$sign * $bridge}] [expr {[bottom [ring row]] + 0.2}]
    via 1 3 [expr {$sign * $rail_via}] [expr {$rail_bottom + 0.5}] [expr {$sign * ($bridge - 0.1)}] [expr {$rail_top - 0.5}]
    rect metal2 [expr {$sign * 0.6}] [expr {$rail_bottom + 0.5}] [expr {$sign * $bridge}] [lindex $row_vss 1]
}

# Damper on the axis: Rd's bottom end straight down into M1's x bar, its top
# end up to Cd's top plate, and Cd's bottom plate in the rail
set rd [place rd 0 $rd_y]
set cd [place cd $cd_x $cd_y]
set head [at $rd [lindex [get rd bottom] 0]]
rect via1 [expr {[left $head] + 0.15}] [expr {[bottom $head] + 0.15}] [expr {[right $head] - 0.15}] [expr {[top $head] - 0.15}]
rect metal2 [expr {[left $head] + 0.09}] [expr {[bottom $head] + 0.09}] [expr {[right $head] - 0.09}] [expr {[top $head] - 0.09}]
set lane_top [expr {$m1_y + [lindex $m1_x 1]}]
rect metal2 -0.5 [expr {$lane_top - 0.45}] 0.5 [expr {[bottom $head] + 0.5}]
rect via2 -0.4 [expr {$lane_top - 0.4}] 0.4 [expr {$lane_top - 0.1}]
via 1 4 -0.2 [expr {$xd_y - 0.2}] 0.2 [expr {$xd_y + 0.2}]
rect metal4 -0.3 [expr {[top [at $cd [lindex [get cd tops] 0]]] - 0.5}] 0.3 [expr {$xd_y + 0.21}]

# Switch replica above the row: dm2 down the axis to the row in metal3, x out
# to both straps, and its gates joined on both sides up to the vsw line
set mc [place mc 0 $mc_y]
set mc_nets [alternating [size mc nf] dm2 x]
lassign [lanes mc 2] mc_dm2 mc_x
bar $mc $mc_nets dm2 $mc_dm2
bar $mc $mc_nets x $mc_x [expr {-$strap_x2}] $strap_x2
via 2 3 -0.2 [expr {[lindex $row_dm2 0] + 0.2}] 0.2 [expr {[lindex $row_dm2 1] - 0.2}]
via 2 3 -0.2 [expr {$mc_y + [lindex $mc_dm2 0] + 0.2}] 0.2 [expr {$mc_y + [lindex $mc_dm2 1] - 0.2}]
rect metal3 -0.26 [expr {[lindex $row_dm2 0] + 0.14}] 0.26 [expr {$mc_y + [lindex $mc_dm2 1] - 0.14}]
set gate_x [expr {[right [ring mc]] + 0.4}]
set gate_x2 [expr {$gate_x + 0.5}]
foreach side {top bottom} {
    lassign [gate_bar $mc $side [fingers [size mc nf]]] - y1 - y2
    rect metal1 [expr {-$gate_x2}] $y1 $gate_x2 $y2
    if {$side eq "bottom"} {
        set gate_y $y1
    }
}
rect metal2 [expr {-$gate_x2}] [expr {$vsw_y - 0.25}] $gate_x2 [expr {$vsw_y + 0.25}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $gate_x}] $gate_y [expr {$sign * $gate_x2}] [expr {$vsw_y + 0.25}]
    rect via1 [expr {$sign * $gate_x}] [expr {$vsw_y - 0.15}] [expr {$sign * $gate_x2}] [expr {$vsw_y + 0.15}]
}
port vsw metal2 -0.5 [expr {$vsw_y - 0.25}] 0.5 [expr {$vsw_y + 0.25}]

# MP's lanes: sp's over the metal1 of its strips, x's below it
set sp_strip [lindex [strips mp] 0]
set mp_sp [list [expr {[bottom $sp_strip] + 0.2}] [expr {[top $sp_strip] - 0.2}]]
set mp_x [list [expr {[bottom [lindex [strips mp] 1]] + 0.2}] [expr {[bottom $sp_strip] - 0.2}]]

# x: metal4 straps either side of the row, from M1 to MP
foreach sign {-1 1} {
    set a [expr {$sign * $strap_x}]
    set b [expr {$sign * $strap_x2}]
    set a1 [expr {$a + $sign * 0.1}]
    set b1 [expr {$b - $sign * 0.1}]
    rect metal4 $a [expr {$m1_y + [lindex $m1_x 0]}] $b [expr {$mp_y + [lindex $mp_x 1]}]
    via 3 4 $a1 [expr {$m1_y + [lindex $m1_x 0] + 0.1}] $b1 [expr {$m1_y + [lindex $m1_x 1] - 0.1}]
    rect metal2 $a [expr {[lindex $row_x 0] - 0.2}] $b [expr {[lindex $row_x 1] + 0.2}]
    via 2 4 $a1 [expr {[lindex $row_x 0] - 0.14}] $b1 [expr {[lindex $row_x 1] + 0.14}]
    via 2 4 $a1 [expr {$mc_y + [lindex $mc_x 0] + 0.1}] $b1 [expr {$mc_y + [lindex $mc_x 1] - 0.1}]
    via 3 4 $a1 [expr {$mp_y + [lindex $mp_x 0] + 0.1}] $b1 [expr {$mp_y + [lindex $mp_x 1] - 0.1}]
}
port x metal4 [expr {-$strap_x2}] [expr {$band_a - 1.0}] [expr {-$strap_x}] [expr {$band_a - 0.3}]

# MP: x on the odd strips, sp on the even ones, gates joined at the right end
set mp_nets [alternating [size mp nf] sp x]
bar $mp $mp_nets x $mp_x [expr {-$strap_x2}] $strap_x2 metal3
bar $mp $mp_nets sp $mp_sp {} {} metal3
set top_bar [gate_bar $mp top [fingers [size mp nf]] $gp_x2]
set bottom_bar [gate_bar $mp bottom [fingers [size mp nf]] $gp_x2]
rect metal1 $gp_x [bottom $bottom_bar] $gp_x2 [top $top_bar]
via 1 4 [expr {$gp_x + 0.06}] [expr {$mp_y - 0.4}] [expr {$gp_x2 - 0.06}] [expr {$mp_y + 0.4}]

# Rp: bottom ends down to sp's bar, top ends up to the vdd rail
foreach r [get rp bottom] {
    lassign [at $rp $r] a b c d
    via 1 3 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect metal3 [expr {$a + 0.1}] [expr {$mp_y + [lindex $mp_sp 0]}] [expr {$c - 0.1}] $d
}
foreach r [get rp top] {
    lassign [at $rp $r] a b c d
    via 1 4 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect metal4 [expr {$a + 0.15}] $b [expr {$c - 0.15}] $rail_vdd
}

# MP's well ring up to the vdd rail, either side of Rp
if {[right [extent rp]] + 1.55 > [right [ring mp]]} {
    error "MP is too narrow for its well contacts beside Rp"
}
set ring_top [expr {$mp_y + [top [ring mp]]}]
foreach sign {-1 1} {
    set x [expr {$sign * ([right [extent rp]] + 1.25)}]
    rect metal1 [expr {$x - 0.3}] [expr {$ring_top - 0.3}] [expr {$x + 0.3}] [expr {$ring_top + 0.7}]
    via 1 4 [expr {$x - 0.2}] [expr {$ring_top + 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.6}]
    rect metal4 [expr {$x - 0.2}] [expr {$ring_top + 0.2}] [expr {$x + 0.2}] $rail_vdd
}

# Mixers

proc mrect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc mvia {side bottom top x1 y1 x2 y2} {
    via $bottom $top [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# One switch pair in ABBA order with its gate capacitors, drawn in groups of
# four fingers. gates names the gate of each finger of a group, left to right
# in the right-hand frame; the outer fingers' drains are if_p, the inner ones' if_n.
proc switch_pair {side gates} {
    global sw_x sw_last jog_x jog_x2 cb_a_x cb_b_x gate_lines stack_y rail_top row_cs_i row_cs_q
    place sw [expr {$side * $sw_x}] 0 $side
    lassign [lanes sw 3] if_n cs if_p
    set fingers [expr {2 * [size sw nf]}]
    set strip_nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set finger [expr {$k == 0 ? 0 : $k - 1}]
        lappend strip_nets [expr {$k % 2 ? "cs" : ($finger % 4 in {0 3} ? "if_p" : "if_n")}]
    }

    # if_p, cs and if_n lanes, and cs from the row's lane by a jog in metal2
    foreach strip [strips sw] net $strip_nets {
        lassign [set $net] y1 y2
        set x [expr {$sw_x + [middle $strip]}]
        mrect $side metal1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y2 - 0.04}]
        mrect $side via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    set first [expr {$sw_x + [left [lindex [strips sw] 0]] - 0.1}]
    mrect $side metal2 $first [lindex $if_p 0] $sw_last [lindex $if_p 1]
    mrect $side metal2 $jog_x [lindex $cs 0] $sw_last [lindex $cs 1]
    mrect $side metal2 [expr {min($first, $sw_x - 0.4)}] [lindex $if_n 0] $sw_last [lindex $if_n 1]
    set row_cs [expr {$side > 0 ? $row_cs_q : $row_cs_i}]
    mrect $side metal2 $jog_x [expr {min([lindex $row_cs 0], [lindex $cs 0])}] $jog_x2 [expr {max([lindex $row_cs 1], [lindex $cs 1])}]

    # Up to metal3: cs on to the capacitors' bottom plates, the IF outputs up to the loads
    mvia $side 2 3 [expr {$sw_last - 0.45}] [expr {[lindex $cs 0] + 0.15}] [expr {$sw_last - 0.1}] [expr {[lindex $cs 1] - 0.15}]
    mvia $side 2 3 [expr {$sw_x - 0.25}] [expr {[lindex $if_n 0] + 0.1}] [expr {$sw_x + 0.25}] [expr {[lindex $if_n 1] - 0.1}]
    mvia $side 2 3 [expr {$sw_last - 0.45}] [expr {[lindex $if_p 0] + 0.15}] [expr {$sw_last - 0.1}] [expr {[lindex $if_p 1] - 0.15}]
    set plate [get cb plate]
    set y1 [expr {[lindex $cs 0] + 0.1}]
    set y2 [expr {[lindex $cs 1] - 0.1}]
    mrect $side metal3 [expr {$sw_last - 0.51}] $y1 [expr {$cb_a_x + [left $plate] + 0.5}] $y2
    mrect $side metal3 [expr {$cb_a_x + [right $plate] - 0.5}] $y1 [expr {$cb_b_x + [left $plate] + 0.5}] $y2

    # vss: the guard ring's inner side down to the rail
    set corner_x [expr {$sw_x + [left [ring sw]] + 0.1}]
    set corner_y [bottom [ring sw]]
    mrect $side metal1 [expr {$corner_x - 0.15}] [expr {$corner_y - 0.75}] [expr {$corner_x + 0.3}] [expr {$corner_y + 0.4}]
    mvia $side 1 2 [expr {$corner_x - 0.1}] [expr {$corner_y - 0.7}] [expr {$corner_x + 0.25}] [expr {$corner_y - 0.3}]
    mrect $side metal2 [expr {$corner_x - 0.15}] [expr {$rail_top - 0.8}] [expr {$corner_x + 0.3}] [expr {$corner_y - 0.3}]
    mvia $side 2 3 [expr {$corner_x - 0.1}] [expr {$rail_top - 0.75}] [expr {$corner_x + 0.25}] [expr {$rail_top - 0.35}]

    # Gates: lo_p's pads rise to the inner lines and lo_n's to the outer
    # ones, top and bottom, each pair of lines closed by a loop beside the pair
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set net [lindex $gates [expr {$finger % 4}]]
        set where [expr {$finger % 2 ? "top" : "bottom"}]
        set r [pad sw $finger $where]
        set x1 [expr {$sw_x + [left $r]}]
        set x2 [expr {$sw_x + [right $r]}]
        lassign [dict get $gate_lines $net] y1 y2
        if {$where eq "bottom"} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
            mrect $side metal1 $x1 [expr {$y1 + 0.04}] $x2 [bottom $r]
        } else {
            mrect $side metal1 $x1 [top $r] $x2 [expr {$y2 - 0.04}]
        }
        mrect $side via1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
        mrect $side metal2 [expr {$x1 - 0.05}] $y1 [expr {$sw_last + ($net eq "lo_p" ? 0.85 : 1.7)}] $y2
        # a gate long enough for pads on both sides has its other pad grown to the minimum area
        set other [pad sw $finger [expr {$where eq "top" ? "bottom" : "top"}]]
        if {$other ne {}} {
            set y [expr {$where eq "top" ? [bottom $other] - 0.25 : [top $other] + 0.25}]
            mrect $side metal1 $x1 [expr {min($y, [bottom $other])}] $x2 [expr {max($y, [top $other])}]
        }
    }
    set outer [lindex [dict get $gate_lines lo_n] 1]
    set inner [lindex [dict get $gate_lines lo_p] 1]
    mrect $side metal2 [expr {$sw_last + 0.35}] [expr {-$inner}] [expr {$sw_last + 0.85}] $inner
    mrect $side metal2 [expr {$sw_last + 1.2}] [expr {-$outer}] [expr {$sw_last + 1.7}] $outer

    # lo_p's loop to the first capacitor's top plate; lo_n's line passes above
    # it to a stack beside the second
    set top_a [at [list cb $cb_a_x 0 1] [lindex [get cb tops] 0]]
    set top_b [at [list cb $cb_b_x 0 1] [lindex [get cb tops] 0]]
    place cb [expr {$side * $cb_a_x}] 0 $side
    place cb [expr {$side * $cb_b_x}] 0 $side
    set y [expr {([lindex $cs 1] + $inner) / 2.0}]
    mvia $side 2 4 [expr {$sw_last + 0.4}] [expr {$y - 0.2}] [expr {$sw_last + 0.8}] [expr {$y + 0.2}]
    mrect $side metal4 [expr {$sw_last + 0.4}] [expr {$y - 0.2}] [expr {[left $top_a] + 1.0}] [expr {$y + 0.2}]
    mrect $side metal4 [expr {[left $top_a] + 0.5}] [level $top_a] [expr {[left $top_a] + 1.0}] [expr {$y + 0.2}]
    set stack_x [expr {[left $top_b] + 0.5}]
    mrect $side metal2 [expr {$sw_last + 1.2}] [lindex [dict get $gate_lines lo_n] 0] [expr {$stack_x + 0.5}] [expr {$stack_y + 0.46}]
    mvia $side 2 4 $stack_x $stack_y [expr {$stack_x + 0.4}] [expr {$stack_y + 0.4}]
    mrect $side metal4 $stack_x [expr {[top $top_b] - 1.0}] [expr {$stack_x + 0.4}] [expr {$stack_y + 0.4}]
    return [list $top_a $top_b]
}

# One mixer's loads and IF capacitors
proc loads {side} {
    global rl_x rl_y band_a rail_vdd cf_x cf_p_y cf_n_y sw_x sw_last vss_x
    place rl [expr {$side * $rl_x}] $rl_y $side
    lassign [get rl bottom] inner outer
    foreach r [get rl top] {
        set a [expr {$rl_x + [left $r] + 0.06}]
        set c [expr {$rl_x + [right $r] - 0.06}]
        mvia $side 1 4 $a [expr {$rl_y + [bottom $r] + 0.2}] $c [expr {$rl_y + [top $r] - 0.2}]
        mrect $side metal4 $a [expr {$rl_y + [bottom $r] + 0.2}] $c $rail_vdd
    }

    # if_n rises from the middle of the switch pair to the inner load, if_p
    # from its right side to the outer load, both on metal3
    set n_y [expr {$band_a - 0.6}]
    set p_y [expr {$band_a - 1.6}]
    set inner_x [expr {$rl_x + [middle $inner]}]
    set outer_x [expr {$rl_x + [middle $outer]}]
    mrect $side metal3 [expr {$sw_x - 0.31}] [expr {[lindex [lindex [lanes sw 3] 0] 0] + 0.04}] [expr {$sw_x + 0.31}] [expr {$n_y + 0.3}]
    mrect $side metal3 [expr {$sw_last - 0.51}] [expr {[lindex [lindex [lanes sw 3] 2] 0] + 0.09}] [expr {$sw_last - 0.04}] [expr {$p_y + 0.3}]
    mrect $side metal3 [expr {$sw_x - 0.31}] [expr {$n_y - 0.3}] [expr {$inner_x + 0.26}] [expr {$n_y + 0.3}]
    mrect $side metal3 [expr {$sw_last - 0.51}] [expr {$p_y - 0.3}] [expr {$outer_x + 0.26}] [expr {$p_y + 0.3}]
    foreach r [list $inner $outer] x [list $inner_x $outer_x] line [list $n_y $p_y] {
        mrect $side metal3 [expr {$x - 0.26}] [expr {$line - 0.3}] [expr {$x + 0.26}] [expr {$rl_y + [top $r] - 0.2}]
        mvia $side 1 4 [expr {$x - 0.2}] [expr {$rl_y + [bottom $r] + 0.2}] [expr {$x + 0.2}] [expr {$rl_y + [top $r] - 0.2}]
    }

    # IF capacitors, their bottom plates to the vss strap on the outer edge.
    # if_p runs straight out to the lower one on metal4; if_n passes over the
    # loads' bodies and up the channel beside them to the upper one.
    place cf [expr {$side * $cf_x}] $cf_p_y $side
    place cf [expr {$side * $cf_x}] $cf_n_y $side
    set plate [get cf plate]
    set unit [lindex [get cf tops] 0]
    foreach y [list $cf_p_y $cf_n_y] {
        mrect $side metal3 [expr {$cf_x + [right $plate] - 0.5}] [expr {$y - 2.0}] $vss_x [expr {$y + 2.0}]
    }
    set entry [expr {$cf_x + [left $unit] + 1.0}]
    set pad_y [expr {$rl_y + [level $outer]}]
    mrect $side metal4 [expr {$outer_x - 0.2}] [expr {$pad_y - 0.5}] $entry [expr {$pad_y + 0.5}]
    set over [expr {$rl_y + [top $inner] + 1.0}]
    set channel [expr {$rl_x + [right [extent rl]] + 0.5}]
    mrect $side metal4 [expr {$inner_x - 0.2}] [expr {$rl_y + [bottom $inner] + 0.2}] [expr {$inner_x + 0.2}] [expr {$over + 0.5}]
    mrect $side metal4 [expr {$inner_x - 0.2}] [expr {$over - 0.5}] [expr {$channel + 0.6}] [expr {$over + 0.5}]
    mrect $side metal4 $channel [expr {$over - 0.5}] [expr {$channel + 0.6}] [expr {$cf_n_y + 0.5}]
    mrect $side metal4 $channel [expr {$cf_n_y - 0.5}] $entry [expr {$cf_n_y + 0.5}]
    return [list [at [list cf $cf_x $cf_p_y 1] $unit] [at [list cf $cf_x $cf_n_y 1] $unit]]
}

foreach {side suffix gates} {
    1 q {lo_p lo_n lo_n lo_p}
    -1 i {lo_p lo_n lo_n lo_p}
} {
    lassign [switch_pair $side $gates] top_a top_b
    lassign [loads $side] top_p top_n
    foreach net [list g_${suffix}p g_${suffix}n if_${suffix}p if_${suffix}n] r [list $top_a $top_b $top_p $top_n] {
        set x [expr {$side * [middle $r]}]
        port $net metal4 [expr {$x - 0.5}] [expr {[level $r] - 0.5}] [expr {$x + 0.5}] [expr {[level $r] + 0.5}]
    }
}

# Supplies and vg_p

# vss: the rail between M1 and the row, and straps up the outer edges
port vss metal3 [expr {-$vss_x2}] $rail_bottom $vss_x2 $rail_top
foreach side {-1 1} {
    mrect $side metal3 $vss_x $rail_bottom $vss_x2 $strap_top
}

# vg_p's bypass on the right edge, clear of the vss strap's metal3, its top
# left unit level with the lane that brings vg_p from MP's gates under the loads
set lane [expr {$band_a - 0.5}]
set landing {}
foreach unit [get cgp tops] {
    if {$landing eq {} || [left $unit] < [left $landing] || ([left $unit] == [left $landing] && [top $unit] > [top $landing])} {
        set landing $unit
    }
}
set cgp [place cgp [expr {$vss_x2 + 1.5 - [left [get cgp plate]]}] [expr {$lane - 0.25 - [level $landing]}]]
join_columns $cgp
set landing [at $cgp $landing]
rect metal4 [expr {$gp_x + 0.05}] [expr {$lane - 0.5}] [expr {$gp_x2 - 0.05}] [expr {$mp_y + 0.4}]
rect metal4 [expr {$gp_x + 0.05}] [expr {$lane - 0.5}] [expr {[left $landing] + 1.0}] $lane
port vg_p metal4 [expr {[left $landing] + 0.5}] [expr {$lane - 1.0}] [expr {[left $landing] + 1.5}] [expr {$lane + 0.5}]

# vdd: the rail along the top, and a strap down the right edge to the bypass's bottom plate
set column {}
foreach c [get cgp columns] {
    set r [at $cgp $c]
    if {$column eq {} || [right $r] > [right $column]} {
        set column $r
    }
}
set vdd_x [expr {[right $column] + 0.4}]
rect metal4 [expr {-$vss_x2}] $rail_vdd [expr {$vdd_x + 1.2}] [expr {$rail_vdd + 2.0}]
rect metal4 $vdd_x [level $column] [expr {$vdd_x + 1.2}] $rail_vdd
rect metal4 [expr {[left $column] - 0.1}] [expr {[level $column] - 0.6}] [expr {$vdd_x + 1.2}] [expr {[level $column] + 0.6}]
port vdd metal4 [expr {-$vss_x2}] $rail_vdd [expr {-$vss_x2 + 1.0}] [expr {$rail_vdd + 2.0}]

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $build/core.gds.part
quit -noprompt
