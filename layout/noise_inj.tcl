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
# Helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# A channel with an edge's track beside a bias track is reordered: edges at
# the rail's end of the tracks below a row and at the top of the gate
# tracks, with the quiet nets between them and the rest. A p row takes the
# edges in the other order, so that su, beside them in two rows, sees hqb in
# one and hqd in the other and their charges cancel.
proc edgeorder {nets end kind} {
    set exposed 0
    foreach prev [linsert $nets 0 {}] net $nets next [lrange $nets 1 end] {
        if {$net ni $::steering} { continue }
        foreach side [list $prev $next] { if {$side ni [concat {{}} $::steering $::quiet]} { set exposed 1 } }
    }
    if {!$exposed} { return $nets }
    set edge [lmap net $nets {expr {$net in $::steering ? $net : [continue]}}]
    set calm [lmap net $::quiet {expr {$net in $nets ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $::steering || $net in $::quiet ? [continue] : $net}}]
    if {$kind eq "p"} { set edge [lreverse $edge] }
    if {$end eq "low"} { return [concat $edge $calm $rest] }
    return [concat $rest [lreverse $calm] $edge]
}

# -----------------------------------------------------------------------------
# Checks against the schematic
# -----------------------------------------------------------------------------
# Every device of xschem/noise_inj.sch must be in the tables above with the
# same W, L, nf and m, and the rows must hold nf * m units of each MOS.
foreach device $mos { dict set drawn [lindex $device 0] [lrange $device 2 5] }
foreach device [concat $noise [list $rgate]] { dict set drawn [lindex $device 0] [lrange $device 1 end] }
foreach device $res { dict set drawn [lindex $device 0] [lrange $device 1 2] }
foreach device $mims { dict set drawn [lindex $device 0] [concat [lrange $device 1 2] 1] }
foreach {name w l nf} $steer { dict set drawn $name [list $w $l $nf 1] }
schematic_check [file join [file dirname [file normalize [info script]]] .. xschem noise_inj.sch] $drawn
foreach device [concat $mos $res] { set units([lindex $device 0]) 0 }
foreach row $rows { foreach token [lindex $row 1] { if {[string index $token 0] ne "-"} { incr units($token) } } }
foreach device $mos {
    lassign $device name - w l nf m
    if {$units($name) != $nf * $m} { error "$name: the rows hold $units($name) units, not $nf x $m" }
    if {$w / $nf < 0.42} { error "$name: a unit under 0.42 um" }
}
foreach name [lmap device $res {lindex $device 0}] {
    if {$name ni {Rs Rd} && $units($name) != 1} { error "$name is not in the rows once" }
}
if {$ptrack - $wtrack < 0.28} { error "tracks closer than 0.28 um" }
if {$pspine - $wspine < 0.30} { error "spines closer than met3's 0.3 um" }

# -----------------------------------------------------------------------------
# Rows of devices and resistors
# -----------------------------------------------------------------------------
load noise_inj_build
box 0 0 0 0
# every terminal of every net, to tell a bridge that needs no track
foreach device $mos {
    lassign $device name type w l nf m d g s
    dict set dev $name [list $type [expr {$w / $nf}] $l $d $g $s]
    foreach net [list $d $g $s] { dict incr uses $net [expr {$nf * $m}] }
}
foreach device $res { dict set rdev [lindex $device 0] [lrange $device 1 4] }
foreach device [concat $res $mims] { foreach net [lrange $device 3 4] { dict incr uses $net } }
foreach net $ports { dict incr uses $net }
dict incr uses x 2; dict incr uses hqb; dict incr uses hqd

set spines0 0.0                                  ;# east edge of the spine region
set xstart  [expr {$spines0 + $xrow}]
set ybase   0.0
set count   0
foreach row $rows {
    lassign $row kind tokens
    switch $kind {
        n - p { set ybase [unitrow $kind $tokens $dev $xstart $ybase edgeorder U[incr count [llength $tokens]]_] }
        r { set ybase [chainrow $tokens $rdev $uses $xstart $ybase] }
        h { set ybase [turnedrow $tokens $rdev $xstart $ybase] }
    }
}

