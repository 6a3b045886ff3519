* =============================================================================
* passives.spice    Lumped balun and coil models
* =============================================================================
* The kit has no inductor model, so the windings are ideal coupled inductors
* with a series loss for Q = 8 at 1.4 GHz and their terminal and facing
* capacitances. The loss is fixed, so Q scales with frequency (7.43 at 1.3 GHz).
*
* A zap sees the primary's DC resistance, not its loss at 1.4 GHz. The
* primary's loss is therefore rdc in series with rx || lx, whose corner sits
* far below the band (time constant 23 ns): Q at 1.3 and 1.5 GHz moves by
* under 0.001, and 90 ns after a zap's edge the primary is within 0.07 ohm
* of rdc. lp is trimmed by the 2 pH that rx || lx adds at 1.4 GHz.

.param qcoil = 8
.param fcoil = 1.4e9
.param twopi = 6.283185307179586

* -----------------------------------------------------------------------------
* balun: 1:1, primary p1-p2, centre-tapped secondary s1-ct-s2
* -----------------------------------------------------------------------------
* lp, ls     primary and whole-secondary inductance
* k          primary to whole-secondary coupling, at most 0.8
* kh         coupling between the two secondary halves (same winding)
* cterm      terminal capacitance to vss, each of the four ends
* cwind      capacitance between facing windings, split p1-s1 and p2-s2
* rdc        the primary's DC resistance
.subckt balun p1 p2 s1 ct s2 vss lp=4n ls=4n k=0.8 kh=0.9 cterm=30f cwind=40f rdc=1
.param lhalf  = {ls/(2*(1+kh))}
.param khalf  = {k*sqrt((1+kh)/2)}
.param rp     = {twopi*fcoil*lp/qcoil}
.param rhalf  = {twopi*fcoil*ls/(2*qcoil)}
.param ratio  = 200
.param rx     = {(rp-rdc)*(1+ratio*ratio)/(ratio*ratio)}
.param lx     = {ratio*rx/(twopi*fcoil)}
.param ltrim  = {(rp-rdc)/(ratio*twopi*fcoil)}

lprim  p1   pm   {lp-ltrim}
rprim  pm   pd   {rdc}
rskin  pd   p2   {rx}
lskin  pd   p2   {lx}
lsec1  s1   sm1  {lhalf}
rsec1  sm1  ct   {rhalf}
lsec2  ct   sm2  {lhalf}
rsec2  sm2  s2   {rhalf}
kps1   lprim lsec1 {khalf}
kps2   lprim lsec2 {khalf}
kss    lsec1 lsec2 {kh}

cp1    p1   vss  {cterm}
cp2    p2   vss  {cterm}
cs1    s1   vss  {cterm}
cs2    s2   vss  {cterm}
cw1    p1   s1   {cwind/2}
cw2    p2   s2   {cwind/2}
.ends balun

* -----------------------------------------------------------------------------
* coil: one spiral, a-b, with terminal capacitance to vss
* -----------------------------------------------------------------------------
.subckt coil a b vss l=1n cterm=10f
lcoil  a    m    {l}
rcoil  m    b    {twopi*fcoil*l/qcoil}
ca     a    vss  {cterm}
cb     b    vss  {cterm}
.ends coil
