# =============================================================================
# noise_inj.tcl    Hot-state noise injector, bias core and steering pair
# =============================================================================
# The bias core stands in rows of single-finger units with their diffusions
# on one line. Each row has a tap rail and a channel of met2 tracks below it,
# where the stripes land, and a channel above it, where the gate risers land;
# a stripe on the row's rail net runs straight through to the rail. Every net
# that reaches more than one channel, a MIM or a port has a met3 spine west
# of the rows, and the MIMs stand west of the spines on met4 straps. The
# steering pair is one pfet gencell in a well of its own (the nw port) inside
# an n+ ring to vdd and a p+ ring to vss, with Rs and Rd just north of the
# rings, so that the hot drain, Rs and the inj pin stay within a few um. The
# noise path (Mn about Mnr, Mcm, Rg, and Mpf about Mpr) is a block of
# shared-diffusion gencells east of the rings, so that gn, vn and x stay
# within a few um of straps.
#
# The steering edges hq, hqb and hqd swing from rail to rail at every hot
# edge, and a charge they leave on a node of the bias core reaches the
# injected current through the core's own settling, which takes tens of ns.
# Their tracks therefore lie only beside each other and quiet tracks, their
# spines stay off the mirrors' rows, and an hqb line balances the tracks
# that cross hq's spine.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
# MOS: name, type, W, L, nf, m, drain, gate, source (W and nf as in the
# schematic; every finger is a unit of W / nf)
set mos {
    {Mcrb n 1.5  0.15 1 1  vbn  vcm  vnr}
    {Mcr  n 1.5  0.15 1 1  vcm  vcm  vx}
    {Mhn  n 1.25 0.15 1 1  hqb  hq   vss}
    {Mbn  n 1.0  0.15 1 1  hqd  hqb  vss}
    {Mdn  n 1.0  0.15 1 1  nb   enb  vss}
    {Mds  n 1.0  0.15 1 1  su   enb  vss}
    {Mdb  n 1.0  0.15 1 1  vbn  enb  vss}
    {Mdg  n 1.0  0.15 1 1  vnc  enb  vss}
    {Mdm  n 1.0  0.15 1 1  vcm  enb  vss}
    {Msu  n 1.0  1.0  1 1  pb   su   vss}
    {Msv  n 1.0  1.0  1 1  vpc  su   vss}
    {Msd  n 4.0  1.0  1 1  su   nb   vss}
    {Mnd  n 1.0  4.0  1 1  vnc  vnc  vss}
    {Mnp  n 10.0 2.0  1 4  npd  nb   vss}
    {Mn1  n 10.0 2.0  1 2  nb   nb   vss}
    {Mn2  n 10.0 2.0  1 8  n2d  nb   ns}
    {Mncb n 10.0 2.0  1 1  vpc  nb   vss}
    {Mcp  n 10.0 0.5  1 4  vbp  vnc  npd}
    {Mnc2 n 10.0 0.5  1 4  pb   vnc  n2d}
    {Mp1  p 5.0  2.0  1 4  p1d  pb   vdd}
    {Mp2  p 5.0  2.0  1 4  pb   pb   vdd}
    {Mp4  p 5.0  2.0  1 4  p4d  pb   vdd}
    {Mp5  p 5.0  2.0  1 5  p5d  pb   vdd}
    {Mp6  p 5.0  2.0  1 1  vnc  pb   vdd}
    {Mpc1 p 5.0  0.5  1 4  nb   vpc  p1d}
    {Mpc4 p 5.0  0.5  1 4  vbn  vpc  p4d}
    {Mpc5 p 5.0  0.5  1 5  vcm  vpc  p5d}
    {Mpcb p 2.0  2.0  1 1  vpc  vpc  vdd}
    {Mpu  p 0.42 10.0 1 1  su   enb  vdd}
    {Msr  p 2.0  0.15 1 1  vbp  vss  xr}
    {Mhp  p 1.0  0.15 1 1  hqb  hq   vdd}
    {Mbp  p 1.0  0.15 1 1  hqd  hqb  vdd}
    {Mdp  p 1.0  0.15 1 1  pb   en   vdd}
    {Mdf  p 1.0  0.15 1 1  vbp  en   vdd}
    {Mdv  p 1.0  0.15 1 1  vpc  en   vdd}
}
# noise path, shared-diffusion gencells beside x: name, W, L, nf, m
set noise {
    {Mn   20.0 0.15 20 1}
    {Mnr  1.0  0.15 1  1}
    {Mcm  30.0 0.15 6  1}
    {Mpf  4.0  0.5  2  20}
    {Mpr  4.0  0.5  2  1}
}
set rgate   {Rg 0.35 1.64}   ;# gate resistor, one narrow segment at Mn's gate bar
# steering pair, one gencell: dummy, Msc, Msh, dummy (W 20, nf 4 each)
set steer   {Msh 20.0 0.15 4 Msc 20.0 0.15 4}
set ndum    0        ;# fingers of each steering dummy; shorted dummies on x
                     ;# extract with the whole net's diffusion as their own
# resistors: name, W, L, the two nets
set res {
    {Rc1 5.73 2.24 rc1 ns}    {Rc2 5.73 2.24 rc2 rc1}   {Rc3 5.73 2.24 rc3 rc2}
    {Rc4 5.73 2.24 rc4 rc3}   {Rc5 5.73 2.24 rc5 rc4}   {Rc6 5.73 2.24 rc6 rc5}
    {Rc7 5.73 2.24 rc7 rc6}   {Rc8 5.73 2.24 rc8 rc7}   {Rc9 5.73 2.24 rc9 rc8}
    {Rc10 5.73 2.24 rc10 rc9} {Rc11 5.73 2.24 rc11 rc10} {Rc12 5.73 2.24 rc12 rc11}
    {Rc13 5.73 2.24 rc13 rc12} {Rc14 5.73 2.24 rc14 rc13} {Rc15 5.73 2.24 rc15 rc14}
    {Rc16 5.73 2.24 rc16 rc15} {Rc17 5.73 2.24 rc17 rc16} {Rc18 5.73 2.24 rc18 rc17}
    {Rc19 5.73 2.24 rc19 rc18} {Rc20 5.73 2.24 vss rc19}
    {Rx 0.69 36.0 vss vx}
    {Rs 1.41 1.0 inj hd}      {Rd 1.41 1.0 vss dd}
}
# MIMs: name, W, L, top plate, bottom plate
set mims {
    {Cbn 30.0 30.0 vbn vss}
    {Ccm 20.0 20.0 vcm vss}
    {Cbp 20.0 20.0 vdd vbp}
}
# rows of the bias core from the bottom: kind (n, p, r for upright
# resistors, h for one turned resistor) and units west to east; -NAME is a
# shorted dummy shaped like NAME. The mirrors are interleaved about their
# row centres. The noise path is not in the rows (see the noise block). The
# rows of the steering drivers come after the mirrors' rows, so that the
# edges' spines begin above the mirrors; the last of them keeps its place,
# since the port ends of hq, en and enb lie in its gate channel.
set rows {
    {n {-Mn2 Mnp Mnp Mn2 Mn2 Mn1 Mn2 Mn2 Mn2 Mn2 Mn1 Mn2 Mn2 Mnp Mnp -Mn2 Mncb
        -Mcp Mcp Mnc2 Mnc2 Mcp Mcp Mnc2 Mnc2 Mcp -Mcp}}
    {p {-Mp1 Mp5 Mp1 Mp2 Mp4 Mp5 Mp1 Mp2 Mp4 Mp6 Mp5 Mp4 Mp2 Mp1 Mp5 Mp4 Mp2 Mp1 Mp5 -Mp1
        -Mpc1 Mpc5 Mpc1 Mpc4 Mpc5 Mpc1 Mpc4 Mpc5 Mpc4 Mpc1 Mpc5 Mpc4 Mpc1 Mpc5 -Mpc1}}
    {n {Mcrb Mcr Mhn Mbn Mdn Mds Mdb Mdg Mdm Msu Msv Msd Mnd}}
    {p {Msr Mhp Mbp Mdp Mdf Mdv Mpcb Mpu}}
    {r {Rc1 Rc2 Rc3 Rc4 Rc5 Rc6 Rc7 Rc8 Rc9 Rc10}}
    {r {Rc11 Rc12 Rc13 Rc14 Rc15 Rc16 Rc17 Rc18 Rc19 Rc20}}
    {h {Rx}}
}
set ports {inj hq en enb vdd vss nw}
# steering edges, and the quiet nets that may lie beside them, best shield
# first (su is quiet because Msd holds it at vss)
set steering {hq hqb hqd}
set quiet    {vss vdd en enb su}

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set ugap     0.34    ;# diffusion gap between units
set rgap     0.80    ;# poly gap between resistor segments
set hrail    0.60    ;# tap rail
set wtrack   0.40    ;# met2 track
set ptrack   0.70    ;# track pitch
set dgap     0.30    ;# diffusion or head to the nearest track
set ggap     1.50    ;# tallest diffusion top to the first gate track
set rowgap   0.80    ;# last gate track to the next row's rail
set wspine   0.60    ;# met3 spine
set pspine   0.90    ;# spine pitch
set xrow     2.00    ;# first spine to the rows' west end
set mimgap   3.00    ;# MIM plate to the westmost spine
set mimsp    3.00    ;# between MIMs
set wstrap   1.00    ;# MIM met4 straps
set wnw      0.50    ;# nw ring tap
set nwgap    0.60    ;# steering gencell to the nw ring
set wellsp   1.40    ;# nw well to the vdd ring's well (nwell.2a 1.27)
set wvr      0.50    ;# vdd ring tap, in a well 0.2 um wider each side
set psgap    0.45    ;# vdd ring well to the p+ ring
set wpr      0.50    ;# vss ring tap
set rsgap    0.60    ;# vss ring to Rs and Rd
set wexit    0.30    ;# met2 exits of hd and dd, 27 mA of zap each
set wxexit   0.50    ;# met2 exits of x
set corevia  {hq 30.85 31.85 enb 41.05 42.05}   ;# the core's via3 on two spines

