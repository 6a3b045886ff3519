# =============================================================================
# draw.tcl    Drawing procedures shared by the cell scripts
# =============================================================================

# -----------------------------------------------------------------------------
# Shapes, labels and checks
# -----------------------------------------------------------------------------
# coordinates snapped to the 5 nm grid
proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [sn [expr {min($x1, $x2)}]]um [sn [expr {min($y1, $y2)}]]um \
               [sn [expr {max($x1, $x2)}]]um [sn [expr {max($y1, $y2)}]]um
    paint $layer
}

# a port label on a layer over a rectangle
proc port {text layer x1 y1 x2 y2} {
    box values [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    label $text c $layer
}

# via1 on a 0.23 um stripe at x, met1 widened to the via and carried past it
proc stripevia {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# met1 to met3 with via1 and via2 on one area of at least 0.28 um square
proc stack13 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect metal2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    rect metal3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
    rect via1 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
}

# move an instance so that its bounding box is centred at cx cy
proc centre {inst cx cy} {
    select cell $inst
    set b [box values]
    set wu [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set hu [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [sn [expr {$cx - $wu / 2.0}]]um [sn [expr {$cy - $hu / 2.0}]]um
    select clear
}

# Magic's DRC of the top cell, each rule's count and first place printed
# after the cell's name
proc drc_report {name} {
    select top cell
    drc check
    drc catchup
    puts "$name: Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "$name: DRC $why ([llength $boxes]) at [lrange [lindex $boxes 0] 0 3]"
    }
}

# integers from a to b in steps of step
proc range {a b {step 1}} {
    set out {}
    for {set i $a} {$i <= $b} {incr i $step} { lappend out $i }
    return $out
}

# width and height of an instance, um
proc extent {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]]
}

# Every device of an xschem schematic must be in drawn, a dict of name to W
# L nf mult (MOS), W L (resistor) or W L MF (MIM), with the same values, and
# drawn must hold no other device.
proc schematic_check {path drawn} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set found {}
    foreach {- name attrs} [regexp -all -inline {\{name=([MRC][A-Za-z0-9]*) ([^\}]*)\}} $text] {
        array unset attr
        foreach {- key value} [regexp -all -inline {\m(W|L|nf|mult|MF)=([0-9.]+)} $attrs] { set attr($key) $value }
        set want [lmap key [dict get {M {W L nf mult} R {W L} C {W L MF}} [string index $name 0]] { set attr($key) }]
        if {![dict exists $drawn $name]} { error "$name of the schematic is not drawn" }
        foreach x [dict get $drawn $name] y $want {
            if {abs($x - $y) > 1e-6} { error "$name: drawn [list [dict get $drawn $name]], schematic [list $want]" }
        }
        lappend found $name
    }
    if {[lsort $found] ne [lsort [dict keys $drawn]]} {
        error "the tables hold [dict size $drawn] devices, the schematic [llength $found]"
    }
}

# -----------------------------------------------------------------------------
# Taps, straps and via stacks
# -----------------------------------------------------------------------------
# the four sides of a frame of width w about the outer edge x1 y1 x2 y2, each
# drawn by cmd: bottom and top full length, west and east between them
proc frame {cmd x1 y1 x2 y2 w} {
    {*}$cmd $x1 $y1 $x2 [expr {$y1 + $w}]
    {*}$cmd $x1 [expr {$y2 - $w}] $x2 $y2
    {*}$cmd $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    {*}$cmd [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}

# a p+ or n+ tap strip on li, and on met1 unless metal is 0, with its
# contacts in one line along the long side
proc tapstrip {kind x1 y1 x2 y2 {metal 1}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]]
    }
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$metal} { rect metal1 $x1 $y1 $x2 $y2 }
    rect $cont {*}$cut
    if {$metal} { rect mcon {*}$cut }
}