# -----------------------------------------------------------------------------
# Steering pair in its own well, double ring, Rs and Rd
# -----------------------------------------------------------------------------
# One gencell of 2 + 4 + 4 + 2 fingers: a dummy, Msc, Msh and a dummy. The
# kit's gencell contacts even fingers below the diffusion and odd ones above
# it at L = 0.15, so each device takes a met1 bar on each side and a met3
# drop that joins both. x sits on the even stripes and on the dummies'
# stripes, the drains on the odd stripes of each device.
lassign $steer - w1 l1 f1 - - - f2
set wst     [expr {$w1 / $f1}]
set nfst    [expr {2 * $ndum + $f1 + $f2}]
proc fxs {i} { return [expr {$::bx + 0.565 + 0.48 * $i}] }   ;# finger centre
proc sxs {j} { return [expr {$::bx + 0.325 + 0.48 * $j}] }   ;# stripe centre
# the channel of the steering pair and the noise block, top to bottom: the
# bias nets, then vdd, then the steering gates, which vss keeps off the rows
set stnets  {vbn vnr vcm vbp xr vdd hqd hqb vss}
set cbst    [channel [lreverse $stnets] [expr {$ybase + $dgap}]]
set ychtop  [expr {$ybase + $dgap + [span [llength $stnets]]}]
set ypr1    [expr {$ychtop + $dgap + 0.3}]                       ;# vss ring, outer edge
set yvr1    [expr {$ypr1 + $wpr + $psgap + 0.2}]                 ;# vdd ring tap
set yw1     [expr {$yvr1 + $wvr + 0.2 + $wellsp}]                ;# nw well
set ynw1    [expr {$yw1 + 0.2}]                                  ;# nw ring tap
set by      [expr {$ynw1 + $wnw + $nwgap + 0.45}]                ;# gencell box
set bx      [expr {$xstart + 6.0}]
set ydiff1  [expr {$by + 0.5}]
set ydiff2  [expr {$ydiff1 + $wst}]
set bw      [expr {($nfst - 1) * 0.48 + 0.77 + 0.36}]
mosfet p MST $bx $by $wst $l1 $nfst

# fingers: dummies 0 .. ndum-1 and the last ndum, Msc, then Msh
set fsc0 $ndum
set fsh0 [expr {$ndum + $f2}]
set fend [expr {$nfst - $ndum}]
# straps: x below the middle, drains above
set yxs1 [expr {$ydiff1 + 0.4}];               set yxs2 [expr {$ydiff1 + $wst / 2.0 - 0.25}]
set yds1 [expr {$ydiff1 + $wst / 2.0 + 0.25}]; set yds2 [expr {$ydiff2 - 0.4}]
m2strap $yxs1 $yxs2 [lmap j [range 0 $nfst] {expr {$j <= $ndum || $j >= $fend || ($j - $fsc0) % 2 == 0 ? [sxs $j] : [continue]}}]
# Each device's drain stripes keep their met1 and mcons only above the x
# strap, and its source stripes only below it, so that neither strap runs
# over the other net's met1 and no two met1 stripes of the pair face each
# other. The cut halves are erased once the cell is flat.
set ycut [expr {$ydiff1 + 0.35 + 0.36 * round(($wst / 2.0 - 0.35) / 0.36)}]
if {$ycut > $yds1 - 0.1 || $ycut < $yxs2 + 0.1} { error "the cut edge at [format %.3f $ycut] hits a strap's vias" }
set cuts {}
foreach {net f0 nf} [list dd $fsc0 $f2 hd $fsh0 $f1] {
    set drains [lmap j [range [expr {$f0 + 1}] [expr {$f0 + $nf - 1}] 2] {sxs $j}]
    m2strap $yds1 $yds2 $drains
    set dx($net) [expr {[fxs [expr {$f0 + 2}]] - $wexit / 2.0 + 0.13}]
    foreach x $drains { lappend cuts [list $x [expr {$ydiff1 - 0.05}] $ycut 0.0 0.1] }
    foreach j [range $f0 [expr {$f0 + $nf}] 2] {
        if {$ndum == 0 || ($j > $ndum && $j < $fend)} { lappend cuts [list [sxs $j] $ycut [expr {$ydiff2 + 0.05}] -0.1 0.0] }
    }
}
# gate bars on the even fingers' pads below the diffusion, and a poly bar
# that joins the odd fingers' lower ends to them, so that no gate metal
# crosses over the drains; a tab below each bar takes the via stack
set ybot1 [expr {$by + 0.065}]
foreach {net f0 nf} [list hqd $fsc0 $f2 hqb $fsh0 $f1] {
    set fl [expr {$f0 + $nf - 1}]
    set xb [fxs [expr {$f0 + 1}]]
    rect metal1 [expr {[fxs $f0] - 0.145}] $ybot1 [expr {[fxs [expr {$fl - 1}]] + 0.145}] [expr {$ybot1 + 0.23}]
    rect poly [expr {[fxs $f0] - 0.075}] [expr {$ydiff1 - 0.235}] [expr {[fxs $fl] + 0.075}] [expr {$ydiff1 - 0.075}]
    foreach i [range [expr {$f0 + 1}] $fl 2] {
        rect metal1 [expr {[fxs $i] - 0.145}] [expr {$ydiff2 + 0.205}] [expr {[fxs $i] + 0.145}] [expr {$ydiff2 + 0.52}]
    }
    rect metal1 [expr {$xb - 0.17}] [expr {$ybot1 - 0.5}] [expr {$xb + 0.17}] [expr {$ybot1 + 0.1}]
    land $cbst $net $xb 0.165 [expr {$ybot1 - 0.45}] metal3
}
# dummies: each gate pad onto its own x stripe
foreach i [concat [range 0 [expr {$ndum - 1}]] [range $fend [expr {$nfst - 1}]]] {
    padtie [sxs $i] [fxs $i] [expr {$i % 2 ? $ydiff2 + 0.205 : $ybot1}] [expr {$i % 2 ? $ydiff2 - 0.1 : $ydiff1 + 0.1}]
}