# -----------------------------------------------------------------------------
# Checks against the schematic
# -----------------------------------------------------------------------------
# Every device of xschem/noise_inj.sch must be in the tables above with the
# same W, L, nf and m, and the rows must hold nf * m units of each MOS.
set sch [file join [file dirname [file normalize [info script]]] .. xschem noise_inj.sch]
set fh [open $sch]
set text [read $fh]
close $fh
array set drawn {}
foreach device $mos {
    lassign $device name type w l nf m
    set drawn($name) [list $w $l $nf $m]
}
foreach device $noise {
    lassign $device name w l nf m
    set drawn($name) [list $w $l $nf $m]
}
set drawn([lindex $rgate 0]) [lrange $rgate 1 2]
lassign $steer n1 w1 l1 f1 n2 w2 l2 f2
set drawn($n1) [list $w1 $l1 $f1 1]
set drawn($n2) [list $w2 $l2 $f2 1]
foreach device $res {
    lassign $device name w l
    set drawn($name) [list $w $l]
}
foreach device $mims {
    lassign $device name w l
    set drawn($name) [list $w $l 1]
}
set found {}
foreach {whole name attrs} [regexp -all -inline {\{name=([MRC][A-Za-z0-9]*) ([^\}]*)\}} $text] {
    array unset attr
    foreach {pair key value} [regexp -all -inline {\m(W|L|nf|mult|MF)=([0-9.]+)} $attrs] { set attr($key) $value }
    switch -glob $name {
        M* { set want [list $attr(W) $attr(L) $attr(nf) $attr(mult)] }
        R* { set want [list $attr(W) $attr(L)] }
        C* { set want [list $attr(W) $attr(L) $attr(MF)] }
    }
    if {![info exists drawn($name)]} { error "$name of the schematic is not drawn" }
    foreach x $drawn($name) y $want {
        if {abs($x - $y) > 1e-6} { error "$name: drawn [list $drawn($name)], schematic [list $want]" }
    }
    lappend found $name
}
if {[lsort $found] ne [lsort [array names drawn]]} {
    error "the tables hold [llength [array names drawn]] devices, the schematic [llength $found]"
}
array set units {}
foreach row $rows {
    foreach token [lindex $row 1] {
        if {[string index $token 0] ne "-"} { incr units($token) }
    }
}
foreach device $mos {
    lassign $device name type w l nf m
    if {![info exists units($name)] || $units($name) != $nf * $m} {
        error "$name: the rows hold [expr {[info exists units($name)] ? $units($name) : 0}] units, not $nf x $m"
    }
    if {$w / $nf < 0.42} { error "$name: a unit under 0.42 um" }
}
foreach device $res {
    set name [lindex $device 0]
    if {$name in {Rs Rd}} { continue }
    if {![info exists units($name)] || $units($name) != 1} { error "$name is not in the rows once" }
}
if {$ptrack - $wtrack < 0.28} { error "tracks closer than 0.28 um" }
if {$pspine - $wspine < 0.30} { error "spines closer than met3's 0.3 um" }

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# a tap strip on li and met1, p+ or n+, contacts along its long side
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$metal} { rect metal1 $x1 $y1 $x2 $y2 }
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        if {$metal} { rect mcon [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}] }
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        if {$metal} { rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}] }
    }
}
# a tap ring of width w whose outer edge is x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2 w} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap $kind [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}
# a single-finger gencell with its diffusion from x to x + L + 0.58 and up
# from y; the gate pad is on top (0.16 um above an nfet's diffusion, 0.205
# um above a pfet's, to 0.39 and 0.435 um)
proc unit {type name x y w l} {
    if {$type eq "n"} {
        set bx $x; set by [expr {$y - 0.13}]
    } else {
        set bx [expr {$x - 0.18}]; set by [expr {$y - 0.31}]
    }
    box values [sn $bx]um [sn $by]um [sn $bx]um [sn $by]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf 1 guard 0 topc 1 botc 0
    select clear
}
proc resistor {name w l x y} {
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name l $l guard 0
    select clear
}

# connections that the spines collect: net -> {layer y1 y2} of each track,
# rail or strap that reaches the spine region, and the east end of tracks
array set reach {}
proc reachspine {net layer y1 y2} { lappend ::reach($net) [list $layer $y1 $y2] }
# a channel of met2 tracks, one a net, from y upwards; returns net -> y1
proc channel {nets y} {
    set out {}
    foreach net $nets {
        dict set out $net $y
        set y [expr {$y + $::ptrack}]
    }
    return $out
}
# A channel with an edge's track beside a bias track is reordered: edges at
# the rail's end of the tracks below a row and at the top of the gate
# tracks, with the quiet nets between them and the rest. A p row takes the
# edges in the other order, so that su, beside them in two rows, sees hqb in
# one and hqd in the other and their charges cancel.
proc edgeorder {nets end kind} {
    set shields [concat $::steering $::quiet]
    set exposed 0
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {[lindex $nets $k] ni $::steering} { continue }
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j >= 0 && $j < [llength $nets] && [lindex $nets $j] ni $shields} { set exposed 1 }
        }
    }
    if {!$exposed} { return $nets }
    set edge {}
    set calm {}
    set rest {}
    foreach net $nets {
        if {$net in $::steering} {
            lappend edge $net
        } elseif {$net in $::quiet} {
            lappend calm $net
        } else {
            lappend rest $net
        }
    }
    set calm [lsort -command {apply {{a b} {expr {[lsearch $::quiet $a] - [lsearch $::quiet $b]}}}} $calm]
    if {$kind eq "p"} { set edge [lreverse $edge] }
    if {$end eq "low"} { return [concat $edge $calm $rest] }
    return [concat $rest [lreverse $calm] $edge]
}
load noise_inj_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Rows of devices and resistors
# -----------------------------------------------------------------------------
array set dev {}
foreach device $mos {
    lassign $device name type w l nf m d g s
    set dev($name) [list $type [expr {$w / $nf}] $l $d $g $s]
}
array set rdev {}
foreach device $res {
    lassign $device name w l a b
    set rdev($name) [list $w $l $a $b]
}
# every terminal of every net, to tell a bridge that needs no track
array set uses {}
foreach device $mos {
    lassign $device name type w l nf m d g s
    foreach net [list $d $g $s] { incr uses($net) [expr {$nf * $m}] }
}
foreach device $res { foreach net [lrange $device 3 4] { incr uses($net) } }
foreach device $mims { foreach net [lrange $device 3 4] { incr uses($net) } }
foreach net $ports { incr uses($net) }
incr uses(x) 2; incr uses(hqb) 1; incr uses(hqd) 1