# met2 strap from y1 to y2 with a via1 on every stripe at xs, from x1 to x2
# or else 0.13 um past the outer stripes
proc m2strap {y1 y2 xs {x1 {}} {x2 {}}} {
    if {$x1 eq ""} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] }
    if {$x2 eq ""} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] }
    rect metal2 $x1 $y1 $x2 $y2
    foreach x $xs { stripevia $x [expr {$y1 + 0.06}] [expr {$y2 - 0.06}] }
}

# met1 riser of half width hw at x from y to the 0.4 um met2 track at yt,
# with a via1 onto the track
proc riser {x hw yt y} {
    set yend [expr {$y > $yt ? $yt + 0.04 : $yt + 0.36}]
    rect metal1 [expr {$x - $hw}] $yend [expr {$x + $hw}] $y
    stripevia $x [expr {$yt + 0.07}] [expr {$yt + 0.33}]
}

# stack13 at x from y up, and a met3 drop of half width hw from it to the
# 0.4 um met2 track below at yt, with a via2 onto the track
proc drop13 {x hw yt y} {
    stack13 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$y + 0.28}]
    rect metal3 [expr {$x - $hw}] [expr {$yt + 0.02}] [expr {$x + $hw}] [expr {$y + 0.305}]
    rect via2 [expr {$x - 0.14}] [expr {$yt + 0.06}] [expr {$x + 0.14}] [expr {$yt + 0.34}]
}

# A gencell stripe at x, once the cell is flat, loses its met1 from y1 to y2
# and its mcon area d1 and d2 further (a negative d1 reaches below y1), with
# li kept over the cut and 0.1 um of met1 restored beyond the mcon cut.
# Magic writes the mcon cuts centred in what is left of each mcon area, so
# the mcon area is cut back further than the met1.
proc stripecut {x y1 y2 d1 d2} {
    box values [sn [expr {$x - 0.14}]]um [sn [expr {$y1 + $d1}]]um [sn [expr {$x + 0.14}]]um [sn [expr {$y2 + $d2}]]um
    erase mcon
    box values [sn [expr {$x - 0.14}]]um [sn $y1]um [sn [expr {$x + 0.14}]]um [sn $y2]um
    erase metal1
    rect li [expr {$x - 0.085}] [expr {$y1 + $d1}] [expr {$x + 0.085}] [expr {$y2 + $d2}]
    rect metal1 [expr {$x - 0.115}] [expr {$d1 < 0 ? $y1 + $d1 : $y2}] [expr {$x + 0.115}] [expr {$d1 < 0 ? $y1 : $y2 + $d2}]
}

# -----------------------------------------------------------------------------
# Gencells
# -----------------------------------------------------------------------------
# a MOS gencell of nf fingers with its box's lower left corner at x y
# A script may map instance names to a model flavour (_lvt) in the dict
# ::flavour before the rows that draw them.
proc mosfet {type name x y w l nf} {
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    set suffix [expr {[info exists ::flavour] && [dict exists $::flavour $name] ? [dict get $::flavour $name] : ""}]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8$suffix $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select clear
}

# a single-finger gencell with its diffusion from x to x + L + 0.58 and up
# from y; the gate pad is on top (0.16 um above an nfet's diffusion, 0.205
# um above a pfet's, to 0.39 and 0.435 um)
proc unitfet {type name x y w l} {
    set p [expr {$type eq "p"}]
    mosfet $type $name [expr {$x - 0.18 * $p}] [expr {$y - ($p ? 0.31 : 0.13)}] $w $l 1
}

# a dummy's gate pad, 0.23 um high from y, onto its own stripe at xs, which
# is carried on to ys
proc padtie {xs xf y ys} {
    rect metal1 [expr {min($xs - 0.115, $xf - 0.145)}] $y [expr {max($xs + 0.115, $xf + 0.145)}] [expr {$y + 0.23}]
    rect metal1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $ys
}

