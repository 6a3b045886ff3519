* A hand-written top level in the form of Magic's ext2spice output, for
* tests/test_core_lines.py
.subckt esd_pad pad_up pad_down vdd vss_clamp vss
.ends

.subckt ugaro_core pad pad2 p2 g1 g2 ct src1 src2 d1 d2 o1 o2 outp outn vdd vss ibias
+ dicke hot ext en trim0 trim1 trim2 trim3
Xxesd_pad pad pad vdd vss vss esd_pad
C0 g1 src1 5f
C1 d1 o1 2f
C2 o1 outp 1f
C3 pad2 vdd 3f
C4 src2 trim0 0.5f
C5 dq xnoise_inj/a_1# 0.7f
C6 pad VSUBS 10f
C7 g2 trim3 0.2f
C8 enb hq 0.3f
C9 d1 enq 0.1f
C10 inj_line p2 0.4f
C11 enq enb 0.6f
C12 o1 o2 0.05f
C13 g1 src1 1f
.ends
