# GRID
# Every device sits on one column grid. Contacts fall on whole columns and gates on half
# columns, and two devices at minimum diffusion spacing keep the same pitch.
set pitch 0.51
set x0 1.0
# Off the ring, fingers run up to 2.96 um wide, since Magic extracts every finger as a device.
set nmax 2.96    ;# widest nMOS finger
set pmax 2.96    ;# widest pMOS finger
set yn [expr {1.0 + $nmax}]       ;# top gate edge of every nMOS
set yp [expr {$yn + 3.26}]        ;# bottom gate edge of every pMOS
set nvia_up [expr {$yn - 0.35}]
set nvia_low [expr {$yn - 1.1}]
set pvia [expr {$yp + 0.35}]
set vss_top 0.6
set vdd_bottom [expr {$yp + $pmax + 0.38}]
set track_y {}
foreach offset {0.59 1.005 1.42 1.84 2.255 2.67} {
    lappend track_y [expr {$yn + $offset}]
}

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc col {c} {
    return [on_grid [expr {$::x0 + $c * $::pitch}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICES
# A device is placed by its first contact column. nMOS gates end at yn with the poly
# contacts above, pMOS gates start at yp with the poly contacts below, so both rows of
# gate contacts face the routing channel.
proc device {name kind w nf c0 nets} {
    if {$kind eq "n"} {
        set llx [expr {[col $c0] - 0.15}]
        set lly [expr {$::yn - $w - 0.18}]
        set params [list w $w l 0.13 nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 \
                        topc 1 botc 0 doports 0]
        box values [on_grid $llx]um [on_grid $lly]um [on_grid $llx]um [on_grid $lly]um
        magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
    } else {
        set llx [expr {[col $c0] - 0.46}]
        set lly [expr {$::yp - 0.37}]
        set params [list w $w l 0.13 nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 \
                        topc 0 botc 1 doports 0]
        box values [on_grid $llx]um [on_grid $lly]um [on_grid $llx]um [on_grid $lly]um
        magic::gencell sg13g2::sg13_lv_pmos $name {*}$params
    }

    # rails and contact vias
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        set x [col [expr {$c0 + $i}]]
        if {$kind eq "n"} {
            set bottom [expr {$::yn - $w + 0.07}]
            if {$net eq "vss"} {
                rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $bottom
            }
        } else {
            set top [expr {$::yp + $w - 0.07}]
            if {$net eq "vdd"} {
                rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] $::vdd_bottom
            } elseif {$w < 0.6} {
                # A narrow pMOS contact is too short for a via, so its metal is carried up
                # to the via row, away from the gate contact below.
                rect metal1 [expr {$x - 0.13}] [expr {$::yp + 0.07}] [expr {$x + 0.13}] \
                    [expr {$::pvia + 0.15}]
            }
        }
    }

    # gate contact strap
    if {$nf > 1} {
        set left [expr {[col [expr {$c0 + 0.5}]] - 0.13}]
        set right [expr {[col [expr {$c0 + $nf - 0.5}]] + 0.13}]
        if {$kind eq "n"} {
            rect metal1 $left [expr {$::yn + 0.14}] $right [expr {$::yn + 0.30}]
        } else {
            rect metal1 $left [expr {$::yp - 0.30}] $right [expr {$::yp - 0.14}]
        }
    }
}

# LOCAL WIRING
# Nets inside a row run on metal2 straps through vias on their contacts: nvia_low for the
# inner node of an nMOS stack, nvia_up and pvia for a gate's output.
proc strap {y cols} {
    set xs {}
    foreach c $cols {
        via1 [col $c] $y
        lappend xs [col $c]
    }
    set xs [lsort -real $xs]
    if {[llength $xs] > 1} {
        rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$y - 0.1}] \
            [expr {[lindex $xs end] + 0.1}] [expr {$y + 0.1}]
    }
}

# Gate link: metal1 from the nMOS gate contact to the pMOS gate contact above it.
proc link {c} {
    set x [col $c]
    rect metal1 [expr {$x - 0.13}] [expr {$::yn + 0.14}] [expr {$x + 0.13}] [expr {$::yp - 0.14}]
}

# Output: metal2 across the channel from the nMOS output via to the pMOS output row.
proc cross {net c} {
    set x [col $c]
    rect metal2 [expr {$x - 0.1}] [expr {$::nvia_up - 0.145}] [expr {$x + 0.1}] \
        [expr {$::pvia + 0.145}]
    lappend ::access($net) [list $c cross]
}

# Input: a metal1 jog from the gate link to a free column, then via1 and via2 to the track.
proc stack {net linkc stackc} {
    lappend ::access($net) [list $stackc stack $linkc]
}