set spines0 0.0                                  ;# east edge of the spine region
set xstart  [expr {$spines0 + $xrow}]
set ybase   0.0
set rowtops {}
set drawnrows {}
set count 0
foreach row $rows {
    lassign $row kind tokens
    set yrail1 $ybase
    set yrail2 [expr {$ybase + $hrail}]
    if {$kind in {n p}} {
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        # x of every unit, stripes and gates
        set x $xstart
        set half [expr {[llength $tokens] / 2}]
        set placed {}
        set k 0
        set cbnets {}
        set canets {}
        set wmax 0
        foreach token $tokens {
            set dummy [expr {[string index $token 0] eq "-"}]
            set name [string trimleft $token -]
            lassign $dev($name) type w l d g s
            if {$type ne $kind} { error "$name in a row of $kind units" }
            set dw [expr {$l + 0.58}]
            if {$dummy} {
                set west $rail; set east $rail; set gate $rail
            } elseif {$k < $half} {
                set west $s; set east $d; set gate $g
            } else {
                set west $d; set east $s; set gate $g
            }
            lappend placed [list $name $dummy $x $w $l $west $east $gate]
            foreach net [list $west $east] {
                if {$net ne $rail && $net ni $cbnets} { lappend cbnets $net }
            }
            if {!$dummy && $gate ni $canets} { lappend canets $gate }
            set wmax [expr {max($wmax, $w)}]
            set x [expr {$x + $dw + $ugap}]
            incr k
        }
        set xend [expr {$x - $ugap}]
        set cbnets [edgeorder $cbnets low $kind]
        set canets [edgeorder $canets high $kind]
        set cb [channel $cbnets [expr {$yrail2 + $dgap}]]
        set yd [expr {$yrail2 + $dgap + [llength $cbnets] * $ptrack - ($ptrack - $wtrack) + $dgap}]
        if {[llength $cbnets] == 0} { set yd [expr {$yrail2 + 0.5}] }
        set ytop [expr {$yd + $wmax}]
        set ca [channel $canets [expr {$ytop + $ggap}]]
        set landcb {}
        set landca {}
        foreach item $placed {
            lassign $item name dummy x w l west east gate
            incr count
            unit $kind U$count $x $yd $w $l
            set dw [expr {$l + 0.58}]
            set cx [expr {$x + $dw / 2.0}]
            foreach net [list $west $east] sx [list [expr {$x + 0.145}] [expr {$x + $dw - 0.145}]] {
                if {$net eq $rail} {
                    rect metal1 [expr {$sx - 0.115}] [expr {$yrail2 - 0.1}] [expr {$sx + 0.115}] [expr {$yd + 0.1}]
                } else {
                    set yt [dict get $cb $net]
                    rect metal1 [expr {$sx - 0.115}] [expr {$yt + 0.1}] [expr {$sx + 0.115}] [expr {$yd + 0.1}]
                    stripevia $sx [expr {$yt + 0.07}] [expr {$yt + 0.33}]
                    dict lappend landcb $net $sx
                }
            }
            if {$dummy} {
                # gate pad onto the west stripe
                set x2 [expr {max($x + 0.26, $cx - 0.065)}]
                rect metal1 [expr {$x + 0.03}] [expr {$yd + $w - 0.2}] $x2 [expr {$yd + $w + 0.39}]
            } else {
                set yt [dict get $ca $gate]
                rect metal1 [expr {$cx - 0.145}] [expr {$yd + $w + 0.205}] [expr {$cx + 0.145}] [expr {$yt + 0.36}]
                rect via1 [expr {$cx - 0.13}] [expr {$yt + 0.07}] [expr {$cx + 0.13}] [expr {$yt + 0.33}]
                dict lappend landca $gate $cx
            }
        }
        lappend drawnrows [list $cb $landcb $ca $landca]
        tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$xstart - 0.3}] $yrail1 [expr {$xend + 0.3}] $yrail2
        reachspine $rail metal1 $yrail1 $yrail2
        if {$kind eq "n"} {
            # a second p+ strip above the tallest units for the 15 um
            # latch-up rule, on li only so that the gate risers cross it
            tap p [expr {$xstart - 0.3}] [expr {$ytop + 0.8}] [expr {$xend + 0.3}] [expr {$ytop + 1.25}] 0
        }
        if {$kind eq "p"} {
            rect nwell [expr {$xstart - 0.7}] [expr {$yrail1 - 0.4}] [expr {$xend + 0.7}] [expr {$ytop + 0.5}]
        }
        if {[llength $canets]} {
            set ybase [expr {$ytop + $ggap + [llength $canets] * $ptrack - ($ptrack - $wtrack) + $rowgap}]
        } else {
            set ybase [expr {$ytop + 1.0 + $rowgap}]
        }
    } else {
        # resistors: upright segments joined head to head, or one turned
        set x $xstart
        set cbnets {}
        set canets {}
        set placed {}
        set prev {}
        set hmax 0
        foreach name $tokens {
            lassign $rdev($name) w l a b
            if {$kind eq "h"} {
                set bottom [list $a $b]
                lappend placed [list $name $x $w $l $a $b]
                foreach net [list $a $b] { if {$net ni $cbnets} { lappend cbnets $net } }
                set hmax $w
                set x [expr {$x + $l + 4.16 + $rgap}]
                continue
            }
            # the net shared with the previous segment keeps its side
            if {$prev ne ""} {
                lassign $prev ptop pbot
                if {$a eq $ptop || $a eq $pbot} { set shared $a; set other $b } else { set shared $b; set other $a }
                if {$shared eq $ptop} { set top $shared; set bot $other } elseif {$shared eq $pbot} { set bot $shared; set top $other } else {
                    error "$name shares no net with the segment before it"
                }
            } else {
                set bot $a; set top $b
                set next [lindex $tokens 1]
                if {$next ne ""} {
                    lassign $rdev($next) nw nl na nb
                    if {$a eq $na || $a eq $nb} { set top $a; set bot $b }
                }
            }
            lappend placed [list $name $x $w $l $top $bot]
            set prev [list $top $bot]
            set hmax [expr {max($hmax, $l + 4.16)}]
            set x [expr {$x + $w + $rgap}]
        }
        set xend [expr {$x - $rgap}]
        # bridges and the heads that need a track
        set heads {}
        for {set i 0} {$i < [llength $placed]} {incr i} {
            lassign [lindex $placed $i] name xr w l top bot
            if {$kind eq "h"} { continue }
            foreach side {top bot} net [list $top $bot] {
                set bridged 0
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$j < 0 || $j >= [llength $placed]} { continue }
                    lassign [lindex $placed $j] n2 x2 w2 l2 t2 b2
                    if {($side eq "top" && $t2 eq $net) || ($side eq "bot" && $b2 eq $net)} { incr bridged }
                }
                if {$uses($net) > $bridged + 1 && [lsearch -exact $heads $net] < 0} {
                    lappend heads $net
                    if {$side eq "bot"} { lappend cbnets $net } else { lappend canets $net }
                    lappend heads.$net [list $i $side]
                }
            }
        }
        set cb [channel $cbnets [expr {$yrail2 + $dgap}]]
        set yd [expr {$yrail2 + $dgap + [llength $cbnets] * $ptrack - ($ptrack - $wtrack) + $dgap}]
        set ytop [expr {$yd + $hmax}]
        set ca [channel $canets [expr {$ytop + $dgap}]]
        set landcb {}
        set landca {}
        for {set i 0} {$i < [llength $placed]} {incr i} {
            if {$kind eq "h"} {
                lassign [lindex $placed $i] name xr w l a b
                box 0 0 0 0
                magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $name l $l guard 0
                select cell $name
                rotate 90
                select clear
                set len [expr {$l + 4.16}]
                set cy [expr {$yd + $w / 2.0}]
                centre $name [expr {$xr + $len / 2.0}] $cy
                foreach net [list $a $b] hx [list [expr {$xr + 1.08}] [expr {$xr + $len - 1.08}]] {
                    rect metal1 [expr {$hx - 1.0}] [expr {$cy - 0.27}] [expr {$hx + 1.0}] [expr {$cy + 0.27}]
                    set yt [dict get $cb $net]
                    rect metal1 [expr {$hx - 0.15}] [expr {$yt + 0.04}] [expr {$hx + 0.15}] $cy
                    rect via1 [expr {$hx - 0.13}] [expr {$yt + 0.07}] [expr {$hx + 0.13}] [expr {$yt + 0.33}]
                    dict lappend landcb $net $hx
                }
                continue
            }
            lassign [lindex $placed $i] name xr w l top bot
            resistor $name $w $l $xr $yd
            set hx [expr {$xr + $w / 2.0}]
            set len [expr {$l + 4.16}]
            # own met1 over both heads
            rect metal1 [expr {$xr + 0.05}] [expr {$yd + 0.1}] [expr {$xr + $w - 0.05}] [expr {$yd + 2.0}]
            rect metal1 [expr {$xr + 0.05}] [expr {$yd + $len - 2.0}] [expr {$xr + $w - 0.05}] [expr {$yd + $len - 0.1}]
            if {$i + 1 < [llength $placed]} {
                lassign [lindex $placed [expr {$i + 1}]] n2 x2 w2 l2 t2 b2
                if {$t2 eq $top} {
                    rect metal1 $hx [expr {$yd + $len - 1.8}] [expr {$x2 + $w2 / 2.0}] [expr {$yd + $len - 0.3}]
                } elseif {$b2 eq $bot} {
                    rect metal1 $hx [expr {$yd + 0.3}] [expr {$x2 + $w2 / 2.0}] [expr {$yd + 1.8}]
                } else {
                    error "$name and $n2 are not joined"
                }
            }
            foreach side {top bot} net [list $top $bot] {
                if {![info exists heads.$net]} { continue }
                if {[lindex [set heads.$net] 0] ne [list $i $side]} { continue }
                if {$side eq "bot"} {
                    set yt [dict get $cb $net]
                    rect metal1 [expr {$hx - 0.15}] [expr {$yt + 0.04}] [expr {$hx + 0.15}] [expr {$yd + 1.0}]
                    rect via1 [expr {$hx - 0.13}] [expr {$yt + 0.07}] [expr {$hx + 0.13}] [expr {$yt + 0.33}]
                    dict lappend landcb $net $hx
                } else {
                    set yt [dict get $ca $net]
                    rect metal1 [expr {$hx - 0.15}] [expr {$yd + $len - 1.0}] [expr {$hx + 0.15}] [expr {$yt + 0.36}]
                    rect via1 [expr {$hx - 0.13}] [expr {$yt + 0.07}] [expr {$hx + 0.13}] [expr {$yt + 0.33}]
                    dict lappend landca $net $hx
                }
            }
        }
        foreach net [concat $cbnets $canets] { unset -nocomplain heads.$net }
        lappend drawnrows [list $cb $landcb $ca $landca]
        if {[llength $canets]} {
            set ybase [expr {$ytop + $dgap + [llength $canets] * $ptrack - ($ptrack - $wtrack) + $rowgap}]
        } else {
            set ybase [expr {$ytop + $rowgap + 0.5}]
        }
    }
    lappend rowtops $xend
}
set xrows [tcl::mathfunc::max {*}$rowtops]