# a res_high_po gencell of width w (0.35, 0.69, 1.41, 2.85 or 5.73 um) with
# its box's lower left corner at x y, or turned upright and centred there
proc polyres {name w l x y {turned 0}} {
    if {$turned} { box 0 0 0 0 } else { box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um }
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name l $l guard 0
    select clear
    if {$turned} {
        select cell $name
        rotate 90
        centre $name $x $y
    }
}

# met1 over both heads of an upright res_high_po of length len; returns the
# far head
proc resheads {x w y len} {
    rect metal1 [expr {$x + 0.05}] [expr {$y + 0.1}] [expr {$x + $w - 0.05}] [expr {$y + 2.0}]
    set far [list [expr {$x + 0.05}] [expr {$y + $len - 2.0}] [expr {$x + $w - 0.05}] [expr {$y + $len - 0.1}]]
    rect metal1 {*}$far
    return $far
}

# a cap_mim_m3_1 gencell at the origin; returns its width and height
proc mimcap {name w l} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    return [extent $name]
}

# -----------------------------------------------------------------------------
# Channels, rows and spines
# -----------------------------------------------------------------------------
# A cell that draws rows over channels of met2 tracks sets ptrack and wtrack
# (track pitch and width), ugap, rgap, hrail, dgap, ggap and rowgap. Every
# landing on a track goes to the array landed (net and track y -> x), and
# every track, rail or strap that a net's met3 spine is to collect goes to
# reach (net -> {layer y1 y2}).
# With ::block set, a reach goes to the spine of its net's part in that
# block, keyed NET|BLOCK.
proc reachspine {net layer y1 y2} {
    set key [expr {[info exists ::block] ? "$net|$::block" : $net}]
    lappend ::reach($key) [list $layer $y1 $y2]
}

# a channel of tracks, one a net, from y upwards; returns net -> y1
proc channel {nets y} {
    set out {}
    foreach net $nets { lappend out $net $y; set y [expr {$y + $::ptrack}] }
    return $out
}

# height of n tracks
proc span {n} { return [expr {$n * $::ptrack - ($::ptrack - $::wtrack)}] }

# a met1 riser from y, or with metal3 a drop from a via stack at y, onto the
# net's track in a channel
proc land {chan net x hw y {layer metal1}} {
    set yt [dict get $chan $net]
    if {$layer eq "metal1"} { riser $x $hw $yt $y } else { drop13 $x $hw $yt $y }
    if {![info exists ::landed([list $net $yt])]} { reachspine $net metal2 $yt [expr {$yt + $::wtrack}] }
    lappend ::landed([list $net $yt]) $x
}

# every track from its net's spine in spinex (net -> x), or else from 0.25
# um before its west landing, to 0.25 um past its east landing
proc tracks {spinex wspine} {
    foreach {key xs} [array get ::landed] {
        lassign $key net y
        set x1 [expr {[dict exists $spinex $net] ? [dict get $spinex $net] - $wspine / 2.0 : [tcl::mathfunc::min {*}$xs] - 0.25}]
        rect metal2 $x1 $y [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $::wtrack}]
    }
}