# Tie a gate strap to a rail with metal2 in a column that no row uses.
proc tie {rail padc c} {
    set x [col $c]
    set xp [col $padc]
    if {$rail eq "vdd"} {
        set y [expr {$::yn + 0.22}]
        rect metal1 [expr {$xp - 0.13}] [expr {$::yn + 0.14}] [expr {$x + 0.145}] [expr {$::yn + 0.30}]
        via1 $x $y
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$::vdd_bottom + 0.55}]
        via1 $x [expr {$::vdd_bottom + 0.55}]
    } else {
        set y [expr {$::yp - 0.22}]
        rect metal1 [expr {$xp - 0.13}] [expr {$::yp - 0.30}] [expr {$x + 0.145}] [expr {$::yp - 0.14}]
        via1 $x $y
        rect metal2 [expr {$x - 0.1}] [expr {$::vss_top - 0.3}] [expr {$x + 0.1}] $y
        via1 $x [expr {$::vss_top - 0.3}]
    }
}

# Tie a gate link to vdd through a jog in the channel and metal2 up to the rail.
proc tie_link {linkc c y} {
    set x [col $c]
    set xl [col $linkc]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$xl + 0.13}] [expr {$y + 0.105}]
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$::vdd_bottom + 0.55}]
    via1 $x [expr {$::vdd_bottom + 0.55}]
}

# CELLS
# Ring stage: en gates the lower nMOS and the small pull-up, in drives the upper nMOS.
# The ring devices keep two fingers on a shared drain, the smallest drain the ring node can have.
proc stage {k o in en out} {
    set mid s$k
    device XN${k}b n 2.96 2 $o [list vss $mid vss]
    device XN${k}a n 1.48 2 [expr {$o + 4}] [list $mid $out $mid]
    device XP${k}b p 0.3 1 [expr {$o + 1}] [list vdd $out]
    device XP${k}a p 1.12 2 [expr {$o + 4}] [list vdd $out vdd]
    strap $::nvia_low [list [expr {$o + 1}] [expr {$o + 4}] [expr {$o + 6}]]
    strap $::nvia_up [list [expr {$o + 5}]]
    strap $::pvia [list [expr {$o + 2}] [expr {$o + 5}]]
    link [expr {$o + 1.5}]
    link [expr {$o + 4.5}]
    cross $out [expr {$o + 5}]
    stack $en [expr {$o + 1.5}] [expr {$o + 1.5}]
    stack $in [expr {$o + 4.5}] [expr {$o + 3}]
}

# Fan-out NAND2 of half size, its second input tied high through the free column on its left.
proc fanout {k o in out} {
    set mid t$k
    device XF${k}b n 2.96 1 $o [list vss $mid]
    device XF${k}a n 1.48 1 [expr {$o + 2}] [list $mid $out]
    device XF${k}d p 0.3 1 $o [list $out vdd]
    device XF${k}c p 1.12 1 [expr {$o + 2}] [list vdd $out]
    strap $::nvia_low [list [expr {$o + 1}] [expr {$o + 2}]]
    strap $::nvia_up [list [expr {$o + 3}]]
    strap $::pvia [list $o [expr {$o + 3}]]
    link [expr {$o + 0.5}]
    link [expr {$o + 2.5}]
    tie_link [expr {$o + 0.5}] [expr {$o - 1}] [lindex $::track_y $::tie_track]
    cross $out [expr {$o + 3}]
    stack $in [expr {$o + 2.5}] [expr {$o + 1.5}]
}

# Inverter of nf fingers a device, output on the odd contacts.
proc inverter {name o wn wp nf in out} {
    set nets {}
    set pnets {}
    set outs {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} {
            lappend nets $out
            lappend pnets $out
            lappend outs [expr {$o + $i}]
        } else {
            lappend nets vss
            lappend pnets vdd
        }
    }
    device X${name}n n $wn $nf $o $nets
    device X${name}p p $wp $nf $o $pnets
    strap $::nvia_up $outs
    strap $::pvia $outs
    link [expr {$o + 0.5}]
    cross $out [expr {$o + 1}]
    stack $in [expr {$o + 0.5}] [expr {$o - 1}]
}

# Pass gate from b2 to c1, nMOS gate high and pMOS gate low.
proc passgate {o} {
    device XT1n n 1.48 1 $o {b2 c1}
    device XT1p p 1.48 1 $o {b2 c1}
    foreach c [list $o [expr {$o + 1}]] {
        strap $::nvia_up [list $c]
        strap $::pvia [list $c]
    }
    cross b2 $o
    cross c1 [expr {$o + 1}]
    tie vdd [expr {$o + 0.5}] [expr {$o + 2.5}]
    tie vss [expr {$o + 0.5}] [expr {$o + 3.5}]
}