# rings: nw (n+ in the pair's well), vdd (n+ in a well ring), vss (p+)
set xnw1 [expr {$bx - $nwgap - $wnw}]
set xnw2 [expr {$bx + $bw + $nwgap + $wnw}]
set ynw2 [expr {$by + $wst + 1.0 + 0.45 + $nwgap + $wnw}]
frame {tapstrip n} $xnw1 $ynw1 $xnw2 $ynw2 $wnw
rect nwell [expr {$xnw1 - 0.2}] $yw1 [expr {$xnw2 + 0.2}] [expr {$ynw2 + 0.2}]
set xvr1 [expr {$xnw1 - 0.2 - $wellsp - $wvr - 0.2}]
set xvr2 [expr {$xnw2 + 0.2 + $wellsp + $wvr + 0.2}]
set yvr2 [expr {$ynw2 + 0.2 + $wellsp + $wvr + 0.2}]
frame {tapstrip n} $xvr1 $yvr1 $xvr2 $yvr2 $wvr
frame {rect nwell} [expr {$xvr1 - 0.2}] [expr {$yvr1 - 0.2}] [expr {$xvr2 + 0.2}] [expr {$yvr2 + 0.2}] [expr {$wvr + 0.4}]
set xpr1 [expr {$xvr1 - 0.2 - $psgap - $wpr}]
set xpr2 [expr {$xvr2 + 0.2 + $psgap + $wpr}]
set ypr2 [expr {$yvr2 + 0.2 + $psgap + $wpr}]
frame {tapstrip p} $xpr1 $ypr1 $xpr2 $ypr2 $wpr
# vdd ring to its track on met3, vss ring straight down on met1
land $cbst vdd [expr {$xvr1 + $wvr / 2.0}] 0.2 [expr {$yvr1 + 0.11}] metal3
land $cbst vss [expr {$xpr1 + $wpr / 2.0}] 0.2 [expr {$ypr1 + 0.1}]

