# =============================================================================
# mode_ctl.tcl    Mode gates: Dicke, hot and ext NANDs, enable buffers
# =============================================================================
# One row of thirteen gate columns, nfets below and pfets above in one
# n-well, each column a single nf = 1 nfet and pfet sharing one gate net.
# The gate pads face a channel between the rows, where a met1 riser joins
# each column's two pads and five met2 tracks carry the inputs and the
# internal nodes nd, nh, enb and nx to their gates. Every output crosses the
# channel on one met3 drop at its own column, so dq, hq, xq, enq and enb each
# carry a single short line. Series nfets of the NANDs sit side by side and
# meet on met1 bridges; the parallel pfets meet on met2 straps in the pfet
# row. The ext gate stands east of the enable buffers so that the columns
# west of it keep their places.

# -----------------------------------------------------------------------------
# Sizes to retune
# -----------------------------------------------------------------------------
# one line a column, west to east: gate net, nfet {name W west east}, pfet
# {name W west east}; W in um, L 0.15 and nf 1 throughout
set columns {
    {dicke {ND1 2.0 nd  xd } {PD1 2.0 nd  vdd}}
    {en    {ND2 2.0 xd  vss} {PD2 2.0 vdd nd }}
    {nd    {ND3 2.0 vss dq } {PD3 4.0 vdd dq }}
    {hot   {NH1 3.0 nh  xh1} {PH2 2.0 nh  vdd}}
    {dicke {NH2 3.0 xh1 xh2} {PH1 2.0 vdd nh }}
    {en    {NH3 3.0 xh2 vss} {PH3 2.0 nh  vdd}}
    {nh    {NH4 1.0 vss hq } {PH4 2.0 vdd hq }}
    {en    {NE1 2.0 vss enb} {PE1 4.0 vdd enb}}
    {enb   {NE2 2.0 vss enq} {PE2 4.0 vdd enq}}
    {ext   {NX1 3.0 nx  xx1} {PX2 2.0 nx  vdd}}
    {dicke {NX2 3.0 xx1 xx2} {PX1 2.0 vdd nx }}
    {en    {NX3 3.0 xx2 vss} {PX3 2.0 nx  vdd}}
    {nx    {NX4 1.0 vss xq } {PX4 2.0 vdd xq }}
}
set pitch    1.40    ;# column pitch

# -----------------------------------------------------------------------------
# Drawing constants, um
# -----------------------------------------------------------------------------
set lg       0.15    ;# gate length (the gencell offsets below hold for 0.15 only)
set sd       0.22    ;# gate centre to a source or drain stripe
set hdiff    0.365   ;# half the diffusion width of an nf = 1 gencell
set hrail    0.60    ;# vss and vdd tap rails
set rgap     0.50    ;# rail to the nearest diffusion
set wtrack   0.40    ;# met2 channel track
set strack   0.30    ;# space between tracks
set tgap     0.25    ;# nfet diffusion to the first track
set pgap     0.45    ;# last track to the pfet diffusion
set wriser   0.32    ;# met1 gate riser
set wdrop    0.40    ;# met3 output drop
set cut      0.28    ;# via1 and via2 stacks on a stripe
set edge     1.00    ;# outer gate centre to the cell edge
set tracks   {dicke en hot ext {nd nh enb nx}}

# the drop nets: outputs and the three NAND nodes, each on one column stripe
set drops    {nd dq nh hq enb enq nx xq}

set wnmax 0.0
set wpmax 0.0
set names {}
foreach column $columns {
    lassign $column gate nfet pfet
    foreach device [list $nfet $pfet] {
        lassign $device name w
        if {$w < 0.75} { error "$name: under 0.75 um leaves no room for the stripe stacks" }
        lappend names $name
    }
    set wnmax [expr {max($wnmax, [lindex $nfet 1])}]
    set wpmax [expr {max($wpmax, [lindex $pfet 1])}]
}
set schematic {ND1 ND2 ND3 NH1 NH2 NH3 NH4 NE1 NE2 NX1 NX2 NX3 NX4
               PD1 PD2 PD3 PH1 PH2 PH3 PH4 PE1 PE2 PX1 PX2 PX3 PX4}