# -----------------------------------------------------------------------------
# Steering pair in its own well, double ring, Rs and Rd
# -----------------------------------------------------------------------------
# One gencell of 2 + 4 + 4 + 2 fingers: a dummy, Msc, Msh and a dummy. The
# kit's gencell contacts even fingers below the diffusion and odd ones above
# it at L = 0.15, so each device takes a met1 bar on each side and a met3
# drop that joins both. x sits on the even stripes and on the dummies'
# stripes, the drains on the odd stripes of each device.
set wst     [expr {$w1 / $f1}]
set nfst    [expr {2 * $ndum + $f1 + $f2}]
proc fxs {i} { return [expr {$::bx + 0.565 + 0.48 * $i}] }   ;# finger centre
proc sxs {j} { return [expr {$::bx + 0.325 + 0.48 * $j}] }   ;# stripe centre
# the channel of the steering pair and the noise block, top to bottom: the
# bias nets, then vdd, then the steering gates, which vss keeps off the rows
set stnets  {vbn vnr vcm vbp xr vdd hqd hqb vss}
set cbst    [channel [lreverse $stnets] [expr {$ybase + $dgap}]]
set ychtop  [expr {$ybase + $dgap + [llength $stnets] * $ptrack - ($ptrack - $wtrack)}]
set ypr1    [expr {$ychtop + $dgap + 0.3}]                       ;# vss ring, outer edge
set yvr1    [expr {$ypr1 + $wpr + $psgap + 0.2}]                 ;# vdd ring tap
set yw1     [expr {$yvr1 + $wvr + 0.2 + $wellsp}]                ;# nw well
set ynw1    [expr {$yw1 + 0.2}]                                  ;# nw ring tap
set by      [expr {$ynw1 + $wnw + $nwgap + 0.45}]                ;# gencell box
set bx      [expr {$xstart + 6.0}]
set ydiff1  [expr {$by + 0.5}]
set ydiff2  [expr {$ydiff1 + $wst}]
set bw      [expr {($nfst - 1) * 0.48 + 0.77 + 0.36}]
box values [sn $bx]um [sn $by]um [sn $bx]um [sn $by]um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 MST w $wst l $l1 nf $nfst guard 0 topc 1 botc 0
select clear

# fingers: dummies 0 .. ndum-1 and the last ndum, Msc, then Msh
set fsc0 $ndum
set fsh0 [expr {$ndum + $f2}]
set fend [expr {$nfst - $ndum}]
# straps: x below the middle, drains above
set yxs1 [expr {$ydiff1 + 0.4}]
set yxs2 [expr {$ydiff1 + $wst / 2.0 - 0.25}]
set yds1 [expr {$ydiff1 + $wst / 2.0 + 0.25}]
set yds2 [expr {$ydiff2 - 0.4}]
rect metal2 [expr {[sxs 0] - 0.13}] $yxs1 [expr {[sxs $nfst] + 0.13}] $yxs2
for {set j 0} {$j <= $nfst} {incr j} {
    if {$j <= $ndum || $j >= $fend || ($j - $fsc0) % 2 == 0} {
        stripevia [sxs $j] [expr {$yxs1 + 0.06}] [expr {$yxs2 - 0.06}]
    }
}
foreach {net f0 nf} [list dd $fsc0 $f2 hd $fsh0 $f1] {
    set js {}
    for {set j [expr {$f0 + 1}]} {$j < $f0 + $nf} {incr j 2} { lappend js $j }
    rect metal2 [expr {[sxs [lindex $js 0]] - 0.13}] $yds1 [expr {[sxs [lindex $js end]] + 0.13}] $yds2
    foreach j $js { stripevia [sxs $j] [expr {$yds1 + 0.06}] [expr {$yds2 - 0.06}] }
    set dx($net) [expr {[fxs [expr {$f0 + 2}]] - $wexit / 2.0 + 0.13}]
}
# gate bars on the even fingers' pads below the diffusion, and a poly bar
# that joins the odd fingers' lower ends to them, so that no gate metal
# crosses over the drains; a tab below each bar takes the via stack
set ybot1 [expr {$by + 0.065}]
foreach {net f0 nf} [list hqd $fsc0 $f2 hqb $fsh0 $f1] {
    set fl [expr {$f0 + $nf - 1}]
    rect metal1 [expr {[fxs $f0] - 0.145}] $ybot1 [expr {[fxs [expr {$fl - 1}]] + 0.145}] [expr {$ybot1 + 0.23}]
    rect poly [expr {[fxs $f0] - 0.075}] [expr {$ydiff1 - 0.235}] [expr {[fxs $fl] + 0.075}] [expr {$ydiff1 - 0.075}]
    for {set i [expr {$f0 + 1}]} {$i <= $fl} {incr i 2} {
        rect metal1 [expr {[fxs $i] - 0.145}] [expr {$ydiff2 + 0.205}] [expr {[fxs $i] + 0.145}] [expr {$ydiff2 + 0.52}]
    }
    set xb [fxs [expr {$f0 + 1}]]
    rect metal1 [expr {$xb - 0.17}] [expr {$ybot1 - 0.5}] [expr {$xb + 0.17}] [expr {$ybot1 + 0.1}]
    stack13 [expr {$xb - 0.14}] [expr {$ybot1 - 0.45}] [expr {$xb + 0.14}] [expr {$ybot1 - 0.17}]
    set yt [dict get $cbst $net]
    rect metal3 [expr {$xb - 0.165}] [expr {$yt + 0.02}] [expr {$xb + 0.165}] [expr {$ybot1 - 0.145}]
    rect via2 [expr {$xb - 0.14}] [expr {$yt + 0.06}] [expr {$xb + 0.14}] [expr {$yt + 0.34}]
    set gx($net) $xb
}
set ytop1 [expr {$ydiff2 + 0.205}]
# dummies: each gate pad onto its own x stripe
set dummies {}
for {set i 0} {$i < $ndum} {incr i} { lappend dummies $i [expr {$nfst - $ndum + $i}] }
foreach i $dummies {
    set xf [fxs $i]
    set xs [sxs $i]
    if {$i % 2 == 0} {
        rect metal1 [expr {$xs - 0.115}] $ybot1 [expr {$xf + 0.145}] [expr {$ybot1 + 0.23}]
        rect metal1 [expr {$xs - 0.115}] $ybot1 [expr {$xs + 0.115}] [expr {$ydiff1 + 0.1}]
    } else {
        rect metal1 [expr {$xs - 0.115}] $ytop1 [expr {$xf + 0.145}] [expr {$ytop1 + 0.23}]
        rect metal1 [expr {$xs - 0.115}] [expr {$ydiff2 - 0.1}] [expr {$xs + 0.115}] [expr {$ytop1 + 0.23}]
    }
}

