# yarrow-retain sense core layout (SKY130, Magic): the reference string, its switch tree, one read-bitline
# precharge and one sense latch, each its own top cell, written as build/layout/CELL.gds.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sense_core.tcl
#
# The string, the tree and the precharge take their devices from the kit's generators
# (magic::gencell_makecell), one instance per schematic device. Their wiring: the devices stand in one row,
# centred on y = 0, with their gates contacted below the device; every terminal rises on a metal2 stub to the
# metal3 track of its net in the channel above the row, the track of each net written by hand in the cell's
# track table. The string is wired by its own pads (metal1 bridges, metal2 straps on the dummies).
# The sense latch is painted by hand, rows of devices sharing diffusion, each net drawn where its devices
# stand; its own section says how.

set out [file normalize build/layout]
set gen $out/gen
file mkdir $gen
addpath $gen
drc off
snap internal

# --- primitives: coordinates in um on the 5 nm grid ---
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# vias with their landing pads
proc rc {layer x y hx hy} { r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
proc v1 {x y} { rc m1 $x $y 0.13 0.16; rc m2 $x $y 0.13 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { rc m2 $x $y 0.14 0.19; sq m3 $x $y 0.17; sq via2 $x $y 0.14 }
proc v3 {x y} { rc m3 $x $y 0.19 0.17; sq m4 $x $y 0.17; sq via3 $x $y 0.16 }
proc lbl {name layer x y} {
    box [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um
    label $name c $layer
    port make
}

# --- kit devices: generate once, read the generated geometry back (um, about the device's origin) ---
array set made {}
proc device {kind args} {
    global made gen
    set key [list $kind {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    set name [magic::gencell_makecell sky130::$kind {*}$args]
    cellname filepath $name $gen
    writeall force $name
    set f [open $gen/$name.mag]
    set geo [dict create]
    set layer ""
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend geo $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    set made($key) [list $name $geo]
    return $made($key)
}
proc layer_rects {geo layers} {
    set all {}
    foreach l $layers { if {[dict exists $geo $l]} { lappend all {*}[dict get $geo $l] } }
    return $all
}
proc place {name x y {orient 0}} {
    box [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um
    if {$orient eq "0"} { getcell $name child 0 0 } else { getcell $name $orient child 0 0 }
}

# --- the row and its channel ---
# tracks: net -> y of its metal3 track; spans: net -> x extent reached by its stubs; pos: device -> x
proc reset_cell {name} {
    global tracks spans pos
    load $name
    array unset tracks; array unset spans; array unset pos
    array set tracks {}; array set spans {}; array set pos {}
}
proc set_tracks {y0 pitch nets} {
    global tracks
    set i 0
    foreach n $nets { set tracks($n) [expr {$y0 + $i * $pitch}]; incr i }
}
proc reach {net x} {
    global spans
    if {![info exists spans($net)]} { set spans($net) [list $x $x]; return }
    lassign $spans($net) a b
    set spans($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
# a metal2 stub from a via1 at (x, y) up to the track of net
proc track_y {net} {
    global tracks
    if {[info exists tracks($net)]} { return $tracks($net) }
    return $tracks([track_class $net])
}
proc track_class {net} { return $net }
proc stub {net x y} {
    set yt [track_y $net]
    v1 $x $y
    r m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $yt
    v2 $x $yt
    reach $net $x
}
# a metal4 drop from (x, y) on a MIM terminal down to the track of net
proc drop {net x y} {
    set yt [track_y $net]
    r m4 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    v3 $x $yt
    reach $net $x
}
proc draw_tracks {} {
    global tracks spans
    foreach net [array names spans] {
        lassign $spans($net) a b
        set y [track_y $net]
        # a track below the row ends alike on both sides, so that mirrored nets get mirrored tracks
        set left [expr {$y < 0 ? 0.19 : 0.7}]
        r m3 [expr {$a - $left}] [expr {$y - 0.17}] [expr {$b + 0.19}] [expr {$y + 0.17}]
    }
}
proc label_ports {ports} {
    global spans
    foreach p $ports {
        lassign $spans($p) a b
        set y [track_y $p]
        if {$y < 0} { lbl $p metal3 [expr {($a + $b) / 2}] $y } else { lbl $p metal3 [expr {$a - 0.5}] $y }
    }
}

# Geometry of a generated MOS about its origin: source (left) and drain (right) strip centres and tops,
# the lower gate contact, the gate stub, the ring's outer bars and the metal (or well) extent {left right}.
proc mos_geo {kind w l sep} {
    lassign [device $kind w $w l $l nf 1 guard $sep topc 0 botc 1 full_metal 1] name geo
    set sd [lsort -real -index 0 [layer_rects $geo {ndiffc pdiffc}]]
    lassign [lindex $sd 0] sx1 sy1 sx2 sy2
    lassign [lindex $sd end] dx1 dy1 dx2 dy2
    set gates [lsort -real -index 1 [layer_rects $geo polycont]]
    lassign [lindex $gates 0] gx1 gy1 gx2 gy2
    set d [dict create name $name xs [expr {($sx1 + $sx2) / 2}] xd [expr {($dx1 + $dx2) / 2}] \
        ys [expr {$sy2 - 0.16}] yd [expr {$dy2 - 0.16}] yg [expr {($gy1 + $gy2) / 2}]]
    dict set d xg [expr {[dict get $d xd] + 0.44}]
    set left [expr {[dict get $d xs] - 0.16}]
    set right [expr {[dict get $d xg] + 0.19}]
    if {$sep} {
        set ring [lsort -real -index 0 [layer_rects $geo {nsubdiffcont psubdiffcont}]]
        dict set d rl [lindex $ring 0 0]
        dict set d rr [lindex $ring end 2]
        foreach wl [layer_rects $geo nwell] {
            set left [expr {min($left, [lindex $wl 0])}]
            set right [expr {max($right, [lindex $wl 2])}]
        }
    }
    set wells [layer_rects $geo nwell]
    if {[llength $wells]} {
        dict set d wy1 [tcl::mathfunc::min {*}[lmap w $wells {lindex $w 1}]]
        dict set d wy2 [tcl::mathfunc::max {*}[lmap w $wells {lindex $w 3}]]
    }
    dict set d ext [list $left $right]
    return $d
}
# One MOS of the row, centred at (x, 0); nets in SPICE order {d g s b}: drain on the right strip, source on
# the left, the gate's stub right of the drain. mir = 1 draws it as its mirror image: drain on the left
# strip, the gate's stub left of it (the kit's device is symmetric, so only the wiring changes). sep = 1:
# the device sits in its own well inside the kit's guard ring, which local interconnect ties to the source
# or drain that is its body.
proc mos {kind w l nets x {sep 0} {mir 0}} {
    set d [mos_geo $kind $w $l $sep]
    lassign $nets nd ng ns nb
    if {$mir} { lassign [list $ns $nd] nd ns }
    place [dict get $d name] $x 0
    # ns on the left strip, nd on the right one from here on
    set xs [expr {$x + [dict get $d xs]}]
    set xd [expr {$x + [dict get $d xd]}]
    set yg [dict get $d yg]
    stub $ns $xs [dict get $d ys]
    stub $nd $xd [dict get $d yd]
    # gate: metal1 from the lower gate contact to a stub beside the drain
    if {$mir} {
        set xg [expr {$xs - 0.44}]
        r m1 $xg [expr {$yg - 0.115}] [expr {$x + 0.12}] [expr {$yg + 0.115}]
    } else {
        set xg [expr {$x + [dict get $d xg]}]
        r m1 [expr {$x - 0.12}] [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    }
    stub $ng $xg $yg
    if {$sep} {
        if {$nb eq $ns} {
            r li [expr {$x + [dict get $d rl]}] -0.1 $xs 0.1
        } elseif {$nb eq $nd} {
            r li $xd -0.1 [expr {$x + [dict get $d rr]}] 0.1
        } else {
            error "body $nb of a separate well must be its source or drain"
        }
    }
}
# a well (n) or substrate (p) tap at (x, 0) with its stub, and a second stub when the net has a second track
proc tap {kind net x {net2 ""}} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    sq $d $x 0 0.205
    sq $c $x 0 0.085
    sq li $x 0 0.165
    sq mcon $x 0 0.085
    stub $net $x 0
    if {$net2 ne ""} { stub $net2 $x 0 }
}
# a metal2 riser at x joining two tracks of one net, one above the row and one below it
proc riser {net1 net2 x} {
    set y1 [track_y $net1]
    set y2 [track_y $net2]
    r m2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
    v2 $x $y1
    v2 $x $y2
    reach $net1 $x
    reach $net2 $x
}
proc extent {what} {
    if {[lindex $what 0] eq "tap"} { return {-0.25 0.25} }
    if {[lindex $what 0] eq "riser"} { return {-0.2 0.2} }
    lassign $what - kind w l nets sep mir
    if {$sep eq ""} { set sep 0 }
    lassign [dict get [mos_geo $kind $w $l $sep] ext] left right
    if {$mir eq "1"} { return [list [expr {-$right}] [expr {-$left}]] }
    return [list $left $right]
}
# The row: items {NAME mos KIND W L NETS ?SEP? ?MIR?}, {NAME tap n|p NET ?NET2?} or {NAME riser NET1 NET2},
# left to right, 0.3 um between metal (or well) extents, more after an item {gap G}. Records each item's x
# in pos(NAME).
proc row {items} {
    global pos
    set x 0.0
    set prev 0.0
    set extra 0.0
    set first 1
    foreach it $items {
        if {[lindex $it 0] eq "gap"} { set extra [lindex $it 1]; continue }
        set what [lrange $it 1 end]
        lassign [extent $what] left right
        if {!$first} { set x [expr {$x + $prev + 0.3 + $extra - $left}] }
        set x [expr {round($x * 200.0) / 200.0}]
        set pos([lindex $it 0]) $x
        if {[lindex $what 0] eq "tap"} {
            tap [lindex $what 1] [lindex $what 2] $x [lindex $what 3]
        } elseif {[lindex $what 0] eq "riser"} {
            riser [lindex $what 1] [lindex $what 2] $x
        } else {
            lassign $what - kind w l nets sep mir
            if {$sep eq ""} { set sep 0 }
            if {$mir eq ""} { set mir 0 }
            mos $kind $w $l $nets $x $sep $mir
        }
        set prev $right
        set extra 0.0
        set first 0
    }
}
# one n-well over a run of row items whose PMOS share the supply as body: from the first item to the last,
# as high as the tallest of their own wells
proc well {first last items} {
    global pos
    set y1 -0.4
    set y2 0.4
    foreach it $items {
        if {[lindex $it 1] ne "mos" || ![string match *pfet* [lindex $it 2]]} { continue }
        if {$pos([lindex $it 0]) < $pos($first) || $pos([lindex $it 0]) > $pos($last)} { continue }
        set d [mos_geo [lindex $it 2] [lindex $it 3] [lindex $it 4] 0]
        set y1 [expr {min($y1, [dict get $d wy1])}]
        set y2 [expr {max($y2, [dict get $d wy2])}]
    }
    r nwell [expr {$pos($first) - 0.4}] $y1 [expr {$pos($last) + 0.4}] $y2
}
proc finish {name ports} {
    global out
    draw_tracks
    label_ports $ports
    select top cell
    gds write $out/$name.gds
}

set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8

# ================= rbl_precharge: one PMOS, its body the supply =================
reset_cell rbl_precharge
set_tracks 1.6 0.7 {pchb rbl vdd}
row [list [list MP mos $P 0.5 0.15 {rbl pchb vdd vdd} 1]]
finish rbl_precharge {pchb rbl vdd}

# ================= ref_string: 64 units between two dummies, one guard ring, the enable NMOS =================
# Unit k of the array (0..65, left to right): 0 is the dummy at the foot, k = 1..64 is R(k-1), 65 is the
# dummy at vdd. Unit k joins the string's nodes N(k-1) and N(k), with N(0) = foot, N(j) = n j, N(32+i) = t i,
# N(64) = vdd; odd units have N(k) at their top contact, even units at their bottom one, so neighbours share
# a node by a metal1 bridge, over the top after an odd unit and under the bottom after an even one.
reset_cell ref_string
lassign [device sky130_fd_pr__res_high_po_0p69 l 1.85 nx 66 guard 1] rname rgeo
place $rname 0 0
set ux {}
set top {}
set bot {}
foreach c [lsort -real -index 0 [layer_rects $rgeo xpolycontact]] {
    lassign $c x1 y1 x2 y2
    if {$y1 > 0} { lappend ux [expr {($x1 + $x2) / 2}]; lappend top [list [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]] } \
    else { lappend bot [list [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]] }
}
if {[llength $ux] != 66} { error "expected 66 string units, found [llength $ux]" }
lassign [lindex $top 0] ty1 ty2
lassign [lindex $bot 0] by1 by2
set tyc [expr {($ty1 + $ty2) / 2}]
set byc [expr {($by1 + $by2) / 2}]
proc node_name {j} {
    if {$j == 0} { return foot }
    if {$j < 32} { return n$j }
    if {$j < 64} { return t[expr {$j - 32}] }
    return vdd
}
for {set k 0} {$k < 65} {incr k} {
    set xa [lindex $ux $k]
    set xb [lindex $ux [expr {$k + 1}]]
    if {$k % 2} { set y1 $ty1; set y2 $ty2 } else { set y1 $by1; set y2 $by2 }
    r m1 [expr {$xa - 0.2}] $y1 [expr {$xb + 0.2}] $y2
    set j $k
    if {$j >= 32} { lbl [node_name $j] metal1 [expr {($xa + $xb) / 2}] [expr {($y1 + $y2) / 2}] }
}
# each dummy strapped end to end in metal2, so that it carries no current
foreach k {0 65} {
    set x [lindex $ux $k]
    v1 $x $tyc
    v1 $x $byc
    r m2 [expr {$x - 0.1}] $byc [expr {$x + 0.1}] $tyc
}
# the guard ring is the substrate's (vss) tap
set ring [lsort -real -index 0 [layer_rects $rgeo psubdiffcont]]
lassign [lindex $ring 0] rx1 ry1 rx2 ry2
set rxc [expr {($rx1 + $rx2) / 2}]
set ringtop [lindex [lsort -real -index 3 [layer_rects $rgeo psubdiffcont]] end 3]
sq mcon $rxc 0 0.085
rc m1 $rxc 0 0.145 0.2
lbl vss metal1 $rxc 0
# enable NMOS left of the ring: drain strip (right) on vss, tied to the ring; source strip (left) the foot
set d [mos_geo $N 8 0.5 0]
set xm [expr {$rx1 - 0.6 - ([dict get $d xd] + 0.145)}]
set xm [expr {round($xm * 200.0) / 200.0}]
place [dict get $d name] $xm 0
set xs [expr {$xm + [dict get $d xs]}]
set xd [expr {$xm + [dict get $d xd]}]
r li $xd -0.1 $rx2 0.1
set yg [dict get $d yg]
r m1 [expr {$xm - 0.8}] [expr {$yg - 0.115}] [expr {$xm + 0.12}] [expr {$yg + 0.115}]
lbl en metal1 [expr {$xm - 0.6}] $yg
# foot: from the source strip over the ring to the foot dummy's top contact
set yr [expr {max([dict get $d ys] + 0.16, $ringtop) + 0.6}]
set x0 [lindex $ux 0]
v1 $xs [dict get $d ys]
r m2 [expr {$xs - 0.1}] [dict get $d ys] [expr {$xs + 0.1}] $yr
r m2 [expr {$xs - 0.1}] [expr {$yr - 0.2}] [expr {$x0 + 0.1}] $yr
r m2 [expr {$x0 - 0.1}] $tyc [expr {$x0 + 0.1}] $yr
select top cell
gds write $out/ref_string.gds

# ================= ref_tree: code buffers, then the 31 two-way switches in the tree's own order =================
# Each switch is a PMOS-weighted transmission gate pair: PL and NL pass the even input when the bit is 0,
# PH and NH the odd one when it is 1; each lvt PMOS has its own well, tied to its output (PL) or its input (PH)
# as the schematic's body.
reset_cell ref_tree
set items {}
lappend items {T0 tap n vdd}
for {set k 0} {$k < 5} {incr k} {
    set w [expr {$k < 2 ? 1.68 : 0.84}]
    lappend items [list MPA$k mos $P $w 0.15 [list bn$k b$k vdd vdd]] [list MPB$k mos $P $w 0.15 [list bp$k bn$k vdd vdd]]
    if {$k == 2} { lappend items {T1 tap n vdd} }
}
lappend items {T2 tap n vdd} {gap 0.5} {T3 tap p vss}
for {set k 0} {$k < 5} {incr k} {
    set w [expr {$k < 2 ? 0.84 : 0.42}]
    lappend items [list MNA$k mos $N $w 0.15 [list bn$k b$k vss vss]] [list MNB$k mos $N $w 0.15 [list bp$k bn$k vss vss]]
    if {$k == 2} { lappend items {T4 tap p vss} }
}
lappend items {T5 tap p vss}
proc tree_node {l j} {
    if {$l == 0} { return t$j }
    if {$l == 5} { return vref }
    return m${l}_$j
}
proc group {l j} {
    set e [tree_node [expr {$l - 1}] [expr {2 * $j}]]
    set o [tree_node [expr {$l - 1}] [expr {2 * $j + 1}]]
    set m [tree_node $l $j]
    set k [expr {$l - 1}]
    return [list {gap 0.3} \
        [list PL${l}_$j mos $::PL 4 0.35 [list $m bp$k $e $m] 1] {gap 0.1} \
        [list NL${l}_$j mos $::N 0.42 0.15 [list $e bn$k $m vss]] \
        [list PH${l}_$j mos $::PL 4 0.35 [list $m bn$k $o $o] 1] {gap 0.1} \
        [list NH${l}_$j mos $::N 0.42 0.15 [list $o bp$k $m vss]] {gap 0.2} \
        [list TS${l}_$j tap p vss]]
}
proc inorder {l j} {
    if {$l == 1} { return [group 1 $j] }
    return [concat [inorder [expr {$l - 1}] [expr {2 * $j}]] [group $l $j] [inorder [expr {$l - 1}] [expr {2 * $j + 1}]]]
}
lappend items {gap 0.5} {*}[inorder 5 0]
# inputs and the outputs of each level alternate between two tracks, even and odd, whose pieces never meet
proc track_class {net} {
    if {[regexp {^t(\d+)$} $net -> i]} { return [expr {$i % 2 ? "to" : "te"}] }
    if {[regexp {^m(\d)_(\d+)$} $net -> l j]} { return m$l[expr {$j % 2 ? "o" : "e"}] }
    return $net
}
set_tracks 3.2 0.7 {te to m1e m1o m2e m2o m3e m3o m4e m4o vref bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 \
    b0 b1 b2 b3 b4 vdd vss}
row $items
well T0 T2 $items
set ports {vref b0 b1 b2 b3 b4 vdd vss}
for {set i 0} {$i < 32} {incr i} { lappend ports t$i }
finish ref_tree $ports
proc track_class {net} { return $net }


# ================= sense_latch: StrongARM with sampling switches, MIM sample capacitors and an SR latch =================
# Drawn by hand, not from the generators: 9.0 um wide (two column pitches; the latches of even and odd columns
# stand in two tiers), rows of devices sharing diffusion, each net drawn where its devices stand. Left of the
# axis x = 4.5 stands the inp side (vp, outa, x, r), right of it the inn side (vn, outb, y, set), each the
# other's mirror image; the matched pairs straddle the axis, each device in two halves laid A B B A. The lines
# that all 17 latches share (inn, son, sonb, tl, tlc, vdd, vss) run straight across the cell, so that cells abut.
# From the bottom: vss; the SR latch and its two inverters (NMOS row, PMOS row on shared gates); vdd; the
# StrongARM's PMOS (loads and resets); the lines of outa, x, y and outb between two vss shields; the NMOS row
# (cross-coupled pair and input pair, each half of one sharing its diffusion with a half of the other); cs;
# the tail; tl; vss; the lines of vn and vp; a vss shield; son and sonb; the sampling switches; inn. The MIM
# capacitors stand over the rows: CP | CN over the NMOS row, CCP | CCN over the lines of vn and vp.
# A matched pair's middle halves never share a drain: a shared drain has half the junction of an end one, and
# outb's smaller junctions shifted the drawn latch's trip point by about 18 mV (notes/sense_latch_shared_drain.md).
reset_cell sense_latch
set CW 9.0
set AX 4.5
proc mx {x} { return [expr {$::CW - $x}] }

# --- drawing: coordinates in um ---
# horizontal and vertical wires centred on y or x
proc hl {layer y x1 x2 {w 0.23}} { r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vl {layer x y1 y2 {w 0.17}} { r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# a via1 with pads 0.32 um wide and 0.26 um tall, for a horizontal line
proc v1h {x y} { rc m1 $x $y 0.16 0.13; rc m2 $x $y 0.16 0.13; sq via1 $x $y 0.13 }
# an mcon on local interconnect with its metal1 pad, the pad 0.06 um past the cut along o (h or v)
proc mc {x y {o h}} {
    sq mcon $x $y 0.085
    if {$o eq "h"} { rc m1 $x $y 0.145 0.115 } else { rc m1 $x $y 0.115 0.145 }
}
# A row of MOS sharing one diffusion, centred on yc, drawn from x0 to the right; kind n, p, nlvt or plvt.
# segs: {c NET ?W? ?l|c|r?} a source/drain region W wide (0.29 um by default) whose contact stands at its
# left, centre or right, not contacted if NET is -; {g NET L W ?t|b|-? ?YPAD?} a gate with its contact above
# (t) or below (b) the row, at YPAD or 0.36 um past the tallest diffusion beside it. A region between gates
# of different widths keeps the narrower one's height for 0.075 um (poly to diffusion) and is then as tall
# as the wider one for the 0.25 um it needs. Returns the x centre of each segment's contact or gate.
proc mrow {kind x0 yc segs} {
    switch $kind {
        n { set dl ndiff; set cl ndc; set fl "" }
        p { set dl pdiff; set cl pdc; set fl "" }
        plvt { set dl pdiff; set cl pdc; set fl pfetlvt }
        nlvt { set dl ndiff; set cl ndc; set fl nfetlvt }
    }
    set n [llength $segs]
    set spans {}
    set x $x0
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $segs $i]
        if {[lindex $s 0] eq "c"} {
            set w [expr {[llength $s] > 2 ? [lindex $s 2] : 0.29}]
            if {$i > 0 && $i < $n - 1 && [lindex $segs $i-1 3] != [lindex $segs $i+1 3]} {
                set w [expr {max($w, 0.33)}]
            }
        } else {
            set w [lindex $s 2]
        }
        lappend spans [list $x [expr {$x + $w}]]
        set x [expr {$x + $w}]
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $segs $i]
        lassign [lindex $spans $i] xa xb
        if {[lindex $s 0] eq "g"} {
            lassign $s - net l w side ypad
            set xc [expr {($xa + $xb) / 2.0}]
            lappend out $xc
            r $dl $xa [expr {$yc - $w / 2}] $xb [expr {$yc + $w / 2}]
            r poly $xa [expr {$yc - $w / 2 - 0.13}] $xb [expr {$yc + $w / 2 + 0.13}]
            if {$fl ne ""} { r $fl $xa [expr {$yc - $w / 2}] $xb [expr {$yc + $w / 2}] }
            if {$side in {t b}} {
                set sg [expr {$side eq "t" ? 1 : -1}]
                if {$ypad eq ""} {
                    set hw $w
                    foreach j [list [expr {$i - 2}] [expr {$i + 2}]] {
                        if {$j >= 0 && $j < $n && [lindex $segs $j 0] eq "g"} { set hw [expr {max($hw, [lindex $segs $j 3])}] }
                    }
                    set ypad [expr {$yc + $sg * ($hw / 2 + 0.36)}]
                }
                r poly $xa $yc $xb $ypad
                rc poly $xc $ypad [expr {max($l / 2, 0.135)}] 0.165
                sq pc $xc $ypad 0.085
                rc li $xc $ypad 0.085 0.165
            }
            continue
        }
        set wl [expr {$i > 0 ? [lindex $segs $i-1 3] : [lindex $segs $i+1 3]}]
        set wr [expr {$i < $n - 1 ? [lindex $segs $i+1 3] : $wl}]
        if {$wl == $wr} {
            r $dl $xa [expr {$yc - $wl / 2}] $xb [expr {$yc + $wl / 2}]
        } elseif {$wl < $wr} {
            r $dl $xa [expr {$yc - $wl / 2}] [expr {$xa + 0.075}] [expr {$yc + $wl / 2}]
            r $dl [expr {$xa + 0.075}] [expr {$yc - $wr / 2}] $xb [expr {$yc + $wr / 2}]
        } else {
            r $dl [expr {$xb - 0.075}] [expr {$yc - $wr / 2}] $xb [expr {$yc + $wr / 2}]
            r $dl $xa [expr {$yc - $wl / 2}] [expr {$xb - 0.075}] [expr {$yc + $wl / 2}]
        }
        switch [expr {[llength $s] > 3 ? [lindex $s 3] : "c"}] {
            l { set xc [expr {$xa + 0.145}] }
            r { set xc [expr {$xb - 0.145}] }
            default { set xc [expr {($xa + $xb) / 2.0}] }
        }
        lappend out $xc
        if {[lindex $s 1] ne "-"} {
            set h [expr {min($wl, $wr) / 2 - 0.06}]
            r $cl [expr {$xc - 0.085}] [expr {$yc - $h}] [expr {$xc + 0.085}] [expr {$yc + $h}]
            r li [expr {$xc - 0.085}] [expr {$yc - $h - 0.08}] [expr {$xc + 0.085}] [expr {$yc + $h + 0.08}]
        }
    }
    return $out
}
proc mrow_width {segs} {
    set n [llength $segs]
    set x 0.0
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $segs $i]
        if {[lindex $s 0] eq "c"} {
            set w [expr {[llength $s] > 2 ? [lindex $s 2] : 0.29}]
            if {$i > 0 && $i < $n - 1 && [lindex $segs $i-1 3] != [lindex $segs $i+1 3]} { set w [expr {max($w, 0.33)}] }
        } else { set w [lindex $s 2] }
        set x [expr {$x + $w}]
    }
    return $x
}
# a tap strip (p: substrate, n: well) from x1 to x2 centred on y, 0.41 um tall, its contacts strapped to
# metal1 by local interconnect and mcons
proc tapstrip {kind x1 x2 y} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    r $d $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    r $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    r li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    r mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}
# local interconnect from a contact or pad at (x, y1) to a line at y2, and the mcon onto that line
proc tapli {x y1 y2} {
    vl li $x $y1 [expr {$y2 + ($y2 > $y1 ? 0.085 : -0.085)}]
    mc $x $y2 h
}

# --- vertical plan (um): rails, rows, lines ---
set yVSS 0.33 ;   # vss rail, bottom edge
set yNS 1.305 ;   # SR latch NMOS
set yPADS 2.165 ; # SR gates' contacts
set yB 2.585 ;    # SR: qb in local interconnect
set yA 2.985 ;    # SR: r, q, set in metal1
set yPS 4.125 ;   # SR latch PMOS
set yVDD 5.44 ;   # vdd rail
set yPM 6.415 ;   # StrongARM PMOS: loads and resets
set yPMG 7.275 ;  # their gate contacts
set ySH1 7.74 ;   # vss shield
set yOB 8.14 ;    # outb
set yY 8.54 ;     # y
set yX 8.94 ;     # x
set yOA 9.34 ;    # outa
set ySH2 9.74 ;   # vss shield
set yNL 10.89 ;   # NMOS row: cross-coupled pair and input pair
set yCS 11.99 ;   # cs
set yMT 12.4 ;    # tail
set yTL 13.65 ;   # tl line
set yV2 14.1 ;    # vss rail above the tail
set yVN 14.61 ;   # vn
set yVP 15.01 ;   # vp
set ySH3 15.395 ; # vss shield
set ySON 15.8 ;   # son
set ySONB 16.25 ; # sonb
set yS 16.82 ;    # sampling switches
set yINN 17.67 ;  # inn
set yTOP 17.9

# --- vss rail and the SR latch ---
r m1 0 0 $CW [expr {2 * $yVSS - 0.1}]
tapstrip p 0.125 [expr {$CW - 0.125}] $yVSS
# NMOS: r = not(outa), q = nor(r, qb), qb = nor(set, q), set = not(outb); sources on vss. Every region that
# carries a signal into the gap above is 0.53 um wide, so that the gates' contacts and the regions' local
# interconnect keep their spacing; the middle region is as wide as the PMOS's q and qb regions with the
# break between them.
set ns [mrow n 1.915 $yNS [list \
    {c r 0.53} [list g outa 0.15 1.0 t $yPADS] {c vss 0.53} [list g r 0.15 0.84 t $yPADS] {c q 0.53} \
    [list g qb 0.15 0.84 t $yPADS] {c vss 1.09} [list g q 0.15 0.42 t $yPADS] {c qb 0.53} \
    [list g set 0.15 0.42 t $yPADS] {c vss 0.53} [list g outb 0.15 1.0 t $yPADS] {c set 0.53}]]
lassign $ns xR gIA xV1 gQ1 xQ gQ2 xV3 gB2 xQB gB1 xV5 gIB xSET
# PMOS on the same gates: r | MPIA | vdd | MPQ1 | q1 | MPQ2 | q  and  qb | MPB2 | qb1 | MPB1 | vdd | MPIB | set
set psl {{c r 0.53} {g outa 0.15 0.42} {c vdd 0.53} {g r 0.15 1.68} {c - 0.53} {g qb 0.15 1.68} {c q 0.41 r}}
set psr {{c qb 0.41 l} {g q 0.15 0.84} {c - 0.53} {g set 0.15 0.84} {c vdd 0.53} {g outb 0.15 0.42} {c set 0.53}}
set pl [mrow p 1.915 $yPS $psl]
set pr [mrow p [expr {1.915 + [mrow_width $psl] + 0.27}] $yPS $psr]
set xPQ [lindex $pl 6]
set xPQB [lindex $pr 0]
# the gates run on from the NMOS row's contacts to the PMOS row
foreach g [list $gIA $gQ1 $gQ2 $gB2 $gB1 $gIB] w {0.42 1.68 1.68 0.84 0.84 0.42} {
    r poly [expr {$g - 0.075}] $yPADS [expr {$g + 0.075}] [expr {$yPS - $w / 2 - 0.13}]
}
# NMOS sources down to the rail, PMOS sources up to vdd
foreach x [list $xV1 $xV3 $xV5] { vl li $x [expr {$yVSS + 0.1}] $yNS }
foreach x [list [lindex $pl 2] [lindex $pr 4]] { vl li $x $yPS $yVDD }
# r and set: NMOS and PMOS drains joined in local interconnect, then in metal1 to the NOR gate's input
foreach x [list $xR $xSET] { vl li $x $yNS $yPS }
mc $xR $yA h
mc $xSET $yA h
foreach g [list $gQ1 $gB1] { mc $g $yPADS v; vl m1 $g $yPADS $yA 0.14 }
hl m1 $yA [expr {$xR - 0.145}] [expr {$gQ1 + 0.07}]
hl m1 $yA [expr {$gB1 - 0.07}] [expr {$xSET + 0.145}]
# q: NMOS drain, PMOS drain and the gate of MNB2/MPB2 in metal1
mc $xQ [expr {$yNS + 0.29}] v
vl m1 $xQ [expr {$yNS + 0.29}] $yA 0.14
mc $gB2 $yPADS v
vl m1 $gB2 $yPADS $yA 0.14
vl li $xPQ $yA $yPS
mc $xPQ $yA h
hl m1 $yA [expr {$xQ - 0.07}] [expr {$gB2 + 0.07}]
# qb: NMOS drain, PMOS drain and the gate of MNQ2/MPQ2 in local interconnect, under q
vl li $gQ2 $yPADS [expr {$yB + 0.085}]
vl li $xQB $yNS [expr {$yB + 0.085}]
vl li $xPQB [expr {$yB - 0.085}] $yPS
hl li $yB [expr {$gQ2 - 0.085}] [expr {$xQB + 0.085}] 0.17
# q leaves at the bottom edge in metal2
v1 $AX $yA
vl m2 $AX 0 $yA 0.2
lbl q metal2 $AX 0.1

# --- vdd rail and well ---
r m1 0 [expr {$yVDD - 0.24}] $CW [expr {$yVDD + 0.24}]
tapstrip n 0.18 [expr {$CW - 0.18}] $yVDD
r nwell 0 [expr {$yPS - 0.84 - 0.18}] $CW [expr {$yPM + 0.5 + 0.18}]

# --- StrongARM PMOS: outa | MR1 | vdd | MR3 | x,  outa | MPA | vdd | MPB | outb  ||  outb | MPB | vdd | MPA | outa,
#     y | MR4 | vdd | MR2 | outb. MPA and MPB each in two halves, A B B A about the axis; the two middle halves
#     do not share their drain, so that every drain of the pair is one end region, outa's as large as outb's.
set p2l {{c outa 0.53 l} {g tl 0.15 0.42} {c vdd 0.53} {g tl 0.15 0.42} {c x 0.53 r}}
set p2r {{c y 0.53 l} {g tl 0.15 0.42} {c vdd 0.53} {g tl 0.15 0.42} {c outb 0.53 r}}
set p1 [list {c outa 0.53} [list g outb 0.15 1.0 t $yPMG] {c vdd 0.53} [list g outa 0.15 1.0 t $yPMG] {c outb 0.53}]
set p1r [list {c outb 0.53} [list g outa 0.15 1.0 t $yPMG] {c vdd 0.53} [list g outb 0.15 1.0 t $yPMG] {c outa 0.53}]
set wp1 [mrow_width $p1]
set x0 [expr {$AX - 0.135 - $wp1 - 0.27 - [mrow_width $p2l]}]
set ml [mrow p $x0 $yPM $p2l]
set ma [mrow p [expr {$AX - 0.135 - $wp1}] $yPM $p1]
set mb [mrow p [expr {$AX + 0.135}] $yPM $p1r]
set mr [mrow p [expr {$AX + 0.135 + $wp1 + 0.27}] $yPM $p2r]
# each reset pair's gates share one contact over their vdd region; tl comes down to it in metal2
foreach m [list $ml $mr] {
    lassign $m - ga xv gb
    foreach g [list $ga $gb] { r poly [expr {$g - 0.075}] $yPM [expr {$g + 0.075}] $yPMG }
    r poly [expr {$ga - 0.075}] [expr {$yPMG - 0.165}] [expr {$gb + 0.075}] [expr {$yPMG + 0.165}]
    sq pc $xv $yPMG 0.085
    rc li $xv $yPMG 0.085 0.165
    mc $xv $yPMG v
    v1 $xv $yPMG
    vl m2 $xv $yPMG $yTL 0.2
}
# sources down to vdd
foreach x [list [lindex $ml 2] [lindex $ma 2] [lindex $mb 2] [lindex $mr 2]] { vl li $x $yVDD $yPM }

# --- the NMOS row: outa | MLA | x | MIP | cs | MIN | y | MLB | outb  ||  its mirror image.
# The cross-coupled NMOS (3/0.5) and the input pair (3.6/0.5), each device in two halves, both pairs A B B A
# about the axis. Each half of the input pair shares its drain with a half of the cross-coupled pair, so x
# and y have no wire but their joins; the two middle halves do not share their drain (outb), so that outa
# and outb have equal junctions. Gates of the input pair contacted above, those of the cross-coupled pair below.
set gb [list g outb 0.5 1.5 b]
set ga [list g outa 0.5 1.5 b]
set nl [list {c outa} $gb {c x} {g vp 0.5 1.8 t} {c cs} {g vn 0.5 1.8 t} {c y} $ga {c outb}]
set wnl [mrow_width $nl]
set n1 [mrow n [expr {$AX - 0.135 - $wnl}] $yNL $nl]
set n2 [mrow n [expr {$AX + 0.135}] $yNL [lreverse $nl]]
lassign $n1 nOA1 nG1 nX1 nG2 nCS1 nG3 nY1 nG4 nOB1
lassign [lreverse $n2] nOA2 nG8 nX2 nG7 nCS2 nG6 nY2 nG5 nOB2
set yNLB [expr {$yNL - 0.9 - 0.36}]
set yNLT [expr {$yNL + 0.9 + 0.36}]

# --- the lines between the NMOS and PMOS rows: outa | x | y | outb between two vss shields, a mirror image
# of itself (x and y, outa and outb swapped), each pair of one length
# taps: {x y-from y-to net}: local interconnect from a contact or gate contact to the line of its net
set lineof [dict create outa $yOA x $yX y $yY outb $yOB]
set taps {}
foreach x [list $nOA1 $nOA2] { lappend taps [list $x $yNL outa] }
foreach x [list $nG4 $nG5] { lappend taps [list $x $yNLB outa] }
foreach x [list $nOB1 $nOB2] { lappend taps [list $x $yNL outb] }
foreach x [list $nG1 $nG8] { lappend taps [list $x $yNLB outb] }
foreach x [list $nX1 $nX2] { lappend taps [list $x $yNL x] }
foreach x [list $nY1 $nY2] { lappend taps [list $x $yNL y] }
lappend taps [list [lindex $ml 0] $yPM outa] [list [lindex $mr 4] $yPM outb]
lappend taps [list [lindex $ma 0] $yPM outa] [list [lindex $mb 4] $yPM outa]
lappend taps [list [lindex $ma 4] $yPM outb] [list [lindex $mb 0] $yPM outb]
lappend taps [list [lindex $mr 0] $yPM y]
# the x reset's tap joins the row's x tap beside it on the x line
vl li [lindex $ml 4] $yPM [expr {$yX + 0.085}]
hl li $yX $nX1 [lindex $ml 4] 0.17
# draw the taps, one mcon a net and place on a line; stop on taps of different nets that come too close
set done {}
foreach t $taps {
    lassign $t x y0 net
    set y1 [dict get $lineof $net]
    vl li $x $y0 [expr {$y1 + ($y1 > $y0 ? 0.085 : -0.085)}]
    set dup 0
    foreach d $done { if {[lindex $d 1] eq $net && abs([lindex $d 0] - $x) < 0.36} { set dup 1 } }
    if {!$dup} { mc $x $y1 h; lappend done [list $x $net] }
}
foreach t $taps {
    foreach u $taps {
        lassign $t xa ya na; lassign $u xb yb nb
        if {$na ne $nb && abs($xa - $xb) < 0.339 && $ya != $yb} {
            set la [dict get $lineof $na]; set lb [dict get $lineof $nb]
            # a row tap runs down to its line, a PMOS tap up to its line: they meet if the PMOS line is higher
            if {($ya > $yb && $lb >= $la - 0.2) || ($yb > $ya && $la >= $lb - 0.2)} { error "taps of two nets too close: $t $u" }
        }
    }
}
# line ends: each pair's two lines are mirror images
proc span {net} {
    global taps
    set xs {}
    foreach t $taps { if {[lindex $t 2] eq $net} { lappend xs [lindex $t 0] } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
lassign [span outa] a1 a2
lassign [span outb] b1 b2
set l [expr {min($a1, [mx $b2]) - 0.145}]
set h [expr {max($a2, [mx $b1]) + 0.145}]
hl m1 $yOA $l $h
hl m1 $yOB [mx $h] [mx $l]
lassign [span x] a1 a2
lassign [span y] b1 b2
set l [expr {min($a1, [mx $b2], $nX1) - 0.145}]
set h [expr {max($a2, [mx $b1]) + 0.145}]
hl m1 $yX $l $h
hl m1 $yY [mx $h] [mx $l]
foreach y [list $ySH1 $ySH2] { hl m1 $y 0.0 $CW }

# the PMOS row's gates up to their lines in metal2: in local interconnect, outa's would run 0.35 um beside
# the NMOS row's y taps from the y line to the outa line, where no outb tap runs beside an x tap
foreach {x net} [list [lindex $ma 3] outa [lindex $mb 1] outa [lindex $ma 1] outb [lindex $mb 3] outb] {
    mc $x $yPMG v
    v1 $x $yPMG
    v1h $x [dict get $lineof $net]
    vl m2 $x $yPMG [dict get $lineof $net] 0.2
}
# outb crosses x and y as often as outa: the row's outb taps cross both lines, and so do the PMOS row's outa
# taps, which are one more; two stubs of outb across them make the count equal
foreach x [list 2.4 [mx 2.4]] { vl li $x [expr {$yOB - 0.085}] [expr {$yX + 0.2}]; mc $x $yOB h }

# outa and outb down to the SR latch's inverters in metal2, each crossing the other's line
v1 $gIA $yPADS
mc $gIA $yPADS v
v1 $gIB $yPADS
mc $gIB $yPADS v
v1h $gIA $yOA
v1h $gIB $yOB
vl m2 $gIA $yPADS [expr {$yOA + 0.13}] 0.2
vl m2 $gIB $yPADS [expr {$yOA + 0.13}] 0.2

# --- cs and the tail ---
# cs joins the two source regions in metal1 above the row; the line reaches past the outer input gates' taps
# as well, so that vp's taps cross it as vn's do
foreach x [list $nCS1 $nCS2] { tapli $x $yNL $yCS }
hl m1 $yCS [expr {$nG2 - 0.3}] [expr {$nG7 + 0.3}]
# MT (1/0.5) in two halves with one drain: vss | MT | cs | MT | vss on the axis, gates contacted above and
# taken up to tl in metal2
set mt [mrow n [expr {$AX - 0.935}] $yMT {{c vss} {g tl 0.5 0.5 t} {c cs} {g tl 0.5 0.5 t} {c vss}}]
lassign $mt mv1 mg1 mcs mg2 mv2
tapli $mcs $yMT $yCS
set yMTG [expr {$yMT + 0.25 + 0.36}]
foreach g [list $mg1 $mg2] { mc $g $yMTG v; v1 $g $yMTG; vl m2 $g $yMTG $yTL 0.2 }
foreach x [list $mv1 $mv2] { vl li $x $yMT [expr {$yV2 + 0.085}]; mc $x $yV2 h }

# --- tl line ---
hl m2 $yTL 0 $CW 0.3

# --- vss rail above the tail, tapped at both ends ---
r m1 0 [expr {$yV2 - 0.24}] $CW [expr {$yV2 + 0.24}]
tapstrip p 0.3 1.9 $yV2
tapstrip p [mx 1.9] [mx 0.3] $yV2

# --- lines of vn and vp between two vss lines, each the other's mirror image; the input pair's gates up
# to them ---
set xd 0.43
hl m1 $yVP [expr {$xd - 0.13}] [expr {$nG7 + 0.145}]
hl m1 $yVN [mx [expr {$nG7 + 0.145}]] [mx [expr {$xd - 0.13}]]
foreach x [list $nG2 $nG7] { tapli $x $yNLT $yVP }
foreach x [list $nG3 $nG6] { tapli $x $yNLT $yVN }
hl m1 $ySH3 0 $CW
# both vss lines doubled in metal2, so that tl below and son above reach vn and vp alike
hl m2 $yV2 0 $CW 0.2
hl m2 $ySH3 0 $CW 0.2
# the shield joined to the vss rail in metal2, at the vp line's left end and the vn line's right end
foreach x [list 1.2 [mx 1.2]] { v1 $x $yV2; v1h $x $ySH3; vl m2 $x $yV2 $ySH3 0.2 }
# vss from the rails down to the bottom one at both edges: metal1 across tl, then metal2
foreach x [list 0.3 [mx 0.3]] {
    vl m1 $x [expr {$yTL - 0.45}] $yV2 0.26
    v1 $x [expr {$yTL - 0.45}]
    vl m2 $x $yVSS [expr {$yTL - 0.45}] 0.26
    v1 $x $yVSS
    v1h $x $ySH1
    v1h $x $ySH2
}

# --- son and sonb, then the sampling switches: inp | MSNP | vp  [well vp: tap | vp | MSPP | inp], and its
# mirror image for inn and vn. Gates contacted below, on son and sonb; inputs joined above; inn alone at
# the top edge, so that neither input line runs beside a switching line. The PMOS switch (lvt 0.42/0.35)
# stands in its own well, tied to its sampled node by a butted tap; the wells of vp and vn are 1.27 um apart.
hl m2 $ySON 0 $CW 0.26
hl m2 $ySONB 0 $CW 0.26
set sn {{c inp} {g son 0.15 0.84 b} {c vp}}
set sp {{c vp 0.33} {g sonb 0.35 0.42 b} {c inp}}
set xw [expr {$AX - 0.635}]
set xsp [expr {$xw - 0.18 - [mrow_width $sp]}]
set xtap [expr {$xsp - 0.4}]
set xsn [expr {$xtap - 0.18 - 0.34 - [mrow_width $sn]}]
foreach side {l r} {
    if {$side eq "l"} {
        set a [mrow nlvt $xsn $yS $sn]
        set b [mrow plvt $xsp $yS $sp]
        set t1 $xtap; set t2 [expr {$xtap + 0.4}]; set tc [expr {$xtap + 0.205}]
        set w1 [expr {$xtap - 0.18}]; set w2 $xw
        lassign $a xi gs xv
        lassign $b xv2 gsb xi2
    } else {
        set b [mrow plvt [mx [expr {$xsp + [mrow_width $sp]}]] $yS [lreverse $sp]]
        set a [mrow nlvt [mx [expr {$xsn + [mrow_width $sn]}]] $yS [lreverse $sn]]
        set t1 [mx [expr {$xtap + 0.4}]]; set t2 [mx $xtap]; set tc [mx [expr {$xtap + 0.205}]]
        set w1 [mx $xw]; set w2 [mx [expr {$xtap - 0.18}]]
        lassign $a xv gs xi
        lassign $b xi2 gsb xv2
    }
    # butted tap of the well on the sampled node
    r nsd $t1 [expr {$yS - 0.21}] $t2 [expr {$yS + 0.21}]
    r nsc [expr {$tc - 0.085}] [expr {$yS - 0.085}] [expr {$tc + 0.085}] [expr {$yS + 0.085}]
    r nwell $w1 [expr {$yS - 0.42}] $w2 [expr {$yS + 0.42}]
    # the sampled node: both switches and the tap in local interconnect
    hl li $yS $xv $xv2 0.17
    # the input: both switches in metal1 above the row
    mc $xi [expr {$yS + 0.145}] h
    mc $xi2 [expr {$yS + 0.145}] h
    hl m1 [expr {$yS + 0.145}] [expr {min($xi, $xi2) - 0.145}] [expr {max($xi, $xi2) + 0.145}]
    # gates down to son and sonb
    mc $gs [expr {$yS - 0.78}] v
    vl m1 $gs $ySON [expr {$yS - 0.78}] 0.26
    v1h $gs $ySON
    mc $gsb [expr {$yS - 0.57}] v
    v1 $gsb $ySONB
    # the tap and the PMOS switch's contact joined below the row, and the node's way down from there
    set xvv($side) [expr {($t1 + $t2) / 2 + ($side eq "l" ? 0.08 : -0.08)}]
    r li [expr {min($tc, $xv2) - 0.085}] [expr {$yS - 0.25}] [expr {max($tc, $xv2) + 0.085}] $yS
}
# sampled nodes down to their lines in local interconnect, across son, sonb and the shield
vl li $xvv(l) [expr {$yVP - 0.085}] [expr {$yS - 0.2}]
mc $xvv(l) $yVP h
vl li $xvv(r) [expr {$yVN - 0.085}] [expr {$yS - 0.2}]
mc $xvv(r) $yVN h
# inp from the bitline at the top edge; inn from its line along the top edge
set xinp 2.4
vl m1 $xinp [expr {$yS + 0.145}] $yTOP 0.2
vl m1 [mx $xinp] [expr {$yS + 0.145}] $yINN 0.2
v1h [mx $xinp] $yINN
hl m2 $yINN 0 $CW 0.26
# a vss line in metal2 between inn and sonb: along the whole cell they would couple by 0.3 fF (17 latches'
# worth of sonb kicking vref), against inp's 0.08 fF; tied to the shield below at both edges in metal1
set ySH4 [expr {$yINN - 0.4}]
hl m2 $ySH4 0 $CW 0.2
foreach x [list 0.3 [mx 0.3]] { vl m1 $x $ySH3 $ySH4 0.26; v1h $x $ySH4 }

# --- capacitors: CP | CN (2.1 x 2.1, to vss) over the NMOS row, CCP | CCN (1 x 1, to tlc) over the vn and vp
# lines, each pair on one bottom plate; a bottom plate stands 1.2 um from other metal3 (capm.2b), a top plate
# 1.34 um (capm.11). Each top plate rises in metal4 to its sampled node, dropped at its line's outer end. The
# tlc line is the compensation capacitors' bottom plate carried across the cell in metal3, over tl.
set cpx [expr {$AX - 0.42 - 1.05}]
set cpy1 [expr {$ySH2 + 0.14 + 0.1}]
set cpy [expr {$cpy1 + 1.05}]
set ccy1 [expr {$yTL + 0.14 + 0.1}]
set ccy [expr {$ccy1 + 0.5}]
foreach s {-1 1} {
    set xc [expr {$AX + $s * ($AX - $cpx)}]
    r mimcap [expr {$xc - 1.05}] $cpy1 [expr {$xc + 1.05}] [expr {$cpy1 + 2.1}]
    sq mimcc $xc $cpy 0.16
    r mimcap [expr {$xc - 0.5}] $ccy1 [expr {$xc + 0.5}] [expr {$ccy1 + 1.0}]
    sq mimcc $xc $ccy 0.16
}
# bottom plates: vss across the cell, on the vss lines at both edges; tlc, from edge to edge as its line
r m3 0.1 [expr {$cpy1 - 0.14}] [mx 0.1] [expr {$cpy1 + 2.24}]
r m3 [expr {$cpx - 0.64}] [expr {$yTL - 0.2}] [mx [expr {$cpx - 0.64}]] [expr {$yVP + 0.515}]
foreach x [list 0.3 [mx 0.3]] { v2 $x $yNL }
r m3 0 [expr {$yTL - 0.2}] $CW [expr {$yTL + 0.2}]
# top plates: metal4 from CP up to CCP and across to the drop at the line's outer end, both drops between
# the two lines
set ydr [expr {($yVP + $yVN) / 2}]
foreach {s y} [list -1 $ydr 1 $ydr] {
    set xc [expr {$AX + $s * ($AX - $cpx)}]
    set xdd [expr {$s < 0 ? $xd : [mx $xd]}]
    vl m4 $xc [expr {$cpy - 0.2}] [expr {$yVP + 0.2}] 0.4
    hl m4 $y [expr {min($xc, $xdd) - 0.2}] [expr {max($xc, $xdd) + 0.2}] 0.4
    v3 $xdd $y
    rc m3 $xdd $y 0.19 0.33
    v2 $xdd $y
    v1h $xdd $y
}

# --- ports ---
lbl inp metal1 $xinp [expr {$yTOP - 0.05}]
lbl inn metal2 0.2 $yINN
lbl son metal2 0.2 $ySON
lbl sonb metal2 0.2 $ySONB
lbl tl metal2 0.2 $yTL
lbl tlc metal3 0.2 $yTL
lbl vdd metal1 0.2 $yVDD
lbl vss metal1 0.2 $yVSS
select top cell
gds write $out/sense_latch.gds
puts "sense core layout written to $out"
quit -noprompt