if {[lsort $names] ne [lsort $schematic]} {
    error "the columns do not hold the [llength $schematic] devices of the schematic once each"
}
if {$lg != 0.15} { error "the stripe and pad offsets are drawn for L = 0.15 only" }
if {$pitch - 2 * $sd - $wdrop < 0.40} { error "pitch $pitch leaves under 0.4 um between neighbouring drops" }
if {$pitch - 2 * $hdiff < 0.40} { error "pitch $pitch leaves under 0.4 um between diffusions" }

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# a tap rail on li and met1, p+ (psd, psc) or n+ (nsd, nsc)
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    set c [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
    rect mcon  [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
}
# an nf = 1 gencell with its diffusion from cx - hdiff to cx + hdiff and up
# from y. nfets get the gate pad on top (0.13 um poly cap below), pfets at
# the bottom (the gencell's well 0.5 um below and 0.18 um beside the
# diffusion), so both pads face the channel.
proc fet {type name cx y w} {
    if {$type eq "nfet"} {
        set x [expr {$cx - $::hdiff}]
        set y [expr {$y - 0.13}]
        set pads {topc 1 botc 0}
    } else {
        set x [expr {$cx - $::hdiff - 0.18}]
        set y [expr {$y - 0.5}]
        set pads {topc 0 botc 1}
    }
    box values [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $::lg nf 1 guard 0 {*}$pads
    select clear
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# rows from the bottom: vss rail, nfets (tops aligned), channel, pfets
# (bottoms aligned), vdd rail
set ncol    [llength $columns]
set yvss1   0.0
set yvss2   $hrail
set yn2     [expr {$yvss2 + $rgap + $wnmax}]                 ;# nfet diffusion tops
set ytrack1 [expr {$yn2 + $tgap}]
set ntrack  [llength $tracks]
set yp1     [expr {$ytrack1 + $ntrack * $wtrack + ($ntrack - 1) * $strack + $pgap}]   ;# pfet bottoms
set yvdd1   [expr {$yp1 + $wpmax + $rgap}]
set yvdd2   [expr {$yvdd1 + $hrail}]
set ywell1  [expr {$yp1 - 0.6}]
set ywell2  [expr {$yvdd2 + 0.3}]
set ystackn [expr {$yn2 - 0.5 - $cut / 2.0}]                  ;# stripe stacks, nfet row
set ystackp [expr {$yp1 + 0.5 - $cut / 2.0}]                  ;# and pfet row
proc colx {k} { return [expr {$k * $::pitch}] }               ;# k = 0 .. ncol - 1
proc tracky {t} { return [expr {$::ytrack1 + $t * ($::wtrack + $::strack)}] }
set xw      [expr {[colx 0] - $edge}]
set xe      [expr {[colx [expr {$ncol - 1}]] + $edge}]

load mode_ctl_build
box 0 0 0 0

# -----------------------------------------------------------------------------
# Devices, stripes to the rails
# -----------------------------------------------------------------------------
# stripes(net) collects {row x} of every stripe that is not a rail
array set stripes {}
for {set k 0} {$k < $ncol} {incr k} {
    lassign [lindex $columns $k] gate nfet pfet
    set cx [colx $k]
    lassign $nfet name wn west east
    fet nfet $name $cx [expr {$yn2 - $wn}] $wn
    foreach net [list $west $east] x [list [expr {$cx - $sd}] [expr {$cx + $sd}]] {
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.115}] $yvss2 [expr {$x + 0.115}] [expr {$yn2 - $wn + 0.1}]
        } elseif {$net eq "vdd"} {
            error "$name: an nfet stripe on vdd"
        } else {
            lappend stripes($net) [list n $x $wn]
        }
    }
    lassign $pfet name wp west east
    fet pfet $name $cx $yp1 $wp
    foreach net [list $west $east] x [list [expr {$cx - $sd}] [expr {$cx + $sd}]] {
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.115}] [expr {$yp1 + $wp - 0.1}] [expr {$x + 0.115}] $yvdd1
        } elseif {$net eq "vss"} {
            error "$name: a pfet stripe on vss"
        } else {
            lappend stripes($net) [list p $x $wp]
        }
    }
}
rect nwell [expr {$xw + 0.2}] $ywell1 [expr {$xe - 0.2}] $ywell2

# -----------------------------------------------------------------------------
# Series nodes and parallel drains
# -----------------------------------------------------------------------------
# A net on two neighbouring nfet stripes gets a met1 bridge near the shorter
# device's bottom; a net on several pfet stripes a met2 strap at the stack
# height. Every other net is on one stripe a row, which the drops join.
array set dropx {}
foreach net [array names stripes] {
    set nx {}
    set px {}
    set wmin 99
    foreach item $stripes($net) {
        lassign $item row x w
        if {$row eq "n"} { lappend nx $x; set wmin [expr {min($wmin, $w)}] } else { lappend px $x }
    }
    set nx [lsort -real $nx]
    set px [lsort -real $px]
    if {[llength $nx] == 2} {
        lassign $nx x1 x2
        if {abs($x2 - $x1 - ($pitch - 2 * $sd)) > 0.001} { error "$net: its nfet stripes are not neighbours" }
        set yb [expr {$yn2 - $wmin + 0.1}]
        rect metal1 [expr {$x1 - 0.115}] $yb [expr {$x2 + 0.115}] [expr {$yb + 0.3}]
    }
    if {[llength $px] > 1} {
        rect metal2 [expr {[lindex $px 0] - $cut / 2.0}] [expr {$ystackp - 0.045}] \
            [expr {[lindex $px end] + $cut / 2.0}] [expr {$ystackp + $cut + 0.045}]
        foreach x $px {
            rect metal1 [expr {$x - $cut / 2.0}] [expr {$ystackp - 0.03}] [expr {$x + $cut / 2.0}] [expr {$ystackp + $cut + 0.03}]
            rect via1 [expr {$x - $cut / 2.0}] $ystackp [expr {$x + $cut / 2.0}] [expr {$ystackp + $cut}]
        }
    }
    if {[lsearch $drops $net] >= 0} {
        set common {}
        foreach x $nx {
            if {[lsearch -real $px $x] >= 0} { lappend common $x }
        }
        if {[llength $common] != 1} { error "$net: no single column carries it in both rows" }
        set dropx($net) [lindex $common 0]
    } elseif {[llength $nx] != 2 || [llength $px] != 0} {
        error "$net: a series node must sit on two neighbouring nfet stripes only"
    }
}
foreach net $drops {
    if {![info exists dropx($net)]} { error "$net has no drop" }
}