# rings: nw (n+ in the pair's well), vdd (n+ in a well ring), vss (p+)
set xnw1 [expr {$bx - $nwgap - $wnw}]
set xnw2 [expr {$bx + $bw + $nwgap + $wnw}]
set ynw2 [expr {$by + $wst + 1.0 + 0.45 + $nwgap + $wnw}]
ring n $xnw1 $ynw1 $xnw2 $ynw2 $wnw
set xw1 [expr {$xnw1 - 0.2}]; set xw2 [expr {$xnw2 + 0.2}]; set yw2 [expr {$ynw2 + 0.2}]
rect nwell $xw1 $yw1 $xw2 $yw2
set xvr1 [expr {$xw1 - $wellsp - $wvr - 0.2}]
set xvr2 [expr {$xw2 + $wellsp + $wvr + 0.2}]
set yvr2 [expr {$yw2 + $wellsp + $wvr + 0.2}]
ring n $xvr1 $yvr1 $xvr2 $yvr2 $wvr
foreach {x1 y1 x2 y2} [list [expr {$xvr1 - 0.2}] [expr {$yvr1 - 0.2}] [expr {$xvr2 + 0.2}] [expr {$yvr1 + $wvr + 0.2}] \
                           [expr {$xvr1 - 0.2}] [expr {$yvr2 - $wvr - 0.2}] [expr {$xvr2 + 0.2}] [expr {$yvr2 + 0.2}] \
                           [expr {$xvr1 - 0.2}] [expr {$yvr1 - 0.2}] [expr {$xvr1 + $wvr + 0.2}] [expr {$yvr2 + 0.2}] \
                           [expr {$xvr2 - $wvr - 0.2}] [expr {$yvr1 - 0.2}] [expr {$xvr2 + 0.2}] [expr {$yvr2 + 0.2}]] {
    rect nwell $x1 $y1 $x2 $y2
}
set xpr1 [expr {$xvr1 - 0.2 - $psgap - $wpr}]
set xpr2 [expr {$xvr2 + 0.2 + $psgap + $wpr}]
set ypr2 [expr {$yvr2 + 0.2 + $psgap + $wpr}]
ring p $xpr1 $ypr1 $xpr2 $ypr2 $wpr

# vdd ring to its track on met3, vss ring straight down on met1
set xv [expr {$xvr1 + $wvr / 2.0}]
stack13 [expr {$xv - 0.14}] [expr {$yvr1 + 0.11}] [expr {$xv + 0.14}] [expr {$yvr1 + 0.39}]
set yt [dict get $cbst vdd]
rect metal3 [expr {$xv - 0.2}] [expr {$yt + 0.02}] [expr {$xv + 0.2}] [expr {$yvr1 + 0.415}]
rect via2 [expr {$xv - 0.14}] [expr {$yt + 0.06}] [expr {$xv + 0.14}] [expr {$yt + 0.34}]
set xs [expr {$xpr1 + $wpr / 2.0}]
set yt [dict get $cbst vss]
rect metal1 [expr {$xs - 0.2}] [expr {$yt + 0.04}] [expr {$xs + 0.2}] [expr {$ypr1 + 0.1}]
rect via1 [expr {$xs - 0.13}] [expr {$yt + 0.07}] [expr {$xs + 0.13}] [expr {$yt + 0.33}]
set landst [dict create hqb [list $gx(hqb)] hqd [list $gx(hqd)] vdd [list $xv] vss [list $xs]]

# -----------------------------------------------------------------------------
# Noise block east of the rings
# -----------------------------------------------------------------------------
# Mcm, Mn in two halves about Mnr, and Rg stand in one nfet row above the
# channel; Mpf with Mpr at its centre is one pfet gencell above them. vn is
# one met2 strap over Mn and Mcm, x a met2 bus west of the row that takes
# Mcm's strap, Mpf's strap and the steering pair's strap, and gn is Mn's top
# poly bar and its met1 pad bar, which ends on Rg's head.
lassign [lindex $noise 0] - wmn lmn fmn
lassign [lindex $noise 2] - wcm lcm fcm
lassign [lindex $noise 3] - wpf lpf fpf mpf
lassign $rgate - wrg lrg
set wmf   [expr {$wmn / $fmn}]                     ;# Mn finger
set wcf   [expr {$wcm / $fcm}]                     ;# Mcm finger
set wpff  [expr {$wpf / $fpf}]                     ;# Mpf finger
set nhalf [expr {$fmn / 2}]                        ;# Mn fingers each side of Mnr
set nfpf  [expr {$fpf * ($mpf + 1)}]               ;# Mpf and Mpr fingers
if {$nfpf % 4 != 2} { error "Mpr cannot sit at the centre of $nfpf fingers" }
set xblk  [expr {$xpr2 + 2.0}]                     ;# Mcm and Mpf west edge
set ytap  [expr {$ychtop + 0.6}]                   ;# nfet row's p+ strip
set ydn   [expr {$ytap + 1.5}]                     ;# nfet diffusions
set xbus  [expr {$xblk - 1.3}]                     ;# x bus, west edge
proc gen {type name x y w l nf} {
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select clear
}
# nfet gencells at L 0.15: stripe and finger centres from the box's west edge
proc nst {x0 j} { return [expr {$x0 + 0.145 + 0.48 * $j}] }
proc nfg {x0 i} { return [expr {$x0 + 0.385 + 0.48 * $i}] }
proc pst {x0 j} { return [expr {$x0 + 0.325 + 0.79 * $j}] }
proc pfg {x0 i} { return [expr {$x0 + 0.72 + 0.79 * $i}] }
if {abs($lmn - 0.15) > 1e-6 || abs($lcm - 0.15) > 1e-6 || abs($lpf - 0.5) > 1e-6} {
    error "the noise block is drawn for Mn and Mcm at L 0.15 and Mpf at L 0.5"
}

