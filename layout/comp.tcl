set root [pwd]
set out $root/build/layout
file mkdir $out/cells
foreach stale [glob -nocomplain $out/cells/*.mag] { file delete $stale }
cd $out/cells

drc off
cellname create comp
load comp
box values 0 0 0 0

# GEOMETRY HELPERS
# Coordinates are in um. Every shape is snapped to the 5 nm grid.

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via between metal n and n+1, with pads on both metals
proc via {n x y} {
    set lower [list m1 m2 m3 m4 m5]
    set upper [list m2 m3 m4 m5 m6]
    set cut [list via1 via2 via3 via4 via5]
    set i [expr {$n - 1}]
    if {$n == 5} {
        square m5 $x $y 0.65
        square m6 $x $y 0.85
        square via5 $x $y 0.45
    } else {
        square [lindex $lower $i] $x $y 0.25
        square [lindex $upper $i] $x $y 0.25
        square [lindex $cut $i] $x $y 0.13
    }
}

proc label_at {name layer x y {isport 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$isport} {
        select clear
        select area label
        port make
        select clear
    }
}

# DEVICES FROM THE KIT GENERATORS
# Each distinct device is generated once. Its terminal labels are read back from the
# cell file, because the generators place them relative to the device centre.

array set devcache {}
array set devpins {}

proc device {kind args} {
    set key "$kind $args"
    if {[info exists ::devcache($key)]} { return $::devcache($key) }
    set def [magic::gencell_makecell sg13g2::$kind {*}$args]
    writeall force $def
    set scale 0.01
    set pins [dict create]
    set f [open $def.mag r]
    foreach line [split [read $f] "\n"] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - - x1 y1 x2 y2 - text
            dict set pins $text [list [expr {($x1 + $x2) * $scale / 2.0}] \
                    [expr {($y1 + $y2) * $scale / 2.0}]]
        }
    }
    close $f
    set ::devcache($key) $def
    set ::devpins($def) $pins
    return $def
}

# Place a device with its lower left corner at (x, y). Returns the bounding box.
# Orientation 90 turns the device clockwise, so a vertical resistor lies along x.
proc place {inst def x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orient == 0} { getcell $def } else { getcell $def $orient }
    identify $inst
    set bbox [box values]
    set ::instdef($inst) $def
    set ::instbox($inst) $bbox
    set ::instorient($inst) $orient
    return $bbox
}

# terminal position of a placed device; the generator cells are centred on their origin
proc pin {inst term} {
    lassign $::instbox($inst) x1 y1 x2 y2
    lassign [dict get $::devpins($::instdef($inst)) $term] px py
    if {$::instorient($inst) == 90} { lassign [list $py [expr {-$px}]] px py }
    return [list [expr {($x1 + $x2) / 2.0 + $px}] [expr {($y1 + $y2) / 2.0 + $py}]]
}

# ROUTING MODEL
# Every row of devices has a routing band above it. A terminal rises on Metal2 to its
# net's Metal3 track in that band. Nets that appear in more than one band, and every
# port, also get a Metal4 spine at the left edge that joins their tracks.

set pitch_track 1.0
set pitch_spine 1.0
set ports {vex vss phi1 phi2 en_i enb_i eco_i ecob_i vp}
set risers {}    ;# band net x y kind

proc riser {band net x y kind} {
    lappend ::risers [list $band $net $x $y $kind]
}

# Metal2 riser from a MOS terminal. Source and drain step out of the device first, so
# that short gates leave room between the three risers. A net that is not in up
# drops to the band below instead, and its gate riser starts at the lower contact.
# Narrow devices get more Metal1 on source and drain (M1.d), and a short gate gets
# more Metal2 on the contact it does not use (M2.d).
proc mos_pins {band inst w l nets {up *}} {
    lassign $::instbox($inst) - y1 - y2
    set gate_down 0
    foreach {term net} $nets {
        lassign [pin $inst $term] x y
        set b $band
        if {$up ne "*" && [lsearch $up $net] < 0} {
            set b [expr {$band - 1}]
            if {$term eq "G"} {
                set y [expr {$y1 + $y2 - $y}]
                set gate_down 1
            }
        }
        switch $term {
            D { set step -0.5 }
            S { set step 0.5 }
            default { set step 0.0 }
        }
        if {$step == 0.0} {
            riser $b $net $x $y m2
            continue
        }
        set xr [expr {$x + $step}]
        if {$w < 0.45} { hwire m1 $x [expr {$x + 0.7 * $step}] $y 0.21 }
        hwire m2 $x [expr {$xr + 0.3 * $step}] $y 0.3
        riser $b $net $xr $y m2step
    }
    if {$l < 1.0} {
        lassign [pin $inst G] x y
        if {$gate_down} {
            vwire m2 $x [expr {$y - 0.145}] [expr {$y + 0.545}] 0.23
        } else {
            set y [expr {$y1 + $y2 - $y}]
            vwire m2 $x [expr {$y + 0.145}] [expr {$y - 0.545}] 0.23
        }
    }
}

# TAPS
proc sub_tap {x1 x2 y net band} {
    box values [snap [expr {$x1 + 0.07}]]um [snap [expr {$y + 0.07}]]um \
            [snap [expr {$x2 - 0.07}]]um [snap [expr {$y + 0.93}]]um
    sg13g2::hvsubconn_draw
    via 1 [expr {$x1 + 0.5}] [expr {$y + 0.5}]
    riser $band $net [expr {$x1 + 0.5}] [expr {$y + 0.5}] m2
}

# NWell tap, 1 um of diffusion (NBL.a)
proc well_tap {x1 x2 y net band} {
    rect hvnsd $x1 $y $x2 [expr {$y + 1.0}]
    rect hvnsc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.93}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y + 0.07}] [expr {$x2 - 0.02}] [expr {$y + 0.93}]
    via 1 [expr {$x1 + 0.5}] [expr {$y + 0.5}]
    riser $band $net [expr {$x1 + 0.5}] [expr {$y + 0.5}] m2
}

# MOS ROWS
# An item is {instance kind w l {D net G net S net} well}. Consecutive pMOS on the same
# well share one NWell and its tap; consecutive nMOS share a substrate tap strip.

set x_rows 0.0    ;# set once the spines are counted
set gap_dev 2.0
set gap_group 5.0

proc mos_row {band ybase items {up *} {x0 ""}} {
    global x_rows gap_dev gap_group
    set x [expr {$x0 eq "" ? $x_rows : $x0}]
    set groups {}
    set key ""
    set ydev [expr {$ybase + 2.0}]
    set top $ydev
    foreach item $items {
        lassign $item inst kind w l nets well
        set k [expr {$kind eq "nmos" ? "sub" : $well}]
        if {$k ne $key} {
            if {$key ne ""} {
                lappend groups [list $key $gx $x1]
                set x [expr {$x1 + $gap_group}]
            }
            set key $k
            set gx $x
            set x [expr {$x + 2.0}]
        }
        # The kit's default puts a narrow device's gate contact Metal1 0.17 um from its
        # source and drain Metal1 (M1.b); 60 nm more keeps it at 0.23 um.
        set extra [expr {$w < 1.0 ? {gate_to_polycont 0.28} : {}}]
        set def [device sg13_hv_$kind w $w l $l nf 1 guard 0 topc 1 botc 1 {*}$extra]
        lassign [place $inst $def $x $ydev] - - x1 y2
        if {$y2 > $top} { set top $y2 }
        mos_pins $band $inst $w $l $nets $up
        set x [expr {$x1 + $gap_dev}]
    }
    lappend groups [list $key $gx $x1]
    set tap_band [expr {$up eq "*" ? $band : $band - 1}]
    foreach g $groups {
        lassign $g k gx1 gx2
        if {$k eq "sub"} {
            sub_tap $gx1 $gx2 $ybase vss $tap_band
        } else {
            rect nwell [expr {$gx1 - 1.0}] [expr {$ybase - 1.0}] [expr {$gx2 + 1.0}] [expr {$top + 1.0}]
            well_tap $gx1 $gx2 $ybase $k $tap_band
        }
    }
    return $top
}

# RESISTOR ARRAY
# Horizontal rppd bars, right-aligned, one dummy bar at each side of the stripe. Two
# neighbouring bar ends on the same net are joined on Metal1. Any other end is a
# terminal: it leaves along Metal1 to a riser column of its own, so that no riser
# lands on another bar's contact.

set bar_pitch 1.6
set terminal_step 1.5

proc res_array {band ybase xright bars} {
    global bar_pitch terminal_step
    set n [llength $bars]
    set y [expr {$ybase + ($n - 1) * $bar_pitch}]
    set i 0
    foreach bar $bars {
        lassign $bar inst l left right
        set def [device rppd w 0.5 l $l guard 0 bar 0 vias 0]
        place $inst $def [expr {$xright - $l - 0.86}] [expr {$y - 0.25}] 90
        set end($i,L) [list $left [pin $inst R2]]
        set end($i,R) [list $right [pin $inst R1]]
        set y [expr {$y - $bar_pitch}]
        incr i
    }
    foreach side {L R} sign {-1 1} {
        set column 0
        for {set i 0} {$i < $n} {incr i} {
            lassign $end($i,$side) net pos
            set next [expr {$i + 1}]
            if {$next < $n && [lindex $end($next,$side) 0] eq $net} {
                res_joint $pos [lindex $end($next,$side) 1]
                set joined($next,$side) 1
            } elseif {![info exists joined($i,$side)]} {
                # the top bar has nothing above it and rises straight from its contact
                res_terminal $band $net $pos [expr {$sign * $column * $terminal_step}]
                incr column
            }
        }
    }
}

# join two bar ends on Metal1
proc res_joint {a b} {
    lassign $a xa ya
    lassign $b xb yb
    vwire m1 $xa $ya $yb 0.36
}

# bring a bar end out along Metal1 by dx and up on Metal2
proc res_terminal {band net end dx} {
    lassign $end x y
    set xt [expr {$x + $dx}]
    hwire m1 $x $xt $y 0.36
    via 1 $xt $y
    riser $band $net $xt $y m2
}

# PLACEMENT TABLE
# Resistor bars from the top of the stripe down, as {instance l left-net right-net}.

set res_bars {
    {XRDA 245 vss vss}
    {XR1 245 r1 vt}    {XR2 245 r1 r2}    {XR3 245 r3 r2}    {XR4 245 r3 r4}
    {XR5 245 r5 r4}    {XR6 245 r5 r6}    {XR7 245 r7 r6}    {XR8 245 r7 r8}
    {XR9 245 r9 r8}    {XR10 245 r9 nr}
    {XRZ1 196 z1 vp}   {XRZ2 196 z1 z2}   {XRZ3 196 z3 z2}   {XRZ4 196 z3 z4}
    {XRZ5 196 z5 z4}   {XRZ6 196 z5 z6}   {XRZ7 196 z7 z6}   {XRZ8 196 z7 z8}
    {XRZ9 196 z9 z8}   {XRZ10 196 z9 z}
    {XRDB 196 vss vss}
}

set w_sc_diode 1.06    ;# blocks/comp.spice XMD1 to XMD4

# The two nMOS mirror rows share one centroid. A is the R side (diodes XMR, copies
# XMO4 and XMLS), B the SC side (diodes XMD, copy XMO1).
set nmirror1 [string map [list W_SC $w_sc_diode] {
    {XDN1 nmos 1 24 {D vss G vss S vss}}
    {XMR1 nmos 1 24 {D nr G nr S vss}}
    {XMD1 nmos W_SC 24 {D nd G nd S vss}}
    {XMLS1 nmos 1 24 {D lb G nr S vss}}
    {XMO4 nmos 1 24 {D vp G nr S vss}}
    {XMD2 nmos W_SC 24 {D nd G nd S vss}}
    {XMR2 nmos 1 24 {D nr G nr S vss}}
    {XDN2 nmos 1 24 {D vss G vss S vss}}
}]
set nmirror2 [string map [list W_SC $w_sc_diode] {
    {XDN3 nmos 1 24 {D vss G vss S vss}}
    {XMD3 nmos W_SC 24 {D nd G nd S vss}}
    {XMR3 nmos 1 24 {D nr G nr S vss}}
    {XMO1 nmos 1 24 {D pm G nd S vss}}
    {XMLS2 nmos 1 24 {D lb G nr S vss}}
    {XMR4 nmos 1 24 {D nr G nr S vss}}
    {XMD4 nmos W_SC 24 {D nd G nd S vss}}
    {XDN4 nmos 1 24 {D vss G vss S vss}}
}]

# pMOS mirror and limiters, each split in two fingers mirrored about the row centre
set pmirror {
    {XDP1 pmos 2 14 {D vex G vex S vex} vex}
    {XMO2a pmos 2 14 {D pm G pm S ym} vex}
    {XMO3a pmos 2 14 {D vp G pm S yo} vex}
    {XMLMa pmos 2 14 {D ym G lb S vex} vex}
    {XMLOa pmos 2 14 {D yo G lb S vex} vex}
    {XMLDa pmos 2 14 {D lb G lb S vex} vex}
    {XMLDb pmos 2 14 {D lb G lb S vex} vex}
    {XMLOb pmos 2 14 {D yo G lb S vex} vex}
    {XMLMb pmos 2 14 {D ym G lb S vex} vex}
    {XMO3b pmos 2 14 {D vp G pm S yo} vex}
    {XMO2b pmos 2 14 {D pm G pm S ym} vex}
    {XDP2 pmos 2 14 {D vex G vex S vex} vex}
}

# supply node, enables, preset and clamp
set bias {
    {XMBP pmos 1 4 {D bp G bp S vex} vex}
    {XMBS pmos 1 4 {D bt G bp S vex} vex}
    {XMOE pmos 0.3 0.45 {D pm G en_i S vex} vex}
    {XMLE pmos 0.3 0.45 {D lb G en_i S vex} vex}
    {XMPS pmos 1 0.45 {D pset G en_i S vex} vex}
    {XMPD pmos 0.3 36 {D vp G vp S pset} vex}
    {XMC1 pmos 0.3 36 {D cg1 G cg1 S vex} vex}
    {XMC2 pmos 0.5 1 {D cg G cg S cg1} vex}
    {XMC4a pmos 5 1 {D vss G cg S z} vex}
    {XMC4b pmos 5 1 {D vss G cg S z} vex}
    {XMB2 pmos 2 4 {D b1 G b1 S b2} b2}
    {XMBN nmos 0.5 24 {D bp G nr S vss}}
    {XMBU nmos 0.6 6 {D vex G en_i S bt}}
    {XMB3 nmos 2.5 1 {D bt G bt S b2}}
    {XMB1 nmos 0.5 24 {D b1 G b1 S vss}}
    {XMBE nmos 0.3 0.45 {D bt G enb_i S vss}}
    {XMFa nmos 10 1 {D vex G bt S vt}}
    {XMFb nmos 10 1 {D vex G bt S vt}}
    {XMFc nmos 10 1 {D vex G bt S vt}}
    {XMFd nmos 10 1 {D vex G bt S vt}}
    {XMRE nmos 0.3 0.45 {D nr G enb_i S vss}}
    {XMDE nmos 0.3 0.45 {D nd G enb_i S vss}}
    {XMC3 nmos 0.3 54 {D cg G nr S vss}}
    {XMK1 nmos 0.3 40 {D vp G vp S k1}}
    {XMK2 nmos 0.3 40 {D k1 G k1 S k2}}
    {XMK3 nmos 0.3 0.45 {D k2 G enb_i S vss}}
}

# phase inverters and economy gates
set drivers {
    {XMI1N nmos 0.3 0.45 {D phi1b G phi1 S vss}}
    {XMI2N nmos 0.3 0.45 {D phi2b G phi2 S vss}}
    {XMG3 nmos 0.3 0.45 {D e1b G phi1 S g3}}
    {XMG4 nmos 0.3 0.45 {D g3 G eco_i S vss}}
    {XMG7 nmos 0.3 0.45 {D e2 G phi2b S vss}}
    {XMG8 nmos 0.3 0.45 {D e2 G ecob_i S vss}}
    {XMI1P pmos 0.3 0.45 {D phi1b G phi1 S vex} vex}
    {XMI2P pmos 0.3 0.45 {D phi2b G phi2 S vex} vex}
    {XMG1 pmos 0.3 0.45 {D e1b G phi1 S vex} vex}
    {XMG2 pmos 0.3 0.45 {D e1b G eco_i S vex} vex}
    {XMG5 pmos 0.6 0.45 {D g6 G ecob_i S vex} vex}
    {XMG6 pmos 0.6 0.45 {D e2 G phi2b S g6} vex}
}

# SC switches, in a short row of their own right under the SC array. Only s and se
# rise to the band above, the two drains of s face each other across the well edge,
# and everything else drops to the band below.
set sc_switches {
    {XME1 pmos 0.3 0.45 {D vt G e1b S se} vt}
    {XMS1 pmos 0.3 0.45 {D vt G phi1b S s} vt}
    {XMS2 nmos 0.3 0.45 {D s G phi2 S nd}}
    {XME2 nmos 0.3 0.45 {D se G e2 S nd}}
    {XMT nmos 0.6 0.6 {D vss G se S vss}}
}

set mos_rows [list $nmirror1 $nmirror2 $pmirror $bias $drivers]

# Nets with a spine. A net found in two bands without one stops the build.
set spine_nets [concat $ports {vt nr nd z lb pm}]
set x_rows [expr {3.0 + [llength $spine_nets] * $pitch_spine + 3.0}]
proc spine_x {net} {
    return [expr {3.0 + [lsearch $::spine_nets $net] * $::pitch_spine}]
}

# Give band b its tracks, one a net, from y up; the nets in first take the lowest
# tracks in that order. Returns the band's top edge.
array set track_y {}
proc close_band {b y {extra {}} {first {}}} {
    # "-" in first leaves a track empty
    set nets $extra
    foreach r $::risers {
        if {[lindex $r 0] == $b} { lappend nets [lindex $r 1] }
    }
    set nets [lsort -unique $nets]
    foreach net $first {
        set nets [lsearch -all -inline -not -exact $nets $net]
    }
    set i 0
    foreach net [concat $first $nets] {
        if {$net ne "-"} { set ::track_y($b,$net) [expr {$y + 1.0 + $i * $::pitch_track}] }
        incr i
    }
    return [expr {$y + 1.0 + ($i - 1) * $::pitch_track + 1.0}]
}

# BUILD ROWS
set band 0
set y 2.0
set longest 0.0
foreach bar $res_bars { set longest [expr {max($longest, [lindex $bar 1])}] }
set res_right [expr {$x_rows + $longest + 0.86 + 2.0}]
res_array $band $y $res_right $res_bars
set row_top [expr {$y + [llength $res_bars] * $bar_pitch}]
set y [close_band $band [expr {$row_top + 1.0}]]

set big_nets {vt nd z vss vex}
set last [llength $mos_rows]
# The drivers start to the right of the SC switches, whose risers drop into their band.
set x_drivers [expr {$x_rows + 68.0}]
foreach items $mos_rows {
    incr band
    set x0 [expr {$band == $last ? $x_drivers : ""}]
    set row_top [mos_row $band [expr {$y + 1.5}] $items * $x0]
    set extra [expr {$band == $last ? $big_nets : {}}]
    set y [close_band $band [expr {$row_top + 1.0}] $extra]
}
set big_band $band
set y_big_base $y

# SC ARRAY
# The sixteen SC units fill the middle of a six by six array whose outer ring is dummies,
# which keeps their edges alike. The four fast-range units take the centre and the twelve
# economy units surround them, so both share one centroid. The s strap leaves along the
# centre channel and the se strap along the first, so each channel that carries a
# TopMetal1 strap is wide and has no Metal5 under it.

incr band
set sc_band $band
# The switches sit under the centre channel, so the array clears the spines.
set sc_shift 44.0
set row_top [mos_row $sc_band [expr {$y + 1.5}] $sc_switches {s se} [expr {$x_rows + $sc_shift}]]
set x_switch_end [lindex $instbox(XMT) 2]

# Every fF on s moves the balance by about -0.45 %. An empty track keeps se off s, and
# the array sits low over its band.
set sc_tracks {s - se}
set sc_pitch_y 7.6
set sc_lift 0.5
set y [close_band $sc_band [expr {$row_top + 1.0}] {} $sc_tracks]

set s_drains {}
foreach r $risers {
    if {[lindex $r 0] == $sc_band && [lindex $r 1] eq "s"} { lappend s_drains [lindex $r 2] }
}
set x_mid [expr {([tcl::mathfunc::min {*}$s_drains] + [tcl::mathfunc::max {*}$s_drains]) / 2.0}]

# column offsets: 16 um channels for the straps and the symmetric outer pair, 12 um elsewhere
set sc_col_x {0.0 16.0 28.0 44.0 56.0 72.0}
set unit [device cap_cmim w 5.77 l 5.77]
set half_plate 2.685
set half_bottom 3.485
set tab_reach [expr {$half_plate + 3.0}]
set tab_via [expr {$half_plate + 2.3}]
set x_sc [expr {$x_mid - $half_bottom - 36.0}]
if {$x_sc - $tab_reach + $half_bottom < $x_rows} { error "SC array overlaps the spines" }
set y_sc [expr {$y + $sc_lift}]
set sc_names {
    {XDC1  XDC2  XDC3  XDC4  XDC5  XDC6}
    {XDC7  XCE1  XCE2  XCE3  XCE4  XDC8}
    {XDC9  XCE5  XCS1  XCS2  XCE6  XDC10}
    {XDC11 XCE7  XCS3  XCS4  XCE8  XDC12}
    {XDC13 XCE9  XCE10 XCE11 XCE12 XDC14}
    {XDC15 XDC16 XDC17 XDC18 XDC19 XDC20}
}
set sc_rows [llength $sc_names]
for {set row 0} {$row < $sc_rows} {incr row} {
    for {set col 0} {$col < $sc_rows} {incr col} {
        set inst [lindex $sc_names $row $col]
        set x [expr {$x_sc + [lindex $sc_col_x $col]}]
        place $inst $unit $x [expr {$y_sc + $row * $sc_pitch_y}]
        set cx($row,$col) [expr {$x + $half_bottom}]
        set cy($row,$col) [expr {$y_sc + $row * $sc_pitch_y + $half_bottom}]
    }
}
set top [expr {$sc_rows - 1}]

# bottom plates: each column one Metal5 strip, all bridged along the top row
for {set col 0} {$col < $sc_rows} {incr col} {
    vwire m5 $cx(0,$col) $cy(0,$col) $cy($top,$col) 6.97
}
hwire m5 $cx($top,0) $cx($top,$top) $cy($top,0) 2.0

# dummy top plates to their own bottom plate, each on an outward tab
for {set row 0} {$row < $sc_rows} {incr row} {
    for {set col 0} {$col < $sc_rows} {incr col} {
        if {![string match XDC* [lindex $sc_names $row $col]]} { continue }
        set x $cx($row,$col)
        set yc $cy($row,$col)
        if {$row == 0 || $row == $top} {
            set sign [expr {$row == 0 ? -1 : 1}]
            foreach layer {m5 m6} {
                vwire $layer $x $yc [expr {$yc + $sign * $tab_reach}] 2.0
            }
            via 5 $x [expr {$yc + $sign * $tab_via}]
        } else {
            set sign [expr {$col == 0 ? -1 : 1}]
            foreach layer {m5 m6} {
                hwire $layer $x [expr {$x + $sign * $tab_reach}] $yc 2.0
            }
            via 5 [expr {$x + $sign * $tab_via}] $yc
        }
    }
}

# s plates joined and led down the centre channel
set x_s [expr {($cx(2,2) + $cx(2,3)) / 2.0}]
hwire m6 $cx(2,2) $cx(2,3) $cy(2,2) 2.0
hwire m6 $cx(3,2) $cx(3,3) $cy(3,2) 2.0
vwire m6 $x_s $cy(2,2) $cy(3,2) 1.7

# se plates joined in a ring that stays open under the s strap, then led down the first channel
hwire m6 $cx(4,1) $cx(4,4) $cy(4,1) 2.0
vwire m6 $cx(1,1) $cy(1,1) $cy(4,1) 2.0
vwire m6 $cx(1,4) $cy(1,4) $cy(4,4) 2.0
hwire m6 $cx(1,1) $cx(1,2) $cy(1,1) 2.0
hwire m6 $cx(1,3) $cx(1,4) $cy(1,3) 2.0
set x_se [expr {($cx(1,0) + $cx(1,1)) / 2.0}]
hwire m6 [expr {$x_se - 0.85}] $cx(1,1) $cy(1,1) 1.7

foreach {net x yc} [list s $x_s $cy(2,2) se $x_se $cy(1,1)] {
    set yt $track_y($sc_band,$net)
    vwire m6 $x [expr {$yc + 0.85}] $yt 1.7
    via 5 $x $yt
    via 4 $x $yt
    via 3 $x $yt
    riser $sc_band $net $x $yt stack
}

# array bottom plates down to the vss track under the switches
set yt $track_y($big_band,vss)
vwire m5 $cx(0,0) $cy(0,0) $yt 2.0
via 4 $cx(0,0) $yt
via 3 $cx(0,0) $yt
riser $big_band vss $cx(0,0) $yt stack

# LARGE CAPACITORS
# XCT and XCN have their bottom plates on one vss sheet of Metal5, and CP has a sheet of its own
# on vex. Top plates come down on TopMetal1 to a via stack on their track in the band under them.

set x [expr {max($cx($top,$top) + $tab_reach, $x_switch_end) + 5.0}]
set y_sheet [expr {$y_big_base + 3.0}]
set y_big [expr {$y_sheet + 1.5}]
set x [expr {$x + 1.5}]
set cap_stacks {}
foreach {inst net size} {XCT vt 45 XCN nd 45 XCP z 52.9} {
    set def [device cap_cmim w $size l $size lmax 70 wmax 70]
    lassign [place $inst $def $x $y_big] x1 y1 x2 y2
    lappend cap_stacks [list $net [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set capbox($inst) [list $x1 $y1 $x2 $y2]
    set x [expr {$x2 + 3.0}]
}

# Both sheets are wider than 10 um and face each other over their whole height, so they keep
# the wide-line space of 0.6 um (M5.f) with 0.15 um to spare: a sheet starts 1.5 um before its
# first cap, but no nearer than 0.75 um to the end of the sheet before it.
set sheet_space 0.75
set sheet_end ""
foreach {net first last} {vss XCT XCN vex XCP XCP} {
    set x1 [expr {[lindex $capbox($first) 0] - 1.5}]
    if {$sheet_end ne ""} { set x1 [expr {max($x1, $sheet_end + $sheet_space)}] }
    set x2 [expr {[lindex $capbox($last) 2] + 1.0}]
    set sheet_end $x2
    rect m5 $x1 $y_sheet $x2 [expr {[lindex $capbox($last) 3] + 1.5}]
    set xd [expr {$x2 - 5.0}]
    set yt $track_y($big_band,$net)
    vwire m5 $xd $y_sheet $yt 2.0
    via 4 $xd $yt
    via 3 $xd $yt
    riser $big_band $net $xd $yt stack
}

foreach st $cap_stacks {
    lassign $st net x yc
    set yt $track_y($big_band,$net)
    vwire m6 $x $yc $yt 2.0
    via 5 $x $yt
    via 4 $x $yt
    via 3 $x $yt
    riser $big_band $net $x $yt stack
}

# WIRING
# Two risers of different nets in one band must not come closer than a via pad allows.
foreach r1 $risers {
    lassign $r1 b1 n1 x1 y1 k1
    if {![string match m2* $k1]} { continue }
    set t1 $track_y($b1,$n1)
    foreach r2 $risers {
        lassign $r2 b2 n2 x2 y2 k2
        if {![string match m2* $k2] || $b2 != $b1 || $n2 eq $n1 || abs($x2 - $x1) >= 0.7} { continue }
        set t2 $track_y($b2,$n2)
        if {max($y1, $t1) > min($y2, $t2) - 0.3 && max($y2, $t2) > min($y1, $t1) - 0.3} {
            error "risers of $n1 and $n2 collide at x $x1 in band $b1"
        }
    }
}

array set xmin {}
array set xmax {}
array set bands_of {}
foreach r $risers {
    lassign $r b net x y kind
    set yt $track_y($b,$net)
    if {$kind eq "m2step"} {
        set y [expr {$yt > $y ? $y - 0.15 : $y + 0.15}]
        set kind m2
    }
    if {$kind eq "m2"} {
        vwire m2 $x $y $yt 0.3
        via 2 $x $yt
    }
    set k "$b,$net"
    if {![info exists xmin($k)] || $x < $xmin($k)} { set xmin($k) $x }
    if {![info exists xmax($k)] || $x > $xmax($k)} { set xmax($k) $x }
    lappend bands_of($net) $b
}

foreach k [array names xmin] {
    lassign [split $k ,] b net
    set bands_of($net) [lsort -unique -integer $bands_of($net)]
    set x1 $xmin($k)
    if {[lsearch $spine_nets $net] >= 0} {
        set x1 [spine_x $net]
        via 3 $x1 $track_y($k)
    } elseif {[llength $bands_of($net)] > 1} {
        error "net $net is in bands $bands_of($net) but has no spine"
    }
    hwire m3 [expr {$x1 - 0.25}] [expr {$xmax($k) + 0.25}] $track_y($k) 0.3
}

set labelled {}
foreach net $spine_nets {
    if {![info exists bands_of($net)]} { continue }
    set ys {}
    foreach b $bands_of($net) { lappend ys $track_y($b,$net) }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs [spine_x $net]
    vwire m4 $xs [expr {$y1 - 0.25}] [expr {$y2 + 0.25}] 0.3
    label_at $net m4 $xs $y1 [expr {[lsearch $ports $net] >= 0}]
    lappend labelled $net
}
foreach k [lsort [array names xmin]] {
    lassign [split $k ,] b net
    if {[lsearch $labelled $net] >= 0} { continue }
    label_at $net m3 $xmin($k) $track_y($k)
    lappend labelled $net
}

# OUTPUT
select top cell
puts "comp bbox [box values]"
cd $root
gds write $out/cells/comp_magic.gds

# Magic writes rppd without EXTBlock (111/0). It is added from the resistors' poly,
# grown by 0.18 um as the kit's output rule intends.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - $out/cells/comp_magic.gds $out/comp.gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(sys.argv[2])
}
quit -noprompt