# Rs over the hot drain and Rd over the dummy drain, north of the rings
set yrs [expr {$ypr2 + $rsgap}]
foreach {name net shift} {Rs hd 0.2 Rd dd 1.0} {
    lassign [dict get $rdev $name] w l
    set xres($name) [expr {$dx($net) - $shift}]
    polyres $name $w $l $xres($name) $yrs
    set far($name) [resheads $xres($name) $w $yrs [expr {$l + 4.16}]]
    set xe [expr {$dx($net) - 0.13}]
    rect metal2 $xe $yds1 [expr {$xe + $wexit}] [expr {$yrs + 1.5}]
    rect via1 [expr {$xe + 0.02}] [expr {$yrs + 0.3}] [expr {$xe + $wexit - 0.02}] [expr {$yrs + 1.4}]
}
# Rd's far head west and down to the vss ring
set xv1 [expr {$xres(Rd) - 0.6}]
set yrd [expr {$yrs + ([lindex [dict get $rdev Rd] 1] + 4.16)}]   ;# Rd's far end
rect metal1 $xv1 [expr {$yrd - 1.5}] [expr {$xres(Rd) + 0.3}] [expr {$yrd - 0.3}]
rect metal1 $xv1 [expr {$ypr2 - $wpr}] [expr {$xv1 + 0.4}] [expr {$yrd - 0.3}]
if {$xv1 < $xpr1 + 0.5} { error "Rd's vss drop misses the ring" }

# -----------------------------------------------------------------------------
# Noise block east of the rings
# -----------------------------------------------------------------------------
# Mcm, Mn in two halves about Mnr, and Rg stand in one nfet row above the
# channel; Mpf with Mpr at its centre is one pfet gencell above them. vn is
# one met2 strap over Mn and Mcm, x a met2 bus west of the row that takes
# Mcm's strap, Mpf's strap and the steering pair's strap, and gn is Mn's top
# poly bar and its met1 pad bar, which ends on Rg's head.
lassign [lsearch -inline -index 0 $noise Mn] - wmn lmn fmn
lassign [lsearch -inline -index 0 $noise Mcm] - wcm lcm fcm
lassign [lsearch -inline -index 0 $noise Mpf] - wpf lpf fpf mpf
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
# nfet gencells at L 0.15 and pfet gencells at L 0.5: stripe and finger
# centres from the box's west edge
proc nst {x0 j} { return [expr {$x0 + 0.145 + 0.48 * $j}] }
proc nfg {x0 i} { return [expr {$x0 + 0.385 + 0.48 * $i}] }
proc pst {x0 j} { return [expr {$x0 + 0.325 + 0.79 * $j}] }
proc pfg {x0 i} { return [expr {$x0 + 0.72 + 0.79 * $i}] }
if {abs($lmn - 0.15) > 1e-6 || abs($lcm - 0.15) > 1e-6 || abs($lpf - 0.5) > 1e-6} {
    error "the noise block is drawn for Mn and Mcm at L 0.15 and Mpf at L 0.5"
}

# nfet row: Mcm, Mn west half (dummy first), Mnr turned over, Mn east half
# (dummy last), then Rg
set xml   [expr {$xblk + $fcm * 0.48 + 0.29 + $ugap}]
set xmr0  [expr {$xml + ($nhalf + 1) * 0.48 + 0.29 + $ugap}]
set xmh   [expr {$xmr0 + 0.77 + $ugap}]
set xmend [expr {$xmh + ($nhalf + 1) * 0.48 + 0.29}]
set fnr   [expr {$xmr0 + 0.385}]
mosfet n MCM $xblk [expr {$ydn - 0.44}] $wcf $lcm $fcm
mosfet n MNW $xml [expr {$ydn - 0.44}] $wmf $lmn [expr {$nhalf + 1}]
mosfet n MNE $xmh [expr {$ydn - 0.44}] $wmf $lmn [expr {$nhalf + 1}]
mosfet n MNR 0 0 $wmf $lmn 1
select cell MNR
upsidedown
centre MNR $fnr [expr {$ydn + ($wmf - 0.44 + 0.13) / 2.0}]
tapstrip p $xblk $ytap [expr {$xmend + 0.8}] [expr {$ytap + 0.5}] 0