# nfet row: Mcm, Mn west half (dummy first), Mnr turned over, Mn east half
# (dummy last), then Rg
set xcm  $xblk
set xml  [expr {$xcm + $fcm * 0.48 + 0.29 + $ugap}]
set xmr0 [expr {$xml + ($nhalf + 1) * 0.48 + 0.29 + $ugap}]
set xmh  [expr {$xmr0 + 0.77 + $ugap}]
set xmend [expr {$xmh + ($nhalf + 1) * 0.48 + 0.29}]
gen n MCM $xcm [expr {$ydn - 0.44}] $wcf $lcm $fcm
gen n MNW $xml [expr {$ydn - 0.44}] $wmf $lmn [expr {$nhalf + 1}]
gen n MNE $xmh [expr {$ydn - 0.44}] $wmf $lmn [expr {$nhalf + 1}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 MNR w $wmf l $lmn nf 1 guard 0 topc 1 botc 0
select cell MNR
upsidedown
select clear
set fnr [expr {$xmr0 + 0.385}]
centre MNR $fnr [expr {$ydn + ($wmf - 0.44 + 0.13) / 2.0}]
tap p $xcm $ytap [expr {$xmend + 0.8}] [expr {$ytap + 0.5}] 0

# straps: vss low and vn high over Mn's diffusion, vn on into Mcm, x high in Mcm
set yss1 [expr {$ydn + 0.03}]; set yss2 [expr {$ydn + 0.41}]
set yvn1 [expr {$ydn + 0.59}]; set yvn2 [expr {$ydn + 0.97}]
set yxc1 [expr {$ydn + $wcf - 1.45}]; set yxc2 [expr {$ydn + $wcf - 0.45}]
if {$wmf < 1.0 - 1e-6} { error "two straps need Mn fingers of at least 1 um" }
set xvss [expr {$xmend + 0.3}]
rect metal2 [expr {[nst $xml 0] - 0.13}] $yss1 [expr {$xvss + 0.3}] $yss2
rect metal2 [expr {[nst $xcm 0] - 0.13}] $yvn1 [expr {[nst $xmh $nhalf] + 0.13}] $yvn2
rect metal2 $xbus $yxc1 [expr {[nst $xcm [expr {$fcm - 1}]] + 0.13}] $yxc2
for {set j 0} {$j <= $fcm} {incr j} {
    if {$j % 2 == 0} {
        stripevia [nst $xcm $j] [expr {$yvn1 + 0.06}] [expr {$yvn2 - 0.06}]
    } else {
        stripevia [nst $xcm $j] [expr {$yxc1 + 0.06}] [expr {$yxc2 - 0.06}]
    }
}
for {set j 0} {$j <= $nhalf + 1} {incr j} {
    # west half: stripes 0 and 1 on vss around the dummy, then vn on the even
    if {$j >= 2 && $j % 2 == 0} {
        stripevia [nst $xml $j] [expr {$yvn1 + 0.06}] [expr {$yvn2 - 0.06}]
    } else {
        stripevia [nst $xml $j] [expr {$yss1 + 0.06}] [expr {$yss2 - 0.06}]
    }
    # east half: vn on the odd stripes, vss on the even and the last
    if {$j % 2 == 1 && $j < $nhalf + 1} {
        stripevia [nst $xmh $j] [expr {$yvn1 + 0.06}] [expr {$yvn2 - 0.06}]
    } else {
        stripevia [nst $xmh $j] [expr {$yss1 + 0.06}] [expr {$yss2 - 0.06}]
    }
}
stripevia [expr {$fnr - 0.24}] [expr {$yss1 + 0.06}] [expr {$yss2 - 0.06}]

# gates: poly bars over the top ends, the top pads' met1 joined into gn and
# vcm; the dummies' bottom pads onto their vss stripes
set ygt1 [expr {$ydn + $wmf + 0.16}]; set ygt2 [expr {$ydn + $wmf + 0.39}]
rect poly [expr {[nfg $xml 1] - 0.075}] [expr {$ydn + $wmf + 0.075}] [expr {[nfg $xml $nhalf] + 0.075}] [expr {$ydn + $wmf + 0.235}]
rect poly [expr {[nfg $xmh 0] - 0.075}] [expr {$ydn + $wmf + 0.075}] [expr {[nfg $xmh [expr {$nhalf - 1}]] + 0.075}] [expr {$ydn + $wmf + 0.235}]
set xrg1 [expr {$xmend + 1.0}]
set lenrg [expr {$lrg + 4.16}]
rect metal1 [expr {[nfg $xml 1] - 0.145}] $ygt1 [expr {$xrg1 + 1.5}] $ygt2
rect metal1 [expr {[nst $xml 0] - 0.115}] [expr {$ydn - 0.39}] [expr {[nfg $xml 0] + 0.145}] [expr {$ydn - 0.16}]
rect metal1 [expr {[nst $xml 0] - 0.115}] [expr {$ydn - 0.39}] [expr {[nst $xml 0] + 0.115}] [expr {$ydn + 0.1}]
set jl [expr {$nhalf + 1}]
# the gate pads that no bar takes, grown to met1's minimum area
foreach {x0 i0 i1} [list $xml 2 $nhalf $xmh 0 [expr {$nhalf - 2}] $xcm 0 [expr {$fcm - 2}]] {
    for {set i $i0} {$i <= $i1} {incr i 2} {
        rect metal1 [expr {[nfg $x0 $i] - 0.145}] [expr {$ydn - 0.5}] [expr {[nfg $x0 $i] + 0.145}] [expr {$ydn - 0.16}]
    }
}
rect metal1 [expr {[nfg $xmh $nhalf] - 0.145}] [expr {$ydn - 0.39}] [expr {[nst $xmh $jl] + 0.115}] [expr {$ydn - 0.16}]
rect metal1 [expr {[nst $xmh $jl] - 0.115}] [expr {$ydn - 0.39}] [expr {[nst $xmh $jl] + 0.115}] [expr {$ydn + 0.1}]
set ycg1 [expr {$ydn + $wcf + 0.16}]; set ycg2 [expr {$ydn + $wcf + 0.39}]
rect poly [expr {[nfg $xcm 0] - 0.075}] [expr {$ydn + $wcf + 0.075}] [expr {[nfg $xcm [expr {$fcm - 1}]] + 0.075}] [expr {$ydn + $wcf + 0.235}]
set xvcm [expr {$xcm - 0.45}]
rect metal1 $xvcm $ycg1 [expr {[nfg $xcm [expr {$fcm - 1}]] + 0.145}] $ycg2
rect metal1 $xvcm [expr {[dict get $cbst vcm] + 0.04}] [expr {$xvcm + 0.3}] $ycg2
rect via1 [expr {$xvcm + 0.02}] [expr {[dict get $cbst vcm] + 0.07}] [expr {$xvcm + 0.28}] [expr {[dict get $cbst vcm] + 0.33}]

# Rg turned, its west head on the gn bar, its east head down to vbn
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $wrg]] [lindex $rgate 0] l $lrg guard 0
select cell [lindex $rgate 0]
rotate 90
select clear
centre [lindex $rgate 0] [expr {$xrg1 + $lenrg / 2.0}] [expr {($ygt1 + $ygt2) / 2.0}]
set xrgv [expr {$xrg1 + $lenrg - 1.08}]
rect metal1 [expr {$xrgv - 0.15}] [expr {[dict get $cbst vbn] + 0.04}] [expr {$xrgv + 0.15}] $ygt2
rect via1 [expr {$xrgv - 0.13}] [expr {[dict get $cbst vbn] + 0.07}] [expr {$xrgv + 0.13}] [expr {[dict get $cbst vbn] + 0.33}]

# Mnr: its pad down to vbn, its drain stripe down to vnr beside the pad
rect metal1 [expr {$fnr - 0.145}] [expr {[dict get $cbst vbn] + 0.04}] [expr {$fnr + 0.145}] [expr {$ydn - 0.16}]
rect via1 [expr {$fnr - 0.13}] [expr {[dict get $cbst vbn] + 0.07}] [expr {$fnr + 0.13}] [expr {[dict get $cbst vbn] + 0.33}]
rect metal1 [expr {$fnr + 0.29}] [expr {[dict get $cbst vnr] + 0.04}] [expr {$fnr + 0.52}] [expr {$ydn + 0.3}]
rect via1 [expr {$fnr + 0.275}] [expr {[dict get $cbst vnr] + 0.07}] [expr {$fnr + 0.535}] [expr {[dict get $cbst vnr] + 0.33}]
rect metal1 [expr {$fnr + 0.275}] [expr {[dict get $cbst vnr] + 0.04}] [expr {$fnr + 0.535}] [expr {[dict get $cbst vnr] + 0.36}]

# vss: the strap's east end down to its track, with the p+ strip on the way
rect metal1 $xvss [expr {[dict get $cbst vss] + 0.04}] [expr {$xvss + 0.3}] $yss2
rect via1 [expr {$xvss + 0.02}] [expr {$yss1 + 0.06}] [expr {$xvss + 0.28}] [expr {$yss2 - 0.06}]
rect via1 [expr {$xvss + 0.02}] [expr {[dict get $cbst vss] + 0.07}] [expr {$xvss + 0.28}] [expr {[dict get $cbst vss] + 0.33}]
rect mcon [expr {$xvss + 0.065}] [expr {$ytap + 0.165}] [expr {$xvss + 0.235}] [expr {$ytap + 0.335}]