# -----------------------------------------------------------------------------
# Output drops, met3 from the nfet stripe to the pfet stripe
# -----------------------------------------------------------------------------
foreach net $drops {
    set x $dropx($net)
    stack13 [expr {$x - $cut / 2.0}] $ystackn [expr {$x + $cut / 2.0}] [expr {$ystackn + $cut}]
    stack13 [expr {$x - $cut / 2.0}] $ystackp [expr {$x + $cut / 2.0}] [expr {$ystackp + $cut}]
    rect metal3 [expr {$x - $wdrop / 2.0}] [expr {$ystackn - 0.025}] [expr {$x + $wdrop / 2.0}] [expr {$ystackp + $cut + 0.025}]
}

# -----------------------------------------------------------------------------
# Channel: gate risers and met2 tracks
# -----------------------------------------------------------------------------
# Each riser runs from the nfet pad (met1 0.16 to 0.39 um above the
# diffusion) to the pfet pad (0.205 to 0.435 um below it). A track starts at
# the west edge for an input, or at its drop for an internal node, and ends
# past the last gate that it feeds, landing by via1 on those gates only.
for {set k 0} {$k < $ncol} {incr k} {
    set cx [colx $k]
    rect metal1 [expr {$cx - $wriser / 2.0}] [expr {$yn2 + 0.16}] [expr {$cx + $wriser / 2.0}] [expr {$yp1 - 0.205}]
}
for {set t 0} {$t < $ntrack} {incr t} {
    set y1 [tracky $t]
    set y2 [expr {$y1 + $wtrack}]
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach net [lindex $tracks $t] {
        set gates {}
        for {set k 0} {$k < $ncol} {incr k} {
            if {[lindex $columns $k 0] eq $net} { lappend gates [colx $k] }
        }
        if {[llength $gates] == 0} { error "track $net feeds no gate" }
        if {[info exists dropx($net)]} {
            set x1 [expr {$dropx($net) - $wdrop / 2.0}]
            rect via2 [expr {$dropx($net) - $cut / 2.0}] [expr {$yc - $cut / 2.0}] [expr {$dropx($net) + $cut / 2.0}] [expr {$yc + $cut / 2.0}]
        } else {
            set x1 $xw
            port $net metal2 $xw $y1 [expr {$xw + 0.5}] $y2
        }
        rect metal2 $x1 $y1 [expr {[lindex $gates end] + $wriser / 2.0 + 0.05}] $y2
        foreach x $gates {
            rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        }
    }
}

# -----------------------------------------------------------------------------
# Rails: p+ taps on vss under the nfets, n+ taps on vdd over the pfets
# -----------------------------------------------------------------------------
tap p $xw $yvss1 $xe $yvss2
tap n [expr {$xw + 0.6}] $yvdd1 [expr {$xe - 0.6}] $yvdd2

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
port vss metal1 $xw $yvss1 [expr {$xw + 1.0}] $yvss2
port vdd metal1 [expr {$xw + 0.6}] $yvdd1 [expr {$xw + 1.6}] $yvdd2
foreach net {dq hq xq enq enb} {
    set x $dropx($net)
    port $net metal3 [expr {$x - $wdrop / 2.0}] [expr {$ystackp - 0.025}] [expr {$x + $wdrop / 2.0}] [expr {$ystackp + $cut + 0.025}]
}

# -----------------------------------------------------------------------------
# One flat cell, mode_ctl, to GDS
# -----------------------------------------------------------------------------
flatten mode_ctl
load mode_ctl
select top cell
set bb [box values]
puts "mode_ctl: $ncol columns at $pitch um, rows at y = [format %.3f $yn2] and [format %.3f $yp1] um"
puts "mode_ctl: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
drc_report mode_ctl
gds write mode_ctl.gds
quit -noprompt