# straps: vss low and vn high over Mn's diffusion, vn on into Mcm, x high in Mcm
set yss1 [expr {$ydn + 0.03}]; set yss2 [expr {$ydn + 0.41}]
set yvn1 [expr {$ydn + 0.59}]; set yvn2 [expr {$ydn + 0.97}]
set yxc1 [expr {$ydn + $wcf - 1.45}]; set yxc2 [expr {$ydn + $wcf - 0.45}]
if {$wmf < 1.0 - 1e-6} { error "two straps need Mn fingers of at least 1 um" }
set xvss [expr {$xmend + 0.3}]
set onvss [list [expr {$fnr - 0.24}] [expr {$xvss + 0.15}]]
# Mcm's and Mpf's x stripes keep met1 only about the x strap, their other
# stripes only below it, so that no two met1 stripes of x and its
# neighbours face each other; cut once the cell is flat, as for the pair.
# Mcm's cuts end at its diffusion, since li grown past it would come
# within 0.17 um of the gate pads' li.
foreach j [range 0 $fcm] {
    set xs [nst $xblk $j]
    lappend [expr {$j % 2 ? "onx" : "onvn"}] $xs
    lappend cuts [expr {$j % 2 ? [list $xs $ydn [expr {$yxc1 - 0.35}] 0.0 0.1] : [list $xs [expr {$yvn2 + 0.5}] [expr {$ydn + $wcf}] -0.1 0.0]}]
}
foreach j [range 0 [expr {$nhalf + 1}]] {
    # west half: stripes 0 and 1 on vss around the dummy, then vn on the
    # even; east half: vn on the odd stripes, vss on the even and the last
    lappend [expr {$j >= 2 && $j % 2 == 0 ? "onvn" : "onvss"}] [nst $xml $j]
    lappend [expr {$j % 2 == 1 && $j < $nhalf + 1 ? "onvn" : "onvss"}] [nst $xmh $j]
}
m2strap $yss1 $yss2 $onvss {} [expr {$xvss + 0.3}]
m2strap $yvn1 $yvn2 $onvn {} [expr {[nst $xmh $nhalf] + 0.13}]
m2strap $yxc1 $yxc2 $onx $xbus

# gates: poly bars over the top ends, the top pads' met1 joined into gn and
# vcm; the dummies' bottom pads onto their vss stripes
set ygt1 [expr {$ydn + $wmf + 0.16}]; set ygt2 [expr {$ydn + $wmf + 0.39}]
set ycg1 [expr {$ydn + $wcf + 0.16}]; set ycg2 [expr {$ydn + $wcf + 0.39}]
set xrg1 [expr {$xmend + 1.0}]
set xvcm [expr {$xblk - 0.45}]
rect poly [expr {[nfg $xml 1] - 0.075}] [expr {$ydn + $wmf + 0.075}] [expr {[nfg $xml $nhalf] + 0.075}] [expr {$ydn + $wmf + 0.235}]
rect poly [expr {[nfg $xmh 0] - 0.075}] [expr {$ydn + $wmf + 0.075}] [expr {[nfg $xmh [expr {$nhalf - 1}]] + 0.075}] [expr {$ydn + $wmf + 0.235}]
rect poly [expr {[nfg $xblk 0] - 0.075}] [expr {$ydn + $wcf + 0.075}] [expr {[nfg $xblk [expr {$fcm - 1}]] + 0.075}] [expr {$ydn + $wcf + 0.235}]
rect metal1 [expr {[nfg $xml 1] - 0.145}] $ygt1 [expr {$xrg1 + 1.5}] $ygt2
rect metal1 $xvcm $ycg1 [expr {[nfg $xblk [expr {$fcm - 1}]] + 0.145}] $ycg2
land $cbst vcm [expr {$xvcm + 0.15}] 0.15 $ycg2
padtie [nst $xml 0] [nfg $xml 0] [expr {$ydn - 0.39}] [expr {$ydn + 0.1}]
padtie [nst $xmh [expr {$nhalf + 1}]] [nfg $xmh $nhalf] [expr {$ydn - 0.39}] [expr {$ydn + 0.1}]
# the gate pads that no bar takes, grown to met1's minimum area
foreach {x0 i0 i1} [list $xml 2 $nhalf $xmh 0 [expr {$nhalf - 2}] $xblk 0 [expr {$fcm - 2}]] {
    foreach x [lmap i [range $i0 $i1 2] {nfg $x0 $i}] { rect metal1 [expr {$x - 0.145}] [expr {$ydn - 0.5}] [expr {$x + 0.145}] [expr {$ydn - 0.16}] }
}