# TRACKS
# Every net between cells runs on metal3 in the channel. The ring nodes and the enables have
# fixed tracks: n1 and n2 share one, n3 runs back to stage 1 two tracks above it, and the
# static enables stay below, so no ring track has a switching neighbour. The fan-out ties
# jog on the track between n1 and n3. Other nets take the lowest free track. Spans are placed
# from the left, so the fixed nets, which all start in the ring, are placed before the rest.
set fixed_track {en_l 0 en_d 1 n1 3 n2 3 n3 5}
set tie_track 4

proc route {} {
    set spans {}
    foreach net [array names ::access] {
        if {[llength $::access($net)] < 2 && !($net in {rclk rclkb})} {
            continue
        }
        set xs {}
        foreach a $::access($net) {
            lappend xs [col [lindex $a 0]]
        }
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.145}]
        set right [expr {[lindex $xs end] + 0.145}]
        if {$right - $left < 0.8} {
            set right [expr {$left + 0.8}]
        }
        lappend spans [list $net $left $right]
    }
    set spans [lsort -real -index 1 $spans]
    set ends [lrepeat [llength $::track_y] -1e9]
    foreach span $spans {
        lassign $span net left right
        set placed 0
        if {[dict exists $::fixed_track $net]} {
            set tracks [dict get $::fixed_track $net]
        } else {
            set tracks [lsearch -all $::track_y *]
        }
        foreach t $tracks {
            if {$left - [lindex $ends $t] >= 0.3} {
                lset ends $t $right
                set ::track($net) [lindex $::track_y $t]
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "no channel track left for $net"
        }
        set y $::track($net)
        rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        foreach a $::access($net) {
            set c [lindex $a 0]
            set x [col $c]
            if {[lindex $a 1] eq "stack"} {
                set xl [col [lindex $a 2]]
                if {$c != [lindex $a 2]} {
                    set lo [expr {min($x - 0.145, $xl - 0.13)}]
                    set hi [expr {max($x + 0.145, $xl + 0.13)}]
                    rect metal1 $lo [expr {$y - 0.105}] $hi [expr {$y + 0.105}]
                }
                via1 $x $y
                rect metal2 [expr {$x - 0.105}] [expr {$y - 0.36}] [expr {$x + 0.105}] [expr {$y + 0.36}]
            }
            via2 $x $y
        }
    }
}

# BUILD
cellname rename (UNNAMED) replica
load replica
snap internal

# ring stages with their fan-out, then enable, buffer and pass gate
stage 1 0 n3 en_l n1
fanout 1 8 n1 f1
stage 2 12 n1 en_d n2
fanout 2 20 n2 f2
stage 3 24 n2 en_d n3
fanout 3 32 n3 f3
inverter E1 37 0.74 1.12 1 en_l en_x
inverter E2 40 1.48 2.24 1 en_x en_d
inverter B1 43 1.48 1.48 1 f3 b1
inverter B2 46 2.96 2.96 1 b1 b2
inverter B3 49 2.96 2.96 1 b2 b3
inverter B4 52 2.96 2.96 2 b3 rclkb
inverter C1 56 2.96 2.96 1 c1 rclk
passgate 59

route

# RAILS AND TAPS
# The substrate tap runs under the vss rail and the n-well tap, 1 um wide, under the vdd rail.
set left 0.3
set right [expr {[col 62.5] + 0.7}]
set top [expr {$vdd_bottom + 1.3}]
rect metal1 $left 0 $right $vss_top
rect psd [expr {$left + 0.05}] 0.05 [expr {$right - 0.05}] 0.55
rect psc [expr {$left + 0.12}] 0.12 [expr {$right - 0.12}] 0.48
rect nwell [expr {$left - 0.3}] [expr {$yp - 0.31}] [expr {$right + 0.3}] $top
rect metal1 $left $vdd_bottom $right [expr {$vdd_bottom + 1.1}]
rect nsd [expr {$left + 0.05}] [expr {$vdd_bottom + 0.05}] [expr {$right - 0.05}] [expr {$vdd_bottom + 1.05}]
rect nsc [expr {$left + 0.12}] [expr {$vdd_bottom + 0.12}] [expr {$right - 0.12}] [expr {$vdd_bottom + 0.98}]

# PORTS
proc port_label {name layer x y index} {
    box values [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um \
        [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}
port_label vdd metal1 [col 2] [expr {$vdd_bottom + 0.55}] 1
port_label vss metal1 [col 2] 0.3 2
port_label en_l metal3 [col 36] $track(en_l) 3
port_label rclk metal3 [col 57] $track(rclk) 4
port_label rclkb metal3 [col 53] $track(rclkb) 5

select top cell
puts "replica: [box size] um"
drc check
drc catchup
puts "replica: [drc list count total] Magic DRC errors"

file mkdir build/layout
gds write build/layout/replica.gds
quit -noprompt