# A row of single-finger units from x0 on a tap rail at y, p+ on vss under
# nfets or n+ on vdd under pfets, west to east as tokens names them in
# devices (name -> type W L drain gate source, W that of one unit) and named
# prefix1, prefix2 and on; -NAME is a shorted dummy shaped like NAME. Units
# in the row's west half have their source on the west side and those in the
# east half their drain, so that interleaved mirrors face their centre.
# Stripes land on a channel below the units and gates on one above them,
# each in the order that the command order gives (order nets end kind);
# returns the y of the next row.
proc unitrow {kind tokens devices x0 y order prefix} {
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set yrail2 [expr {$y + $::hrail}]
    set x $x0
    set placed {}
    set cbnets {}
    set canets {}
    set wmax 0
    foreach token $tokens {
        set name [string trimleft $token -]
        lassign [dict get $devices $name] type w l d g s
        if {$type ne $kind} { error "$name in a row of $kind units" }
        set nets [expr {$token ne $name ? [list $rail $rail {}] : [llength $placed] < [llength $tokens] / 2 ? [list $s $d $g] : [list $d $s $g]}]
        lassign $nets west east gate
        lappend placed [list $x $w $l {*}$nets]
        foreach net [list $west $east] { if {$net ne $rail && $net ni $cbnets} { lappend cbnets $net } }
        if {$gate ne "" && $gate ni $canets} { lappend canets $gate }
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$x + ($l + 0.58) + $::ugap}]
    }
    set xend [expr {$x - $::ugap}]
    set cb [channel [{*}$order $cbnets low $kind] [expr {$yrail2 + $::dgap}]]
    set yd [expr {$yrail2 + $::dgap + [span [llength $cbnets]] + $::dgap}]
    set ytop [expr {$yd + $wmax}]
    set ca [channel [{*}$order $canets high $kind] [expr {$ytop + $::ggap}]]
    set k 0
    foreach item $placed {
        lassign $item x w l west east gate
        unitfet $kind $prefix[incr k] $x $yd $w $l
        set dw [expr {$l + 0.58}]
        foreach net [list $west $east] sx [list [expr {$x + 0.145}] [expr {$x + $dw - 0.145}]] {
            if {$net eq $rail} {
                rect metal1 [expr {$sx - 0.115}] [expr {$yrail2 - 0.1}] [expr {$sx + 0.115}] [expr {$yd + 0.1}]
            } else {
                land $cb $net $sx 0.115 [expr {$yd + 0.1}]
            }
        }
        set cx [expr {$x + $dw / 2.0}]
        if {$gate ne ""} {
            land $ca $gate $cx 0.145 [expr {$yd + $w + 0.205}]
        } else {
            # gate pad onto the west stripe
            rect metal1 [expr {$x + 0.03}] [expr {$yd + $w - 0.2}] [expr {max($x + 0.26, $cx - 0.065)}] [expr {$yd + $w + 0.39}]
        }
    }
    tapstrip [expr {$kind eq "n" ? "p" : "n"}] [expr {$x0 - 0.3}] $y [expr {$xend + 0.3}] $yrail2
    reachspine $rail metal1 $y $yrail2
    if {$kind eq "n"} {
        # a second p+ strip above the tallest units for the 15 um
        # latch-up rule, on li only so that the gate risers cross it
        tapstrip p [expr {$x0 - 0.3}] [expr {$ytop + 0.8}] [expr {$xend + 0.3}] [expr {$ytop + 1.25}] 0
    } else {
        rect nwell [expr {$x0 - 0.7}] [expr {$y - 0.4}] [expr {$xend + 0.7}] [expr {$ytop + 0.5}]
    }
    return [expr {$ytop + $::ggap + [span [llength $canets]] + $::rowgap}]
}