# Rg turned, its west head on the gn bar, its east head down to vbn
set lenrg [expr {$lrg + 4.16}]
polyres [lindex $rgate 0] $wrg $lrg [expr {$xrg1 + $lenrg / 2.0}] [expr {($ygt1 + $ygt2) / 2.0}] 1
land $cbst vbn [expr {$xrg1 + $lenrg - 1.08}] 0.15 $ygt2
# Mnr: its pad down to vbn, its drain stripe down to vnr beside the pad
land $cbst vbn $fnr 0.145 [expr {$ydn - 0.16}]
land $cbst vnr [expr {$fnr + 0.405}] 0.115 [expr {$ydn + 0.3}]
# vss: the strap's east end down to its track, with the p+ strip on the way
land $cbst vss [expr {$xvss + 0.15}] 0.15 $yss2
rect mcon [expr {$xvss + 0.065}] [expr {$ytap + 0.165}] [expr {$xvss + 0.235}] [expr {$ytap + 0.335}]

# pfet row: Mpf fingers, Mpr's two at the centre, on an n+ vdd rail in one well
set ypb   [expr {$ydn + $wcf + 1.8}]
set ypd1  [expr {$ypb + 0.31}]
set ypd2  [expr {$ypd1 + $wpff}]
set yxp1  [expr {$ypd1 + $wpff - 0.8}]; set yxp2 [expr {$ypd1 + $wpff - 0.38}]
set ypcut [expr {$yxp1 - 0.2}]
set xpend [expr {$xblk + $nfpf * 0.79 + 0.65}]
set jxr   [expr {$nfpf / 2}]
mosfet p MPF $xblk $ypb $wpff $lpf $nfpf
tapstrip n $xblk [expr {$ypb - 0.7}] $xpend [expr {$ypb - 0.2}]
rect nwell [expr {$xblk - 0.3}] [expr {$ypb - 0.9}] [expr {$xpend + 0.3}] [expr {$ypb + 2.81}]
foreach j [range 0 $nfpf] {
    set xs [pst $xblk $j]
    if {$j % 2 == 0} {
        rect metal1 [expr {$xs - 0.115}] [expr {$ypb - 0.3}] [expr {$xs + 0.115}] [expr {$ypd1 + 0.1}]
    }
    if {$j % 2 == 1 && $j != $jxr} {
        lappend onxp $xs
        lappend cuts [list $xs [expr {$ypd1 - 0.05}] $ypcut 0.0 0.1] [list $xs [expr {$yxp2 + 0.2}] [expr {$ypd2 + 0.05}] -0.1 0.0]
    } else {
        lappend cuts [list $xs $ypcut [expr {$ypd2 + 0.05}] -0.1 0.0]
    }
}
m2strap $yxp1 $yxp2 $onxp $xbus
land $cbst xr [pst $xblk $jxr] 0.165 [expr {$ypd1 + 0.2}] metal3
# gate bar over every pad, east to a met3 drop to vbp; rail east to vdd
set ypg1 [expr {$ypd2 + 0.225}]; set ypg2 [expr {$ypd2 + 0.415}]
set xvbp [expr {$xpend + 1.2}]
rect metal1 [expr {[pfg $xblk 0] - 0.17}] $ypg1 [expr {$xvbp + 0.2}] $ypg2
rect metal1 [expr {$xvbp - 0.2}] [expr {$ypg2 - 0.45}] [expr {$xvbp + 0.2}] $ypg2
land $cbst vbp $xvbp 0.165 [expr {$ypg2 - 0.4}] metal3
set xvdd [expr {$xpend + 0.2}]
rect metal1 [expr {$xpend - 0.5}] [expr {$ypb - 0.7}] [expr {$xvdd + 0.3}] [expr {$ypb - 0.2}]
land $cbst vdd [expr {$xvdd + 0.15}] 0.15 [expr {$ypb - 0.2}]

# x bus, and the steering pair's strap east to it over the rings
set yxs [expr {($yxs1 + $yxs2) / 2.0}]
rect metal2 $xbus [expr {min($yxc1, $yxs - 0.25)}] [expr {$xbus + $wxexit}] [expr {max($yxp2, $yxs + 0.25)}]
rect metal2 [expr {[sxs $nfst] - 0.13}] [expr {$yxs - 0.25}] [expr {$xbus + $wxexit}] [expr {$yxs + 0.25}]