# pfet row: Mpf fingers, Mpr's two at the centre, on an n+ vdd rail in one well
set ypb  [expr {$ydn + $wcf + 1.8}]
set ypd1 [expr {$ypb + 0.31}]
set ypd2 [expr {$ypd1 + $wpff}]
gen p MPF $xblk $ypb $wpff $lpf $nfpf
set xpend [expr {$xblk + $nfpf * 0.79 + 0.65}]
set jxr   [expr {$nfpf / 2}]
tap n $xblk [expr {$ypb - 0.7}] $xpend [expr {$ypb - 0.2}]
rect nwell [expr {$xblk - 0.3}] [expr {$ypb - 0.9}] [expr {$xpend + 0.3}] [expr {$ypb + 2.81}]
set yxp1 [expr {$ypd1 + $wpff - 0.8}]; set yxp2 [expr {$ypd1 + $wpff - 0.38}]
rect metal2 $xbus $yxp1 [expr {[pst $xblk [expr {$nfpf - 1}]] + 0.13}] $yxp2
for {set j 0} {$j <= $nfpf} {incr j} {
    set xs [pst $xblk $j]
    if {$j % 2 == 0} {
        rect metal1 [expr {$xs - 0.115}] [expr {$ypb - 0.3}] [expr {$xs + 0.115}] [expr {$ypd1 + 0.1}]
    } elseif {$j == $jxr} {
        stack13 [expr {$xs - 0.14}] [expr {$ypd1 + 0.2}] [expr {$xs + 0.14}] [expr {$ypd1 + 0.48}]
        rect metal3 [expr {$xs - 0.165}] [expr {[dict get $cbst xr] + 0.02}] [expr {$xs + 0.165}] [expr {$ypd1 + 0.505}]
        rect via2 [expr {$xs - 0.14}] [expr {[dict get $cbst xr] + 0.06}] [expr {$xs + 0.14}] [expr {[dict get $cbst xr] + 0.34}]
    } else {
        stripevia $xs [expr {$yxp1 + 0.06}] [expr {$yxp2 - 0.06}]
    }
}
# gate bar over every pad, east to a met3 drop to vbp; rail east to vdd
set ypg1 [expr {$ypd2 + 0.225}]; set ypg2 [expr {$ypd2 + 0.415}]
set xvbp [expr {$xpend + 1.2}]
rect metal1 [expr {[pfg $xblk 0] - 0.17}] $ypg1 [expr {$xvbp + 0.2}] $ypg2
rect metal1 [expr {$xvbp - 0.2}] [expr {$ypg2 - 0.45}] [expr {$xvbp + 0.2}] $ypg2
stack13 [expr {$xvbp - 0.14}] [expr {$ypg2 - 0.4}] [expr {$xvbp + 0.14}] [expr {$ypg2 - 0.12}]
rect metal3 [expr {$xvbp - 0.165}] [expr {[dict get $cbst vbp] + 0.02}] [expr {$xvbp + 0.165}] [expr {$ypg2 - 0.095}]
rect via2 [expr {$xvbp - 0.14}] [expr {[dict get $cbst vbp] + 0.06}] [expr {$xvbp + 0.14}] [expr {[dict get $cbst vbp] + 0.34}]
set xvdd [expr {$xpend + 0.2}]
rect metal1 [expr {$xpend - 0.5}] [expr {$ypb - 0.7}] [expr {$xvdd + 0.3}] [expr {$ypb - 0.2}]
rect metal1 $xvdd [expr {[dict get $cbst vdd] + 0.04}] [expr {$xvdd + 0.3}] [expr {$ypb - 0.2}]
rect via1 [expr {$xvdd + 0.02}] [expr {[dict get $cbst vdd] + 0.07}] [expr {$xvdd + 0.28}] [expr {[dict get $cbst vdd] + 0.33}]

# x bus, and the steering pair's strap east to it over the rings
set yxs [expr {($yxs1 + $yxs2) / 2.0}]
set ybus1 [expr {min($yxc1, $yxs - 0.25)}]
set ybus2 [expr {max($yxp2, $yxs + 0.25)}]
rect metal2 $xbus $ybus1 [expr {$xbus + $wxexit}] $ybus2
rect metal2 [expr {[sxs $nfst] - 0.13}] [expr {$yxs - 0.25}] [expr {$xbus + $wxexit}] [expr {$yxs + 0.25}]

# Mcm's and Mpf's x stripes keep met1 only about the x strap, their other
# stripes only below it, so that no two met1 stripes of x and its
# neighbours face each other; cut once the cell is flat, as for the pair.
# Mcm's cuts end at its diffusion, since li grown past it would come
# within 0.17 um of the gate pads' li.
set blockcuts {}
for {set j 0} {$j <= $fcm} {incr j} {
    if {$j % 2 == 1} {
        lappend blockcuts [list [nst $xcm $j] $ydn [expr {$yxc1 - 0.35}] 0.0 0.1]
    } else {
        lappend blockcuts [list [nst $xcm $j] [expr {$yvn2 + 0.5}] [expr {$ydn + $wcf}] -0.1 0.0]
    }
}
set ypcut [expr {$yxp1 - 0.2}]
for {set j 0} {$j <= $nfpf} {incr j} {
    if {$j % 2 == 1 && $j != $jxr} {
        lappend blockcuts [list [pst $xblk $j] [expr {$ypd1 - 0.05}] $ypcut 0.0 0.1]
        lappend blockcuts [list [pst $xblk $j] [expr {$yxp2 + 0.2}] [expr {$ypd2 + 0.05}] -0.1 0.0]
    } else {
        lappend blockcuts [list [pst $xblk $j] $ypcut [expr {$ypd2 + 0.05}] -0.1 0.0]
    }
}

dict set landst vbn [list $xrgv $fnr]
dict set landst vnr [list [expr {$fnr + 0.405}]]
dict set landst vcm [list [expr {$xvcm + 0.15}]]
dict set landst vbp [list $xvbp]
dict set landst xr  [list [pst $xblk $jxr]]
dict lappend landst vdd [expr {$xvdd + 0.15}]
dict lappend landst vss [expr {$xvss + 0.15}]
lappend drawnrows [list $cbst $landst {} {}]

# Each device's drain stripes keep their met1 and mcons only above the x
# strap, and its source stripes only below it, so that neither strap runs
# over the other net's met1 and no two met1 stripes of the pair face each
# other. The cut halves are erased once the cell is flat.
# Magic writes the mcon cuts centred in what is left of each mcon area, so
# the mcon area is cut back 0.1 um further than the met1.
set ycut [expr {$ydiff1 + 0.35 + 0.36 * round(($wst / 2.0 - 0.35) / 0.36)}]
if {$ycut > $yds1 - 0.1 || $ycut < $yxs2 + 0.1} { error "the cut edge at [format %.3f $ycut] hits a strap's vias" }
set cuts $blockcuts
foreach {f0 nf} [list $fsc0 $f2 $fsh0 $f1] {
    for {set j $f0} {$j <= $f0 + $nf} {incr j} {
        if {($j - $f0) % 2 == 1} {
            lappend cuts [list [sxs $j] [expr {$ydiff1 - 0.05}] $ycut 0.0 0.1]
        } elseif {$ndum == 0 || ($j > $ndum && $j < $fend)} {
            lappend cuts [list [sxs $j] $ycut [expr {$ydiff2 + 0.05}] -0.1 0.0]
        }
    }
}

# Rs over the hot drain and Rd over the dummy drain, north of the rings
set yrs [expr {$ypr2 + $rsgap}]
set xrs [expr {$dx(hd) - 0.2}]
set xrd [expr {$dx(dd) - 1.0}]
lassign $rdev(Rs) wrs lrs
lassign $rdev(Rd) wrd lrd
resistor Rs $wrs $lrs $xrs $yrs
resistor Rd $wrd $lrd $xrd $yrs
set lenrs [expr {$lrs + 4.16}]
foreach {net xr w} [list hd $xrs $wrs dd $xrd $wrd] {
    set xe [expr {$dx($net) - 0.13}]
    rect metal2 $xe $yds1 [expr {$xe + $wexit}] [expr {$yrs + 1.5}]
    rect metal1 [expr {$xr + 0.05}] [expr {$yrs + 0.1}] [expr {$xr + $w - 0.05}] [expr {$yrs + 2.0}]
    rect via1 [expr {$xe + 0.02}] [expr {$yrs + 0.3}] [expr {$xe + $wexit - 0.02}] [expr {$yrs + 1.4}]
    rect metal1 [expr {$xr + 0.05}] [expr {$yrs + $lenrs - 2.0}] [expr {$xr + $w - 0.05}] [expr {$yrs + $lenrs - 0.1}]
}
# Rd's far head west and down to the vss ring
set xv1 [expr {$xrd - 0.6}]
rect metal1 $xv1 [expr {$yrs + $lenrs - 1.5}] [expr {$xrd + 0.3}] [expr {$yrs + $lenrs - 0.3}]
rect metal1 $xv1 [expr {$ypr2 - $wpr}] [expr {$xv1 + 0.4}] [expr {$yrs + $lenrs - 0.3}]
if {$xv1 < $xpr1 + 0.5} { error "Rd's vss drop misses the ring" }