# A row of upright res_high_po segments from x at y, as tokens names them in
# devices (name -> W L net net), joined head to head along the chain of
# their nets: the first net at the foot of the first segment, each shared
# net at the end where it meets the next, the odd ones of the chain at the
# top. A net takes a track at its first head when uses (net -> terminals)
# gives it more terminals than the bridges there. The row leaves a rail's
# height clear below its channel, as a row of units does; returns the y of
# the next row.
proc chainrow {tokens devices uses x y} {
    set ych [expr {$y + $::hrail + $::dgap}]
    set nets [lrange [dict get $devices [lindex $tokens 0]] 2 3]
    set next [lindex $tokens 1]
    set chain [lindex $nets [expr {$next ne "" && [lindex $nets 0] in [lrange [dict get $devices $next] 2 3]}]]
    foreach name $tokens {
        set nets [lrange [dict get $devices $name] 2 3]
        set k [lsearch -exact $nets [lindex $chain end]]
        if {$k < 0} { error "$name shares no net with the segment before it" }
        lappend chain [lindex $nets [expr {1 - $k}]]
    }
    set last [llength $tokens]
    set cbnets {}
    set canets {}
    set tracked {}
    foreach net $chain k [range 0 $last] {
        if {[dict get $uses $net] > ($k > 0 && $k < $last) + 1 && $net ni [concat $cbnets $canets]} {
            lappend [expr {$k % 2 ? "canets" : "cbnets"}] $net
            lappend tracked $k
        }
    }
    set cb [channel $cbnets $ych]
    set yd [expr {$ych + [span [llength $cbnets]] + $::dgap}]
    set ytop [expr {$yd + [tcl::mathfunc::max {*}[lmap name $tokens {expr {[lindex [dict get $devices $name] 1] + 4.16}}]]}]
    set ca [channel $canets [expr {$ytop + $::dgap}]]
    foreach name $tokens j [range 0 [expr {$last - 1}]] {
        lassign [dict get $devices $name] w l
        set len [expr {$l + 4.16}]
        set hx [expr {$x + $w / 2.0}]
        polyres $name $w $l $x $yd
        resheads $x $w $yd $len
        # the bridge to the next segment at the end of the net they share
        set next [lindex $tokens [expr {$j + 1}]]
        set yb [expr {$j % 2 ? $yd + 0.3 : $yd + $len - 1.8}]
        if {$next ne ""} { rect metal1 $hx $yb [expr {$x + $w + $::rgap + [lindex [dict get $devices $next] 0] / 2.0}] [expr {$yb + 1.5}] }
        foreach k [expr {$j ? $j + 1 : {0 1}}] {
            if {$k ni $tracked} { continue }
            land [expr {$k % 2 ? $ca : $cb}] [lindex $chain $k] $hx 0.15 [expr {$k % 2 ? $yd + $len - 1.0 : $yd + 1.0}]
        }
        set x [expr {$x + $w + $::rgap}]
    }
    if {[llength $canets]} { return [expr {$ytop + $::dgap + [span [llength $canets]] + $::rowgap}] }
    return [expr {$ytop + $::rowgap + 0.5}]
}

# a row of one res_high_po turned from x at y, as devices (name -> W L net
# net) gives it, both heads down to their tracks; returns the y of the next
# row
proc turnedrow {name devices x y} {
    lassign [dict get $devices $name] w l a b
    set len [expr {$l + 4.16}]
    set ych [expr {$y + $::hrail + $::dgap}]
    set cb [channel [list $a $b] $ych]
    set yd [expr {$ych + [span 2] + $::dgap}]
    set cy [expr {$yd + $w / 2.0}]
    polyres $name $w $l [expr {$x + $len / 2.0}] $cy 1
    foreach net [list $a $b] hx [list [expr {$x + 1.08}] [expr {$x + $len - 1.08}]] {
        rect metal1 [expr {$hx - 1.0}] [expr {$cy - 0.27}] [expr {$hx + 1.0}] [expr {$cy + 0.27}]
        land $cb $net $hx 0.15 $cy
    }
    return [expr {$yd + $w + $::rowgap + 0.5}]
}

# A met3 spine of width w at x over what it collects, each {layer y1 y2}: a
# met1 rail, carried west from xrail and lifted by stack13, a 0.4 um met2
# track under a via2, a met3 end, or a met4 strap over a via3. The spine ends
# flush with the straps and 0.2 um past the rest; returns its y1 y2.
proc spine {x w items xrail} {
    set ys {}
    foreach item $items {
        lassign $item layer y1 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        switch $layer {
            metal1 {
                rect metal1 [expr {$x - $w / 2.0}] $y1 $xrail $y2
                stack13 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
            }
            metal2 { rect via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}] }
            metal4 { rect via3 [expr {$x - 0.2}] [expr {$y1 + 0.3}] [expr {$x + 0.2}] [expr {$y2 - 0.3}] }
        }
        set pad [expr {$layer eq "metal4" ? 0.0 : 0.2}]
        lappend ys [expr {$y1 - $pad}] [expr {$y2 + $pad}]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    return [list $y1 $y2]
}