# -----------------------------------------------------------------------------
# Spines, track ends and MIMs
# -----------------------------------------------------------------------------
# The assembled core lands hq and enb on their spines at corevia. enb's
# spine also reaches as low as hq's, so that the hqb line beside it (see
# the spines) sees quiet spines on both sides, as hq's spine does.
foreach {net y1 y2} $corevia { reachspine $net metal3 $y1 $y2 }
set yhq [tcl::mathfunc::min {*}[lmap item $reach(hq) {lindex $item 1}]]
reachspine enb metal3 $yhq $yhq
# a spine for every net that reaches more than one place, a MIM or a port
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
for {set k 0} {$k < $nspine} {incr k} {
    set spinex([lindex $spinenets $k]) [expr {$spines0 - $wspine / 2.0 - $k * $pspine}]
}
set xwest [expr {$spines0 - $nspine * $pspine}]
tracks [array get spinex] $wspine

# MIMs west of the spines, top plate north on met4 and east, bottom plate
# from the gencell's own met4 strip east
set ymim [expr {$ybase - 10.0}]
set mx2  [expr {$xwest - $mimgap}]
foreach device $mims {
    lassign $device name w l top bottom
    lassign [mimcap $name $w $l] pw ph
    set mx1 [expr {$mx2 - $pw}]
    set my1 [expr {$ymim - $ph}]
    centre $name [expr {($mx1 + $mx2) / 2.0}] [expr {($my1 + $ymim) / 2.0}]
    # top plate: met4 from the middle of the plate up and east
    set xt  [expr {$mx1 + $pw / 2.0}]
    set ys2 [expr {$ymim + 1.0 + $wstrap}]
    rect metal4 [expr {$xt - $wstrap / 2.0}] [expr {$ymim - 2.0}] [expr {$xt + $wstrap / 2.0}] $ys2
    rect metal4 [expr {$xt - $wstrap / 2.0}] [expr {$ys2 - $wstrap}] [expr {$spinex($top) + $wspine / 2.0}] $ys2
    reachspine $top metal4 [expr {$ys2 - $wstrap}] $ys2
    # bottom plate: the gencell's strip at the plate's east edge
    set yb1 [expr {($my1 + $ymim) / 2.0 - $wstrap / 2.0}]
    rect metal4 [expr {$mx2 - 0.5}] $yb1 [expr {$spinex($bottom) + $wspine / 2.0}] [expr {$yb1 + $wstrap}]
    reachspine $bottom metal4 $yb1 [expr {$yb1 + $wstrap}]
    set ymim [expr {$my1 - $mimsp - 2.0 * $wstrap}]
}

# spines over all they reach
foreach net $spinenets { set spiney($net) [spine $spinex($net) $wspine $reach($net) $xstart] }

# Every bias track between the ends of hq's spine crosses it, and crosses
# the hqb and hqd spines too, whose charges cancel, so hq's is left over at
# each hot edge. An hqb line as wide and long as hq's spine, in en's column
# below en's short spine, gives each of those tracks a crossing of the other
# sign. It takes the highest hqb track along its length, carried west.
lassign $spiney(hq) y1 y2
if {[lindex $spiney(en) 0] < $y2 + 0.3} { error "en's spine leaves no room for the hqb line" }
set xbal $spinex(en)
rect metal3 [expr {$xbal - $wspine / 2.0}] $y1 [expr {$xbal + $wspine / 2.0}] $y2
set ybal [lmap item $reach(hqb) {
    lassign $item layer t1 t2
    expr {$layer eq "metal2" && $t1 > $y1 && $t2 < $y2 ? $t1 : [continue]}
}]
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
port inj metal1 {*}$far(Rs)
port nw metal1 $xnw1 $ynw1 [expr {$xnw1 + $wnw}] $ynw2

# -----------------------------------------------------------------------------
# One flat cell, noise_inj, to GDS
# -----------------------------------------------------------------------------
puts "noise_inj: [llength $rows] rows, $count units, $nspine spines, steering gencell at [format {%.3f %.3f} $bx $by]"
flatten noise_inj
load noise_inj
foreach item $cuts { stripecut {*}$item }
select top cell
set bb [box values]
puts "noise_inj: [format {%.3f x %.3f um} [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]"
drc_report noise_inj
gds write noise_inj.gds
quit -noprompt