# -----------------------------------------------------------------------------
# Spines, track ends and MIMs
# -----------------------------------------------------------------------------
# A spine for every net that reaches more than one place, a MIM or a port
foreach item $drawnrows {
    foreach chan [lrange $item 0 0] { foreach net [dict keys $chan] { reachspine $net metal2 [dict get $chan $net] [expr {[dict get $chan $net] + $wtrack}] } }
    foreach chan [lrange $item 2 2] { foreach net [dict keys $chan] { reachspine $net metal2 [dict get $chan $net] [expr {[dict get $chan $net] + $wtrack}] } }
}
# The assembled core lands hq and enb on their spines at corevia. enb's
# spine also reaches as low as hq's, so that the hqb line beside it (see
# the spines) sees quiet spines on both sides, as hq's spine does.
foreach {net y1 y2} $corevia { reachspine $net metal3 $y1 $y2 }
set yhq [tcl::mathfunc::min {*}[lmap item $reach(hq) {lindex $item 1}]]
reachspine enb metal3 $yhq $yhq
array set mimnets {}
foreach device $mims { foreach net [lrange $device 3 4] { set mimnets($net) 1 } }
set spinenets {}
foreach net [lsort [array names reach]] {
    if {[llength $reach($net)] > 1 || [info exists mimnets($net)] || $net in $ports} { lappend spinenets $net }
}
# The steering edges keep their spines nearest the rows, between vdd and
# vss, so that no bias spine runs beside them.
set edges {vdd hqd hqb hq vss}
set spinenets [concat $edges [lmap net $spinenets {expr {$net in $edges ? [continue] : $net}}]]
foreach net [array names mimnets] { if {$net ni $spinenets} { error "MIM net $net reaches no spine" } }
set nspine [llength $spinenets]
array set spinex {}
for {set k 0} {$k < $nspine} {incr k} {
    set spinex([lindex $spinenets $k]) [expr {$spines0 - $wspine / 2.0 - $k * $pspine}]
}
set xwest [expr {$spines0 - $nspine * $pspine}]

# tracks from their own spine, or from the rows' west end when they have none
foreach item $drawnrows {
    lassign $item cb landcb ca landca
    foreach chan [list $cb $ca] land [list $landcb $landca] {
        foreach net [dict keys $chan] {
            set y [dict get $chan $net]
            set xs [dict get $land $net]
            set x1 [expr {[info exists spinex($net)] ? $spinex($net) - $wspine / 2.0 : [tcl::mathfunc::min {*}$xs] - 0.25}]
            rect metal2 $x1 $y [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $wtrack}]
        }
    }
}
foreach net $spinenets {
    set x $spinex($net)
    set ys {}
    foreach item $reach($net) {
        lassign $item layer y1 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        lappend ys $y1 $y2
        if {$layer eq "metal2"} {
            rect via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
        } elseif {$layer eq "metal1"} {
            rect metal1 [expr {$x - $wspine / 2.0}] $y1 $xstart $y2
            stack13 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
        }
    }
    set spiney($net) [list [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
}

# MIMs west of the spines, top plate north on met4 and east, bottom plate
# from the gencell's own met4 strip east
set ymim [expr {$ybase - 10.0}]
foreach device $mims {
    lassign $device name w l top bottom
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set b [box values]
    select clear
    set pw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set ph [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    set mx2 [expr {$xwest - $mimgap}]
    set mx1 [expr {$mx2 - $pw}]
    set my2 $ymim
    set my1 [expr {$my2 - $ph}]
    centre $name [expr {($mx1 + $mx2) / 2.0}] [expr {($my1 + $my2) / 2.0}]
    # top plate: met4 from the middle of the plate up and east
    set ys2 [expr {$my2 + 1.0 + $wstrap}]
    rect metal4 [expr {$mx1 + $pw / 2.0 - $wstrap / 2.0}] [expr {$my2 - 2.0}] [expr {$mx1 + $pw / 2.0 + $wstrap / 2.0}] $ys2
    rect metal4 [expr {$mx1 + $pw / 2.0 - $wstrap / 2.0}] [expr {$ys2 - $wstrap}] [expr {$spinex($top) + $wspine / 2.0}] $ys2
    lappend strap($top) [expr {$ys2 - $wstrap}] $ys2
    # bottom plate: the gencell's strip at the plate's east edge
    set yb1 [expr {($my1 + $my2) / 2.0 - $wstrap / 2.0}]
    rect metal4 [expr {$mx2 - 0.5}] $yb1 [expr {$spinex($bottom) + $wspine / 2.0}] [expr {$yb1 + $wstrap}]
    lappend strap($bottom) $yb1 [expr {$yb1 + $wstrap}]
    set ymim [expr {$my1 - $mimsp - 2.0 * $wstrap}]
}
foreach net [array names strap] {
    set x $spinex($net)
    foreach {y1 y2} $strap($net) {
        rect via3 [expr {$x - 0.2}] [expr {$y1 + 0.3}] [expr {$x + 0.2}] [expr {$y2 - 0.3}]
        lassign $spiney($net) s1 s2
        set spiney($net) [list [expr {min($s1, $y1)}] [expr {max($s2, $y2)}]]
    }
}
foreach net $spinenets {
    lassign $spiney($net) y1 y2
    rect metal3 [expr {$spinex($net) - $wspine / 2.0}] $y1 [expr {$spinex($net) + $wspine / 2.0}] $y2
}

# Every bias track between the ends of hq's spine crosses it, and crosses
# the hqb and hqd spines too, whose charges cancel, so hq's is left over at
# each hot edge. An hqb line as wide and long as hq's spine, in en's column
# below en's short spine, gives each of those tracks a crossing of the other
# sign. It takes the highest hqb track along its length, carried west.
lassign $spiney(hq) y1 y2
if {[lindex $spiney(en) 0] < $y2 + 0.3} { error "en's spine leaves no room for the hqb line" }
set xbal $spinex(en)
rect metal3 [expr {$xbal - $wspine / 2.0}] $y1 [expr {$xbal + $wspine / 2.0}] $y2
set ybal {}
foreach item $reach(hqb) {
    lassign $item layer t1 t2
    if {$layer eq "metal2" && $t1 > $y1 && $t2 < $y2} { lappend ybal $t1 }
}
if {![llength $ybal]} { error "no hqb track between the ends of hq's spine" }
set ybal [tcl::mathfunc::max {*}$ybal]
rect metal2 [expr {$xbal - $wspine / 2.0}] $ybal [expr {$spinex(hqb) - $wspine / 2.0}] [expr {$ybal + $wtrack}]
rect via2 [expr {$xbal - 0.14}] [expr {$ybal + 0.06}] [expr {$xbal + 0.14}] [expr {$ybal + 0.34}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
foreach net {hq en enb vdd vss} {
    lassign $spiney($net) y1 y2
    port $net metal3 [expr {$spinex($net) - $wspine / 2.0}] [expr {$y2 - 1.0}] [expr {$spinex($net) + $wspine / 2.0}] $y2
}
port inj metal1 [expr {$xrs + 0.05}] [expr {$yrs + $lenrs - 2.0}] [expr {$xrs + $wrs - 0.05}] [expr {$yrs + $lenrs - 0.1}]
port nw metal1 $xnw1 $ynw1 [expr {$xnw1 + $wnw}] $ynw2

# -----------------------------------------------------------------------------
# One flat cell, noise_inj, to GDS
# -----------------------------------------------------------------------------
puts "noise_inj: [llength $rows] rows, $count units, $nspine spines, steering gencell at [format {%.3f %.3f} $bx $by]"
flatten noise_inj
load noise_inj
foreach item $cuts {
    lassign $item x y1 y2 d1 d2
    box values [sn [expr {$x - 0.14}]]um [sn [expr {$y1 + $d1}]]um [sn [expr {$x + 0.14}]]um [sn [expr {$y2 + $d2}]]um
    erase mcon
    box values [sn [expr {$x - 0.14}]]um [sn $y1]um [sn [expr {$x + 0.14}]]um [sn $y2]um
    erase metal1
    box values [sn [expr {$x - 0.085}]]um [sn [expr {$y1 + $d1}]]um [sn [expr {$x + 0.085}]]um [sn [expr {$y2 + $d2}]]um
    paint li
    if {$d1 < 0} { set band [list [expr {$y1 + $d1}] $y1] } else { set band [list $y2 [expr {$y2 + $d2}]] }
    box values [sn [expr {$x - 0.115}]]um [sn [lindex $band 0]]um [sn [expr {$x + 0.115}]]um [sn [lindex $band 1]]um
    paint metal1
}
select top cell
set bb [box values]
puts "noise_inj: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
drc_report noise_inj
gds write noise_inj.gds
quit -noprompt
