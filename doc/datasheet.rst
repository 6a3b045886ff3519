=====================================================
Ugaro Dicke-switched L-band input macro, SKY130
=====================================================

1. Description
==============

Ugaro is the input of an L-band Dicke radiometer for 1.3 to 1.5 GHz. A 1:1
balun serves as the Dicke switch and as the input match of a cascode
differential LNA. The pad drives one end of the primary and an 89.1 ohm
res_high_po termination with a 4-bit conductance trim drives the other. A
shunt nfet grounds the reference
end in the antenna state and the pad end in the reference state, so the LNA
sees the antenna in one state and the reference, with the opposite sign, in
the other. Because the secondary drives a differential pair, both states see
the average gain of the two input devices (Frounchi, "Millimeter-Wave
Quadrature Receivers for Atmospheric Sensing and Radiometry", section 2.2).

::

  pad o--+------------+-- P1 ====== balun 4 nH, k 0.8 ====== P2 --+-------------+
         |            |                                         |             |
      esd_pad      dicke_sw                               dicke_sw          ref_trim
      D_up, D_dn   M_ant 880 um, C_ant 0.56 pF            M_ref 880 um      R_ref 89.1 ohm, C_base,
      RC clamp                                                              4-bit trim, 143 fF and
                                                                            670 ohm a unit
                                                                            noise_inj: hot-state noise
                                                                            from a steering drain
                                                                            through 0.51 kohm
                        S1 ====== secondary, centre tap ====== S2
                         |        R_ct to the replica          |
                    lna_pair M1        --- 10 nH ---    lna_pair M2           Ls 0.8 nH each
                         |             mid-node coil           |
                    lna_casc M3, gate from the replica  lna_casc M4           Ld 12 nH tanks, R_t
                         |                                      |
                    out_buf M5                           out_buf M6           sinks from ibias
                         |                                      |
                       outp                                   outn            0.3 pF each

  dicke, hot, en o-- mode_ctl --> dq to the switch drivers, hq to noise_inj,
                                  enq and enb to the bias and the buffer

  ugaro_core holds every cell above, the bond pad and the lines between them.
  The balun and the source coils connect on its north edge, the mid-node coil
  and the load tanks on its south edge.

The pad end carries the pad, the ESD diodes, the off switch and a fixed MIM
(C_ant), which tunes the input match. The reference end carries the
termination, a small fixed MIM (C_base) and a 4-bit binary trim whose units
are each a MIM in series with a res_high_po resistor and an nfet switch, so
that each code adds conductance at p2. The code is found once at the tester,
at 1.80 V and 27 C, and then held. The pair
current is set by a stacked replica of the pair and its cascode, which also
biases the cascode gates, so the pair drains sit at the replica's drain
voltage at every corner.

All ten leaf cells are drawn (section 10) and simulated from their
extracted layouts, the mode gates (mode_ctl) and the hot reference's noise
injector (noise_inj, section 12) among them. They are assembled with the
bond pad into one hard macro, ugaro_core (section 10.1), whose script draws
the lines between them. The capacitance of those lines and of the pad comes
from the extraction of the core's top level, and no estimated load remains
in the macro (section 10.2). Extraction is for capacitance only, so the
series resistance of the drawn wiring on every path that carries signal,
bias or zap current, inside a cell or along a line of the core, is a
resistor in the SPICE level above, computed from the layout script's
geometry and tied to it by a test. The balun and the coils lie outside the
core and are lumped models, the windings and coils with a Q of 8 at
1.4 GHz. Every figure below names the run that made it. The figures of
sections 4 and 12.3, and of the cell table in section 10, come from
``signoff run signoff/ugaro.toml`` and ``signoff run signoff/CELL.toml`` on
the tree of 4296165, which adds the second pad. The other sections' tables
come from ``.ci/run`` on a clean clone of d31486d, before pad2, esd_ext and
ext_sw were added; on 4296165 the same rows moved by a few percent at most
(the hot step at tt from 329.1 to 323.7 K, the pad's +1 A peak at ss_cold
from 3.61 to 3.70 V, the power at tt from 19.85 to 20.16 mW) and every row
is met in both runs. The run inside ``.ci/run`` on a clean clone of df07773
reads the macro's worst values of section 4 to the digits printed, and
section 13 comes from it. Inside ``.ci/run`` the sign-off runs are ``signoff run
signoff/NAME.toml``. Figures marked
"extracted" come from ``signoff run signoff/ugaro.toml``, in which every
cell is simulated from its extracted layout, with the core's lines in the
level above, and every row is judged on the extracted netlists. Figures marked "model" come from the Verilog-A
macro model (section 11), whose parameters are taken from benches of the
macro's two blocks at the same corner.

2. Pins
=======

The macro has the pins listed below. dicke, hot, ext, en and the trim bits
take 1.8 V CMOS levels.

======== ========= ==========================================================
Pin      Direction Function
======== ========= ==========================================================
pad      inout     antenna bond pad, 50 ohm, DC at 0 V
pad2     inout     second bond pad for an external hot reference, 50 ohm, DC
                   at 0 V through the source or open (section 12.3)
outp     output    differential output, positive, into 0.3 pF
outn     output    differential output, negative, into 0.3 pF
vdd      supply    1.71 to 1.89 V
vss      ground    substrate and return
ibias    input     100 uA reference current sunk by the macro
dicke    input     0 antenna state, 1 reference state
hot      input     1 hot reference state; acts in the reference state with en high
ext      input     1 joins pad2 to the reference end; acts in the reference
                   state with en high, independently of hot
en       input     1 active, 0 standby
trim0-3  input     trim code, trim3 the MSB, code 8 before trim
======== ========= ==========================================================

3. Operating conditions
=======================

The conditions below hold for every figure of this datasheet.

============================== ================== =============================
Condition                      Value              Source
============================== ================== =============================
supply                         1.71 to 1.89 V     specification
temperature                    0 to 85 C          specification
supply ramp, 0 to vdd          4 us or slower     ``make powerup``, schematic
blanking after a Dicke edge    20 ns              ``signoff run``, extracted
bias reference                 100 uA into ibias
trim code                      held after test    ``make trim``
============================== ================== =============================

A faster supply ramp looks like a zap to the RC-triggered rail clamp, which
then conducts (section 8). The integrator must ignore the output for the
blanking time after each Dicke edge, because the output settles to 0.1
percent of the antenna-state tone within 6.8 ns at tt, 11.1 ns at ss_hot,
7.9 ns at ss_cold and 6.1 ns at ff_cold (tran.settle_ns of
``signoff run``, extracted).

4. Electrical characteristics
=============================

The table below gives each row of the specification at each sign-off corner
(tt 1.80 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V 0 C, ff_cold 1.89 V 0 C,
with the resistor and capacitor corners that go with them), from
``signoff run signoff/ugaro.toml`` inside ``.ci/run`` on a clean clone of
cc6d9d9, with every cell extracted and the core's lines in the level above,
and three rows of the project's own: the complex error of the model and
the output's polarity on the transistors and on the model alone (the cosine
of the phase of the differential output against the pad at 1.4 GHz from its
design +90 degrees, which the common-source pair and the tuned input set). The imbalance row gives the worst of
20 mismatch samples at each corner. The margin is taken at the worst corner.
The source column says what was simulated: "extracted" for the macro with
all ten cells extracted, "model" for the model bench.

============================ ======== ======= ======= ======= ======= ====== ====== =========
Figure                       Limit    tt      ss_hot  ss_cold ff_cold Margin Unit   Source
============================ ======== ======= ======= ======= ======= ====== ====== =========
Noise figure, worst in band  <= 6.5   4.76    5.99    4.71    3.94    0.51   dB     extracted
Gain, worst in band          >= 10    23.8    23.7    24.3    23.6    13.6   dB     extracted
S11, worst in band           <= -8    -12.92  -13.38  -13.69  -11.38  3.38   dB     extracted
Imbalance after trim         <= 0.1   0.004   0.006   0.005   0.011   0.089  dB     extracted
K, antenna state             >= 1     133.9   173.3   155.3   128.4   127.4         extracted
K, reference state           >= 1     15239   15644   17181   19076   15238         extracted
Pad peak at +1 A             <= 4.0   3.59    3.58    3.70    3.47    0.30   V      extracted
Power                        <= 22    20.2                            1.8    mW     extracted
Tone gain, antenna state     >= 10    24.8                            14.8   dB     extracted
Tone contrast                >= 10    29.4    27.7    29.1    31.3    17.7   dB     extracted
Model gain against           <= 0.5   0.067   0.082   0.038   0.066   0.42   dB     model and
transistors                                                                         extracted
Model complex error          <= 0.06  0.040   0.036   0.036   0.045   0.015         model and
                                                                                    extracted
Output polarity, cosine      >= 0     0.972   0.997   0.999   0.863   0.863         extracted
Model polarity, cosine       >= 0     0.979   0.979   0.979   0.979   0.979         model
Noise figure (stretch)       <= 5.0   4.76                            0.24   dB     extracted
Isolation (stretch)          >= 25    29.3    27.7    28.9    31.3    2.7    dB     extracted
============================ ======== ======= ======= ======= ======= ====== ====== =========

The tone gain and the power are held at tt only, as the specification gives
them. The ESD row is taken on the unpowered macro (section 8); the
specification holds it on the schematic, and here it is judged on the
extracted ESD cell, which is stricter. The model rows compare the compiled
model with the extracted macro on the same points over the band: the
largest difference of the antenna-state gain, and the largest
\|H_model / H_macro - 1\| of the complex antenna-state gain (section 11).

5. Noise
========

The table below gives the share of the in-band output noise of each group
of devices in the antenna state, from the noise runs of ``signoff run`` with
every cell extracted, read by ``python -m ugaro.contributions``. Each cell's
group holds the wiring resistors at its ports, and the resistors of the
core's lines (section 10.2) form a group of their own. The pad ESD cell, the
reference end and the injector each stay under 0.05 percent, since M_ref
grounds p2 in the antenna state.

==================================== ========= ==============
Contributor                          tt (%)    ss_hot (%)
==================================== ========= ==============
source, 50 ohm at 290 K              34.8      27.3
input pair M1, M2 and wiring         26.2      32.5
balun windings                       15.1      14.2
cascode cell with R_t and R_ct       6.4       7.9
buffer and bias                      4.1       4.3
pair gate resistance                 3.1       2.9
lines of the assembled core          2.8       2.8
source coils                         2.5       2.3
mid-node coil                        2.2       2.5
Dicke switches, C_ant and wiring     1.5       1.8
load coils                           1.4       1.6
==================================== ========= ==============

The source is held at 290 K by ``dtemp`` whatever the die temperature, and
the noise bench checks its share against 4kT0R before it prints a noise
figure. The kit's FET model has no gate resistance, so the pair's poly,
contacts and gate strap are one resistor per side (0.70 ohm). The pair's
source and drain wiring (0.305 and 0.302 ohm per side), the switch path
(0.35 ohm per end), the reference load's feed and return (0.39 ohm), and the
ports of the ESD cell, the cascode cell and the buffer carry the resistors of
spice/wiring.spice and spice/wiring_CELL.spice. The pair's figures come from
a nodal solve of layout/lna_pair.tcl (``python -m ugaro.wiring``), in which
the ports of the buses nearer the array sit off the middle so that both
sides read the same. ngspice devices are silent in transient, so the noise
figure comes from .noise only.

6. Trim
=======

6.1 Trim units
--------------

The trim acts on the conductance at p2. Each of its 15 units is a MIM C_k in
series with a res_high_po resistor R_k and an nfet switch, and bit k holds
2^k units. At theta = omega C_k R_k = 1 (1.4 GHz, 1.80 V, 27 C) a unit adds
omega C_k / 2 of conductance, the most that a series R-C branch can give,
and that conductance is stationary in R_k, so the resistor and switch
corners move a held code's conductance by a few percent at most. The loss
sits in the resistor, because the kit's on-switch makes only 0.79 to 0.85 of
its channel's thermal noise. While a bit's switch is off, a diode-connected
pfet of 0.42/0.15 um from b_k holds its drains and resistors near vdd on the
switch's own leakage, clear of the kit's step in the off nfet's drain
capacitance at Vds = 0, which had left an off unit's admittance up to
2.7e-3 apart between operating points (design note 1.123). The diode
carries nothing with the switch on and adds 0.5 fF and about 1e-10 S to the
drain, and the reverse-biased drain lowers an off unit's capacitance from
13.8 to 9.3 fF. R_ref is drawn at 89.1 ohm (four legs of
5.73 x 5.0 um), above the source's 50 ohm, so that the null lies inside the
codes at both resistor corners. It was re-centred on the extracted core,
whose pad end is lighter than the former estimate (section 10.2), so that
each code's conductance counts for more against it. C_base is 4 x 4 um.
The table below gives each bit at tt, from the refload bench of ``signoff
run`` on the extracted cell.

====== ====== ========== ========== ======== ====== ============ ============
Bit    Units  C_k        R_k        Switch   Theta  Conductance  Susceptance
              (fF each)  (ohm each) (um)            step (mS)    step (mS)
====== ====== ========== ========== ======== ====== ============ ============
trim0  1      142.8      647        20       0.99   0.621        0.511
trim1  2      142.8      647        40       1.00   1.237        1.017
trim2  4      142.8      670        80       1.01   2.488        2.041
trim3  8      142.8      670        160      1.00   4.935        4.087
====== ====== ========== ========== ======== ====== ============ ============

C_k and R_k are the kit's model values (8.3 x 8.3 um, and 2.85 um wide
resistors of 4.42 and 4.62 um); Magic adds 6.7 fF of overlap to each MIM
(section 10). Theta is fitted to the step's conductance at 1.35 and 1.45
GHz, and it is 1 where that conductance peaks, which with the unit's wiring
is where the element values give 0.86 to 0.89. The bits of one-unit pieces have the
shorter resistor because their wires add more capacitance to each unit
(design notes, 1.39). The switch reads 38 ohm at tt and 50 ohm at ss_hot,
0.04 to 0.06 of the fitted series resistance. Over the corners theta runs
from 0.73 (ff_cold) to 1.36 (ss_hot) and the LSB's conductance from 0.52 to
0.69 mS, of which the capacitor's corner alone is 11.5 percent.

6.2 Reference end as a matched load
-----------------------------------

The reference end must be a matched load at the die temperature. The table
below gives the largest deviation of its noise at p2 from 4kT Re Z over 1.3
to 1.5 GHz, from the refload bench of ``signoff run`` on the extracted cell
with its p2 wiring (the reference_noise row, at most 1 percent).

================ ========== ========== ==========
Corner           Code 0     Code 8     Code 15
                 (percent)  (percent)  (percent)
================ ========== ========== ==========
tt               0.07       0.40       0.55
ss_hot           0.01       0.41       0.59
ss_cold          0.09       0.45       0.60
ff_cold          0.13       0.44       0.63
================ ========== ========== ==========

The worst of each corner, at code 15, reads the same in the clean-clone run
of cc6d9d9 (0.55, 0.59, 0.60 and 0.63 percent). The code 0 and code 8
columns come from the run before the drain bias of section 6.1, with which
code 0 reads 0.10 percent at tt (``signoff sim`` of the refload bench,
extracted cell). The deviation comes from the on switches, which read cold. The former
capacitive units, whose loss was in the switch channel, read 0.58 to 1.21
percent cold at code 15 on the same bench.

6.3 Production trim
-------------------

The tester measures the output noise power in both states, with a matched
load on the pad, at all 16 codes, and writes ``code,antenna_dbm,reference_dbm``.
``make trim DATA=tester.csv`` picks the code of least imbalance, the lower
code on a tie, comparing the values as written in decimal, and prints the
code and the signed imbalance. The table below gives the trim over 20
mismatch samples at each corner, from the trim runs of ``signoff run`` with
every cell extracted (the clean-clone run of cc6d9d9), with the code found
at 1.80 V and 27 C and then held. The null code is where the imbalance crosses zero at the corner's own
supply and temperature. The bench simulates the antenna state at codes 0
and 15 and takes the other codes on the line between them, because M_ref
shorts the reference end in that state and the code moves the antenna
power by only about 1e-4 dB (design notes, 1.104). In the reference state
it simulates codes 0, 1, 2, 4, 8 and 15 and computes the others from the
sum of the bits' admittances at ref_trim's port. The output noise of the
network terminated there by an admittance Y = G + jB at the die
temperature is P = (a + b G + c B + d abs(Y)^2) / abs(Y + Y_in)^2 at each
frequency, with Y and Y_in from an .ac probe in the same run, the four
coefficients fitted to the six noise runs and the units' coupling to each
other from a deck of ref_trim alone (design note 1.116). The fit's largest
residual and code 15 rebuilt from its bits are printed with every run, and
tests/test_trim_search.py holds the full 16-code sweep to the computed codes
within a tenth of the smallest code step at tt and ss_hot on one mismatch
sample. At tt the tester condition and the corner coincide and are swept
once. The bench also prints the null at the tester condition and its move
to the corner's own (null_drift_codes).

================ ============ ============ ========== ============== ===========
Corner           Untrimmed    Trimmed      Code       Slope          Null
                 (dB)         worst (dB)   picked     (dB/code)      (code)
================ ============ ============ ========== ============== ===========
tt               0.010-0.016  0.004        7          -0.010..-0.011 6.6 to 7.2
ss_hot           0.017-0.025  0.006        10         -0.008..-0.009 10.0 to 10.6
ss_cold          0.015-0.023  0.005        10         -0.009..-0.010 9.5 to 10.1
ff_cold          0.026-0.032  0.011        6          -0.017..-0.018 6.2 to 6.6
================ ============ ============ ========== ============== ===========

The imbalance falls monotonically with the code at every corner and sample,
and the trim_null and imbalance_residual rows hold the null between codes 2
and 13 and the trimmed imbalance to 0.03 dB over the same samples. With no
mismatch, ``make trimbench`` puts the null at 6.90 at tt (code 7) and at
10.41 at ss_hot with that corner's resistors and capacitors, and
tests/test_trim_search.py holds the code picked at tt to 7 to 9. With the
code held from the tester condition, the null moves to the corner's own
supply and temperature by 0.11 to 0.15 codes at ss_hot, -0.48 to -0.34 at
ss_cold and 0.53 to 0.55 at ff_cold over the 20 samples (null_drift_codes),
which with the rounding to a code sets the trimmed imbalance. From 27 to
85 C at one process and resistor corner, with no mismatch, the null moved
by -0.78 codes at tt, +0.44 at ss with high resistors and capacitors, and
-0.97 at ff with low ones, on the tree before the drain bias of section 6.1
(``make trimbench`` at TEMP=27 and TEMP=85).

With the gain flat over the band (section 14), a code's susceptance moves
the band-integrated imbalance little, and the slope is the conductance step
times the imbalance's sensitivity to the reference conductance, 0.008 to
0.018 dB per code. That is below the 0.03 dB per code of the slope budget,
which stays a listed miss, because 0.03 dB per code would need about 1.3 mS
a code.

The yield below comes from the model bench of ``signoff run`` (model): 200
dice of mismatch offsets, drawn with a fixed seed from the kit's mismatch
coefficients and the drawn devices (section 11), each trimmed at 1.80 V and
27 C by ``ugaro.trim`` on a tester CSV that the model writes, then measured
by the model at the corner with the code held.

================ ============= ============== ============ ================
Corner           Within 0.1 dB Worst trimmed  Code picked  Untrimmed, code
                 (of 200)      (dB)                        8, no mismatch
================ ============= ============== ============ ================
tt               200           0.0014         7            -0.012
ss_hot           200           0.0060         10           0.022
ss_cold          200           0.0008         10           0.020
ff_cold          200           0.010          6            -0.026
================ ============= ============== ============ ================

The dice vary every device that differs between the two states: the trim
units, C_base, C_ant, the R_ref legs and the two switches. Their
coefficients are those of the files that the simulator reads (the kit's
combined models): 0.47 percent um for the MIM, which gives a unit's MIM a
sigma of 0.079 fF, C_base 0.039 fF and C_ant 0.16 fF; 2.06 percent um for
the res_high_po body and 6.3 percent um for its head, which gives a unit's
resistor 0.77 percent and the four R_ref legs in parallel 0.27 percent; and
3.36 mV um for the nfet_01v8 threshold, which over 880 um is 0.29 mV, taken
as an R_on spread over an overdrive of vdd less 0.5 V on the 1.7 ohm of the
switch row. At theta = 1 a unit's resistor error moves only its
susceptance, by -C_k / 2 per relative error, so the model varies each unit
as 0.57 fF of capacitance. The table below compares the spread of the
untrimmed imbalance (code 8) at the corner's supply and temperature over
the dice with that over the 20 transistor samples of the trim runs.

================ =============== =================
Corner           Model, 200 dice Transistors, 20
                 (dB, sigma)     samples (dB, sigma)
================ =============== =================
tt               0.0002          0.0021
ss_hot           0.0002          0.0026
ss_cold          0.0003          0.0029
ff_cold          0.0004          0.0019
================ =============== =================

The model's spread is 0.08 to 0.23 times the transistors', against 0.43 to
0.90 before the core was assembled, and the cause of the wider gap has not
been traced. The kit varies every device of the macro in the samples, among
them the trim switches and bit buffers, whose mismatch the dice leave out,
and a sigma from 20 samples is itself known to about 16 percent. The yield
above rests on the dice and so on the model's spread, while the trimmed
imbalance of the transistors is held by the 20 samples of the trim runs.

7. Bias and power-up
====================

The table below gives the LNA bias at each corner from ``make bench-bias``
(plain ngspice on the schematic, with the kit's process sections and typical
resistors and capacitors, the drawn wiring's resistors and the core's lines).

================ ============ ============ ============ ============
Corner           Pair current M10 above    M12 above    Pair drain
                 per side     Vdsat        Vdsat        less replica
================ ============ ============ ============ ============
tt, 27 C         4.04 mA      0.49 V       0.25 V       -30 mV
ss, 85 C         4.06 mA      0.43 V       0.13 V       -43 mV
ss, 0 C          3.76 mA      0.35 V       0.053 V      -37 mV
ff, 0 C          4.12 mA      0.57 V       0.44 V       -16 mV
================ ============ ============ ============ ============

The pair current stays within 7.1 percent of its tt value, and the two
sides agree within 0.01 percent (4.0430 and 4.0429 mA at tt). The replica's source sits on R_rep, a met1 resistor
of 10.8 ohm that with its strap is 44 times, the current ratio, the pair's
source wiring, so the bias sees the pair's wiring drop and follows it over
the metal corners. The table below gives the peak supply current for linear
supply ramps of 1 to 10 us with the reference current ramped alike, from
``make powerup`` on the schematic.

================ ========= ========= ========= =========
Corner           1 us      2 us      4 us      10 us
================ ========= ========= ========= =========
tt, 27 C         467 mA    204 mA    11.0 mA   11.0 mA
ss, 85 C         403 mA    210 mA    11.1 mA   11.1 mA
ss, 0 C          401 mA    10.3 mA   10.3 mA   10.3 mA
ff, 0 C          578 mA    267 mA    11.1 mA   11.1 mA
================ ========= ========= ========= =========

At 4 us and slower the peak is the macro's own supply current, so the clamp
stays off. Within a 10 us ramp the pair current reaches 1 percent of its DC
value 9.94 to 9.97 us after the start, and at the end of the run the replica
node lies within 5 uV of the DC solution at every corner. The supply current
includes the injector's 0.48 to 0.69 mA. The table comes from ``make
powerup`` at each corner with every cell on its schematic and the core's
lines in the level above.

8. Protection
=============

The pad is protected by D_up (nine pd2nw_05v5 units) into an RC-triggered
rail clamp on vdd, by D_dn (four pw2nd_05v5 units) to vss, and, for a
negative zap, by M_ant, whose drain sits on the pad and which conducts below
the pad's -Vt with its gate at 0 V. The balun's primary is DC-continuous,
so p2 follows the pad and M_ref and R_ref carry part of either zap. The
table below gives the pad voltage under a 1 A, 150 ns injection with 10 ns
edges and vdd floating, from the esdsplit runs of ``signoff run`` inside
``.ci/run`` on a clean clone of cc6d9d9, with every cell extracted. The specification's row is the unpowered case, dicke low;
the last two columns are the reference state, dicke and en held at 1.8 V.

============== ============ ============ ============ ============ ============
Corner         Peak at      D_up drop    Pad at       Peak at +1 A M_ant Vds,
               +1 A (V)     (V)          -1 A (V)     dicke 1 (V)  dicke 1 (V)
============== ============ ============ ============ ============ ============
tt             3.59         2.64         -1.81        3.58         3.53
ss_hot         3.58         2.56         -1.75        3.56         3.51
ss_cold        3.70         2.69         -1.84        3.68         3.64
ff_cold        3.47         2.61         -1.84        3.47         3.41
============== ============ ============ ============ ============ ============

The limit is 4.0 V, and the peak comes at the end of the zap's 10 ns
rising edge. The worst peak, 3.70 V at ss_cold, keeps the 3.8 V of Ugaro
architecture, section 8.5, with 0.10 V to spare. The D_up and D_dn units are drawn at
the area that the kit's _esd diodes give their plain diode (1.54 times the
nominal), each ringed by its tap. Magic extracts a drawn unit as the plain
diode, so the 1.1101 ohm that the kit's _esd model holds in series with each
unit is an explicit resistor in the level above, together with the licons
of every junction and of its tap ring (0.81 ohm for D_up, 3.33 ohm for
D_dn) and the drawn resistance of each zap bus (spice/wiring_esd_pad.spice).
The strap from D_up's cathodes to the clamp's drain is drawn inside the
cell. The clamp is a 3 mm nfet_01v8 with an RC trigger of about 1 us.

The specification's row runs in a short bench of its own (benches/esd.sp,
the +1 A zap with dicke and en low at trim codes 0 and 15), and every other
zap state, the split below and the injector's current run in
benches/esdsplit.sp, which prints the same peak. ngspice 45 steps a
diode's sidewall charge where its forward bias passes fcs x php, 0.1 V for
the kit's pw2nd card, and a negative zap takes the D_dn units through that
point, where the time step had stalled at esd_ext's vdd node. The esdsplit
and extzap benches therefore give each pw2nd unit's own copy of the card
fcs = 0.95 and fc = 0.25 by altermod. Below 0.1 V forward the copy is the
kit's card (a unit at 0.05 V draws 0.1788 uA with either), and every figure
of the +1 A zap reads the same to the sixth digit with either card.

The table below gives each path's share 100 ns into the zap at tt, with
dicke low, and the largest over the four corners, both Dicke states with
trim codes 0 and 15, and hot and en high with dicke low and high
(esd_states.txt of the esdsplit runs of ``signoff run``, with every cell
extracted and the core's lines in the level above). The trim code moves no
share by more than 0.1 mA, since the trim units hold no DC path. The
injector's figure is its largest current over the zap, through the line
from p2. The last three rows are lines of the core (section 10.1). In the
-1 A zap the pad strap carries M_ant's and the primary's shares, which
return through the switch's vss bar and the corridor to the vss pin.

================================ ============ ============ ====================
Path                             +1 A, tt (A) -1 A, tt (A) Largest (A)
================================ ============ ============ ====================
D_up into the clamp              0.694                     0.709 (ss_hot)
D_dn                                          0.177        0.179 (ss_cold)
M_ant, channel and junction      0.000        0.605        0.606 (ff_cold,
                                                           dicke high)
primary into the reference end   0.305        0.218        0.344 (ff_cold)
M_ref, of the primary's share    0.271        0.206        0.308 (ff_cold)
R_ref, of the primary's share    0.033        0.012        0.039 (ff_cold)
noise_inj, from p2 through Rs    0.0014       0.00007      0.0019 (ff_cold,
                                                           hot state)
pad strap, pad to the p1 line    0.305        0.823        0.824 (ss_hot)
switch's vss corridor to the pin 0.305        0.823        0.824 (ss_hot)
ESD cell's vdd line              0.024                     0.027 (ss_cold)
================================ ============ ============ ====================

Every metal and cut on these paths is sized for its share over 150 ns. Metal
is held to 0.25 A per um2 of section, which heats met1 by about 170 to 260 K
if no heat leaves it, and each cut to 31.25 times its DC figure in the kit's
tech LEF, the multiple that 0.25 A per um2 is of met1's. tests/test_esd_wiring.py
checks the ESD cell for 1 A through D_up and the clamp and 0.45 A through
D_dn, tests/test_zap_wiring.py checks the switch's and R_ref's wiring, and
tests/test_core_wiring.py checks every row of the core's line table, each
for the largest shares of tests/cases/esd_split.toml. The most loaded pieces are D_up's tap stripes and via
stacks (0.85 of their limit at 1 A). The balun's primary has a DC resistance of 1 ohm in
the model, the low end of its estimate, so the reference end's shares are
the most it can carry.

With dicke high during a zap of the unpowered macro, D_up charges vdd to
1.6 to 1.96 V, the switch driver turns M_ant on, and M_ant carries up to
0.32 A (ff_cold) with up to 3.38 V from drain to source (ss_cold) for the
length of the zap, its gate near vdd. That is beyond the 1.8 V device's
rating for 150 ns. The kit's models hold no breakdown or snapback, so the
simulation cannot show whether the channel survives it. A system that zaps
the pad while the control pins are held high should treat that as a risk.

A positive zap also lifts p2 above vdd, and the injector's hot drain then
conducts through Rs and its drain-to-well junction into the well, whose
contacts and ring are a resistor of their own in the level above
(rw_inj_well, section 12.1). The current into noise_inj stays at 1.6 to
1.9 mA, under the 10 mA of the injector_zap row, and the largest voltage
across the devices that face p2 (the steering pair, the fold source and the
cascode) is 2.2 to 2.4 V, again beyond the 1.8 V rating for 150 ns.

A vdd-tied n-well ring stands between the pad's diodes and the clamp's
driver pfets, as one does between M_ant's drains and the switch drivers in
dicke_sw. The ESD cell alone has 122.4 to 149.4 fF at its pad node
(section 10).
Powered at vdd with the pad at 0 V, it draws 3.6 nA at tt, 33 nA at ss,
85 C, 1.71 V and 0.24 uA at ff, 85 C, 1.89 V (``make bench-leakage``,
schematic).

9. Stability
============

The table below gives the least mixed-mode Rollett K, the largest magnitude of Delta
and the least mu from the single-ended pad (50 ohm) to the differential
output (100 ohm), with the 0.3 pF loads fitted, over 10 MHz to 10 GHz at
400 points a decade, from the stability runs of ``signoff run`` inside
``.ci/run`` on a clean clone of cc6d9d9 with every cell extracted and the
core's couplings kept between their nets, which lowered K from 177 to 134
at tt (section 10.2). At 100 points a decade K read up to 2.3 percent higher, so
the bench samples four times finer and the figures are quoted as run.

================ ======== ========= ======== ======== ========= ========
Corner           K, ant   Delta     mu, ant  K, ref   Delta     mu, ref
================ ======== ========= ======== ======== ========= ========
tt               133.9    0.656     1.461    15239    0.638     1.461
ss_hot           173.3    0.680     1.412    15644    0.654     1.412
ss_cold          155.3    0.657     1.461    17181    0.637     1.461
ff_cold          128.4    0.609     1.567    19076    0.601     1.567
================ ======== ========= ======== ======== ========= ========

K above 1 with a Delta of magnitude below 1, and mu above 1, each show unconditional
stability. The only self-biased block is the hot reference's bias core in
noise_inj, whose start-up row is given in section 12.2.

10. Drawn cells
===============

The ten cells below are drawn by Magic Tcl scripts in layout/ with the
kit's device generators and straight metal, and pass DRC (the kit's KLayout
deck and Magic's full rules), LVS in netgen and extraction in
``signoff run signoff/CELL.toml``, together with one row on each cell alone,
simulated on the extracted cell.

========== ============ ================================== ========================= ==========
Cell       Area (um2)   Matching                           Row on the cell           Worst
========== ============ ================================== ========================= ==========
esd_pad    15165        diode units ringed by their taps   pad-node capacitance at   149 fF,
                        in two columns inside an n-well    most 160 fF               ss_hot
                        guard ring, then the clamp,
                        drivers and trigger
dicke_sw   4849         M_ant and M_ref interleaved in     R_on at most 1.7 ohm      1.49 ohm,
                        A B B A / B A A B rows                                       ss_hot
ref_trim   14470        C_base and 15 units common-        DNL at most 0.5 LSB,      0.33 LSB,
                        centroid in a ring of 20 dummies,  20 samples                ss_hot
                        unit resistors in two rows
lna_pair   13292        cross-coupled quad, dummy fingers  fT at least 1.8 GHz       1.84 GHz,
                        at both ends of every row                                    ss_hot
lna_casc   9447         halves mirrored about the centre,  halves' admittances       3e-4 %,
                        dummies at the ends; replica       within 2 percent          ff_cold
                        R C R R C R R C R on one centroid;
                        R_t across the centre line
out_buf    1121         followers and sinks mirrored,      gain into 0.3 pF at       -1.75 dB,
                        sinks and mirror interleaved,      least -2.5 dB             ss_hot
                        standby switches beside the mirror
mode_ctl   173          one row of nine gate columns,      largest delay into 50 fF  0.333 ns,
                        each output one met3 drop          at most 1 ns; truth       ss_hot
                                                           table exact
noise_inj  16319        noise device in two 10-finger      capacitance at inj at     17.4 fF,
                        halves about its replica, fold     most 20 fF                ff_cold
                        source of 42 fingers about its
                        reference, steering pair in its
                        own well inside a double ring,
                        bias mirrors common-centroid
esd_ext    24047        esd_pad's drawing from its own     pad-node voltage under    2.15 V,
                        sizes: ten D_up and ten D_dn       -1 A at most 2.5 V in     ff_cold
                        units, eleven clamp rows           magnitude
ext_sw     556          S_x in 12 pairs of fingers with    capacitance added at p2   99.3 fF,
                        p2 on each pair's middle stripe,   with ext low at most      ss_hot
                        its driver under the guard ring    100 fF
========== ============ ================================== ========================= ==========

The switch's R_on includes the wiring resistance of spice/wiring.spice, and
dicke_sw has a vdd-tied n-well strip between its drivers and the array. The
trim array's capacitance at p2 steps by 57 fF a code at tt on the extracted
cell, from 0.43 pF at code 0 to 1.29 pF at code 15, and the reference end
reads 60.9 ohm in parallel at code 8 with its drawn feed and return (0.39
ohm by the nodal solve of ``python -m ugaro.wiring``), from the trimcell
bench of ``signoff run signoff/ref_trim.toml``. The trim's own figures are
in section 6. The pair's fT includes the
gate-source MIMs and the drawn gate wiring; its buses are stacked
s1, s2, g2, g1 below the array, so that g1 to s2 (19.3 fF) matches g2 to
s1 (19.2 fF) in the extracted netlist (tests/test_wiring.py). The buffer's
port resistors, 29 ohm of poly and strap at each follower gate among them,
add 0.025 dB to the noise figure at ss_hot. The buffer's three standby
switches (section 12.2) carry no current while en is high and move the
cell's bias currents by under 0.5 ppm. The macro simulates merged copies of
the extracted netlists (``python -m ugaro.merge``), in which parallel
fingers are one instance.

Magic adds the met4-over-met3 overlap inside a MIM's area to the kit's MIM
model: ``make mimcheck`` extracts each MIM size of the cells alone and finds
4.4 (30 um) to 5.1 percent (4 um) more plate-to-plate capacitance than the
model that the simulator reads. The extracted netlists keep it as margin, so
every MIM in the macro reads that much high, a trim unit 149.5 fF rather
than 142.8 fF, and C_ant about 4.5 percent more than drawn.

.. figure:: figures/esd_pad_layout.png

   Figure 1. esd_pad, drawn by layout/esd_pad.tcl (``make gds``).

.. figure:: figures/dicke_sw_layout.png

   Figure 2. dicke_sw, drawn by layout/dicke_sw.tcl (``make gds``).

.. figure:: figures/ref_trim_layout.png

   Figure 3. ref_trim, drawn by layout/ref_trim.tcl (``make gds``).

.. figure:: figures/lna_pair_layout.png

   Figure 4. lna_pair, drawn by layout/lna_pair.tcl (``make gds``).

.. figure:: figures/lna_casc_layout.png

   Figure 5. lna_casc, drawn by layout/lna_casc.tcl (``make gds``).

.. figure:: figures/out_buf_layout.png

   Figure 6. out_buf, drawn by layout/out_buf.tcl (``make gds``).

.. figure:: figures/mode_ctl_layout.png

   Figure 7. mode_ctl, drawn by layout/mode_ctl.tcl (``make gds``).

.. figure:: figures/noise_inj_layout.png

   Figure 8. noise_inj, drawn by layout/noise_inj.tcl (``make gds``).

The pictures, and that of the assembled core in section 10.1, are written
by ``python -m ugaro.layout_png`` from the built GDS.

10.1 Assembled core
-------------------

The ten cells and the two bond pads are placed and joined by one Magic
script, layout/ugaro_core.tcl, into the hard macro ugaro_core of
492 x 434 um (213,500 um2). The input column lies to the west. The antenna's
bond pad sits at the north-west corner with the ESD cell below it. pad2's
bond pad and esd_ext lie in a strip along the south edge, below the supply
straps, esd_ext mirrored so that its combs face the bond pad, with a vss pin
of its own under its clamp; the px line rises from the bond pad east of
noise_inj and runs west onto ext_sw, which sits between noise_inj and
ref_trim with its p2 strap on the injector branch below M_ref's bar. The
LNA column's lines to the coils, tanks, outputs and supplies run through the
strip to their pins on the new south edge. The Dicke switch is
turned so that its p1 and p2 bars point north, ref_trim lies east of the
switch, and noise_inj and the mode gates lie below it. The LNA column lies to
the east, with the pair turned over at the north edge and the cascodes and
the buffer below it. Every line is one rectangle or a few, placed by
coordinates that follow from the cells' ports, and the lines that carry
signal, bias or zap current are rows of one table in the script, each with
its layers and the direction of its current. The p1 and p2 lines are mirror
images about the switch's axis, and the pad strap and the p2 feed leave them
at the same height. The LNA's pairs of lines are mirror images about the
pair's axis, but for g1 and s1 (section 10.2). vss is one net. Its pin lies
on the clamp's bar, through which the +1 A zap returns, and a corridor
between the ESD cell's vdd bar and its pad_up comb joins the switch's vss
bar to it. Straps along the south edge carry vss (met4) and vdd (met3) to
the other cells, and the LNA column has a vdd and a vss pin of its own on
the south edge, so that its supply currents do not cross the core.

.. figure:: figures/ugaro_core_layout.png

   Figure 9. ugaro_core, drawn by layout/ugaro_core.tcl (``make core``).

The core's pins are listed below, with their layer and place, x from the
west edge and y from the south edge in um. The balun, the source coils, the
mid-node coil and the load tanks lie outside the core. The balun and the
source coils connect on the north edge, and the mid-node coil and the load
tanks on the south edge.

======== ===== ========================================= ==========================================
Pin      Layer Place                                     Connects to
======== ===== ========================================= ==========================================
pad      met5  bond pad x 0 to 60, y 374 to 434 (54 um   the antenna's bond wire, and the balun's
               opening), north edge x 76 to 94.4         primary end p1
pad2     met5  bond pad x 276 to 336, y 30 to 90 (54 um  the external source's bond wire
               opening), beside the south edge
p2       met5  north edge x 124.2 to 142.6               the balun's primary end p2
g1, g2   met5  north edge x 393 to 397, 325.2 to 328.2   the balun's secondary ends
ct       met5  north edge x 487.1 to 489.2               the balun's centre tap
src1,    met5  north edge x 466.4 to 478.3, 304 to       the source coils to vss, 0.8 nH each
src2           323.6
d1, d2   met5  south edge x 347 to 355, 435 to 443       the mid-node coil, 10 nH between them
o1, o2   met5  south edge x 379.6 to 387.6, 402.4 to     the load tanks, 12 nH each to vdd
               410.4
outp,    met5  south edge x 390.9 to 392.5, 397.5 to     the receiver, 0.3 pF per side
outn           399.1
ibias    met5  south edge x 414 to 415.6                 100 uA reference current, sunk
vdd      met3, west edge y 138 to 150 (met3), south edge supply, both shapes joined outside
         met5  x 418 to 424 (met5)
vss      met5  west edge y 280.4 to 338.1 on the         ground, all three shapes joined outside;
               clamp's bar, south edge x 426 to 433.4    pad2's -1 A zap returns through the third
               and x 180.4 to 259 under esd_ext's clamp
dicke,   met2  west edge y 152.6, 154.0, 155.4 and       control inputs, 1.8 V CMOS
en, hot,       156.8, 0.4 um wide
ext
trim0-3  met2  north edge x 309, 311, 313 and 315,       trim code
               0.6 um wide
======== ===== ========================================= ==========================================

The abstract build/layout/ugaro_core.lef is written by the same script
(Magic's ``lef write -hide``). It is CLASS BLOCK, SIZE 492 BY 312, with every
pin on its own net's metal with its direction and use, and the whole outline
is an obstruction on every metal, since no router may pass over an RF macro.
verilog/ugaro_core.v is the black box of the same pins, for a chip's netlist
and place-and-route, and tests/test_core_ports.py holds its ports to the LEF
and to spice/ugaro_core.spice, the core's connectivity against which LVS
runs. ``signoff run signoff/ugaro_core.toml`` runs DRC (the kit's KLayout
deck and Magic's full rules), LVS of the whole core, extraction, the lef
check and the core's locked row, the capacitance at the pad pin. Its last
line reads ``SIGNOFF PASS ugaro_core: 7 passed; not applicable: rebuilt,
goals``, and the layout fault core_inj_landing, the injector branch landed
on noise_inj's vss ring tap, is refused by LVS. The table below gives the
core's figures from the corecap bench of ``signoff run signoff/ugaro_core.toml``
inside ``.ci/run`` on a clean clone of cc6d9d9 (C_ant 17.5 um), on the extracted core
with its balun and coil pins open: the locked row, and the difference of the
ends' capacitance at 1.4 GHz, C(pad, dicke low) less C(p2, dicke high, code
8).

================================ ======== ======== ======== ======== =========
Figure                           Limit    tt       ss_hot   ff_cold  Unit
================================ ======== ======== ======== ======== =========
capacitance at the pad pin       <= 2250  1794     1958     1646     fF
ends' capacitance difference     printed  -204     -54      -332     fF
================================ ======== ======== ======== ======== =========

The ends' difference moved by 200 to 270 fF from the 25, 206 and -122 fF
that the leaves gave with the estimated loads, since the drawn pad end is
lighter and C_ant was lowered for the noise figure. The trim absorbs it
with R_ref re-centred (section 10.2), and its null lies at codes 6.25 to
10.64 over the corners and samples (section 6).

An integrator places the core with its west edge at the die's edge, bonds
the pad, places the balun and source coils beside the north edge and the
mid-node coil and load tanks beside the south edge, and joins both shapes of
vdd and of vss to the chip's supplies, with the coils' vss and vdd ends on
the same nets. The lines from the pins to these parts belong to the
integrator and add to the figures of this datasheet.

10.2 The core's lines in the macro
----------------------------------

The macro's sign-off keeps its ten leaf cells listed with their merged
extractions, since a listed core would replace them and drop the port
resistances that the level above holds. What the assembly adds is placed
beside them. ``make extract`` extracts the core hierarchically
(layout/ugaro_core_lines.tcl), so that its top cell holds only the lines,
the bond pad and their coupling to the cells, with the cells as calls, and
``python -m ugaro.corelines`` writes that capacitance into
build/core/lines.spice as one subcircuit for each level of
spice/ugaro.spice. Each line's series resistance comes from the core
script's table (``python -m ugaro.wiring``) into spice/wiring_core.spice,
counted from the line's landing on one cell to the port label of the next,
so that it adds to the cells' own port resistances. tests/test_core_wiring.py
recomputes every value, and tests/test_core_netlist.py holds spice/ugaro.spice
and spice/ugaro_core.spice to the same cells on the same nets once the
resistors are shorted. No estimated line load remains in the macro. The
injector's hot_capacitance row takes the drawn branch from the extraction.

A coupling between two nets of the macro stays between them: it is written
into the lowest block of spice/ugaro.spice that holds both nets, so the
lines' subcircuits take the nets that they couple as ports (the LNA's lines
take the gate, tank, replica, enable and supply lines, the amplifier's its
outputs and bias). Only a coupling to a cell's inner net or to the
substrate goes to vss, and so does the 2.26 fF from src2 to the trim lines,
which no block holds together; every bench holds the trim pins at DC.
tests/test_core_lines.py holds the written file to the extraction (339.81
fF of couplings kept and 2.26 fF grounded, of 342.08 fF). Against the same
tree with the couplings grounded, the noise figure rose by 0.002 dB at tt
and 0.003 dB at ss_hot, S11 moved by 0.01 dB, the lowest in-band gain at
ss_hot rose by 0.30 dB and the antenna-state K fell from 187 to 134 at tt
(``signoff sim`` of the noise, ac and stability benches, extracted).

The source and drain lines are not mirror images about the LNA's axis,
since src2 leaves the pair beside the trim pins' corridor and d1 beside the
balun's p1 end. src1's pin is 11.9 um wide and src2's 19.6 um, g1 couples
59 fF to src1 against 51 fF from g2 to src2, and d1 carries 82.9 fF against
89.0 fF on d2 (extracted, build/core/lines.spice). The gate-to-source
difference of 8 fF stands against Cex's 1.8 pF across each input device,
0.4 percent. Both Dicke states drive the same two halves, so a difference
between the halves does not enter the imbalance between the states.

The table below gives the top-level capacitance of the main lines to every
other net, from ``make extract`` (extracted, build/core/lines.spice), and
the series resistance of each of their rows in spice/wiring_core.spice, in
the order in which the current passes them, from the core script.

========== ======================================= ============ ====================
Line       From and to                             C top level  R series (ohm)
                                                   (fF)
========== ======================================= ============ ====================
pad        bond pad, strap and p1 line to esd_pad, 30.3         0.058 strap, 0.089
           dicke_sw's p1 bar and the balun                      stub, 0.073 line
p2         dicke_sw's p2 bar to ref_trim and the   6.0          0.089 stub, 0.073
           balun                                                line, 0.059 feed
inj        p2 bar to noise_inj                     7.4          3.07
g1, g2     pair's gate buses to the balun          56.8, 49.7   none, 0.33
src1, src2 pair's source buses to the source coils 61.6, 59.0   0.20, 0.20
d1, d2     pair to lna_casc and the mid-node coil  66.1, 68.0   0.24 and 0.25 bus,
                                                                0.34 cascode, 1.14
                                                                coil
o1, o2     lna_casc to out_buf and the load tanks  62.8, 61.2   0.67 buffer, 1.10
                                                                tank
outp, outn out_buf to the pins                     20.3, 20.2   3.36, 3.36
ct         lna_casc to the pin                     11.5         2.88
irep       out_buf to lna_casc                     48.5         3.63
ibias      pin to out_buf                          24.9         14.47
dq, hq     mode_ctl to dicke_sw and noise_inj      19.9, 9.4
enq, enb   mode_ctl to out_buf and noise_inj       47.7, 40.3
========== ======================================= ============ ====================

The gate line g1 has no resistance of the core's own because its pin sits on
the pair's bus at its port. The control lines carry no current that their
resistance would change, so they have none in the macro.

Three cells were re-centred on the extracted core. The drawn bond pad with
its strap and p1 line carries 30.3 fF at the top level against the 100 fF
that the macro used to estimate for it, so the pad end lost about 70 fF.
The tank lines add about 62 fF at each tank node, 6 percent of its
capacitance, and had moved the tanks' centre below the band (the gain's
spread read 2.37 dB at ss_hot), so CT1 and CT2 in lna_casc went from 16.25
to 15.15 um a side (0.47 pF). The pair's gate and source buses lie stacked
along its edge, so the assembly can reach them only at their ends, while the
cell's wiring figures count from ports near their middles. Those pieces of
bus, with the lines, cost 0.3 dB of noise figure at ss_hot. g1's bus now
runs along the north edge and takes the balun's end at its port, and the
source lines are about 12 to 27 um wide. The source and drain buses are
counted by the pair's nodal solve fed at each bus's end, and s1's rise is
drawn narrower, so that both sides see the same resistance. C_ant in
dicke_sw went from 18.5 to 16.5 um a side (0.56 pF), which moves the noise
match towards the band's top, where the noise figure is worst. Once ext_sw
had added about 90 fF at p2 the trim search at tt picked code 6, and a
larger C_ant stalled the ESD bench's negative zap until the zap benches
took their copy of the pw2nd card (section 8). C_ant is now 17.5 um a side
(about 0.63 pF), with which the search at tt picks code 7 and the noise
figure at ss_hot keeps its 0.5 dB margin by 0.014 dB (design notes 1.121
and 1.122). The lighter
pad end moved the trim null down, so R_ref's four legs in ref_trim went
from 3.27 to 5.0 um (89.1 ohm from the kit) and each code's conductance
counts for more (section 6.1). Design notes 1.87, 1.88, 1.92 and 1.93 give
the runs.

11. Macro model
===============

model/ugaro.va is a Verilog-A model of the macro for AC and noise analyses,
with the macro's pins. ``make model`` compiles it with OpenVAF into
build/model/ugaro.osdi, which ``signoff/ugaro.toml`` loads. For each Dicke
state it gives

* the pad impedance, r + 1/(g + j(w c - 1/(w l))),
* the transfer from the pad to the balun secondary,
  s_in a_in A_in(f) / (1 + j q_in (f/f_in - f_in/f)),
* and, common to both states, the amplifier from the secondary to the
  open-circuit output, s_amp a_amp A_amp(f) / (1 + j q_amp (f/f_amp - f_amp/f)),
  behind r_out,

where each s is a sign and each A(f) the product of up to two first-order
all-pass sections (1 - j f/f_a) / (1 + j f/f_a), which carry the excess
phase of the transfer without changing its magnitude.

In the antenna state the noise is a temperature T_ant at a 50 ohm source.
In the reference state the reference end is a matched load at
T_ref = (T_die + T_ant) 10^(imb/10) seen through the antenna-state input,
where imb is a cubic in (code - 8) plus the mismatch offsets of the die
times their sensitivities, and the pad's leak reaches the output through
the reference-state transfer. The ext state adds pad2: it loads its source
with r_x, and the source's voltage across r_x drives the reference end so
that a kelvin of a 50 ohm source at pad2 gives c_ext (1 + tc_ext (T_die -
t_cext)) kelvin there, while T_ref rises by dt_ext, the step of the ext
state over the reference state that is not pad2's own source; pad2 is open
in every other state. The model bench takes c_ext and dt_ext from the input
block's ext-state run with pad2's transfer at the corner, tc_ext from the
same runs at 0 and 85 C composed with the corner's amplifier, and r_x from
pad2's impedance at mid-band. At tt it reads 0.3547 against the macro's
0.3545 (model.ext_coupling and model.ext_coupling_macro), with tc_ext
-0.024 percent per K against the hot bench's -0.017 on the whole macro,
whose amplifier also follows the temperature. Each transfer is fitted in
magnitude and
phase together, as the resonance, sign and all-pass corners of least complex
error among candidates that follow |H| within 5 percent and whose peak is
at most twice the band's largest |H|.

The parameters come from ``python -m ugaro.modelbench``, the model bench of
``signoff run`` at each corner, never from the whole macro. It simulates the
two blocks of spice/ugaro.spice alone, at 1.80 V and 27 C and at the
corner: ugaro_amp (LNA with its coils and the buffer, into 0.3 pF per side)
from a differential source on the centre tap through four source impedances,
which give its gain, input impedance, noise parameters, output impedance and
common-mode input; and ugaro_input (ESD cell, drawn switch, drawn trim array
and balun) with a 50 ohm source at the pad and the secondary open, which
gives its Thevenin transfer, impedance and noise in both states at all 16
codes. ``ugaro.model`` composes the two by two-port and noise-parameter
equations and fits the forms above. The core's lines that cross between
the two blocks or reach the macro's pins (the enables, the outputs, the
control and trim pins) are in neither block.

The table below compares the model with the transistors (the macro with
every cell extracted) on the same 21 points at each corner, with the trim at
code 8, from the model bench of ``signoff run signoff/ugaro.toml``.
"Composed" is the two-port composition of the block benches before the fit,
and the fit rows are the largest misses of the fitted forms against it, at
the tester condition or the corner.

================================== ======== ======== ======== ======== ======
Figure                             tt       ss_hot   ss_cold  ff_cold  Unit
================================== ======== ======== ======== ======== ======
Gain difference, model, worst      0.102    0.096    0.101    0.133    dB
Complex error, model, worst        0.031    0.031    0.030    0.045
Gain difference, composed, worst   0.045    0.059    0.047    0.029    dB
Gain, transistors, least in band   23.78    23.73    24.39    23.60    dB
Gain, model, least in band         23.83    23.82    24.47    23.55    dB
Reference-state gain, transistors  -4.75    -3.21    -3.87    -6.22    dB
Reference-state gain, model        -4.67    -3.07    -3.72    -6.18    dB
NF, transistors, worst in band     4.74     5.95     4.69     3.94     dB
NF, composed, worst in band        4.74     5.95     4.69     3.94     dB
NF, model                          4.58     5.64     4.45     3.88     dB
S11, transistors, worst            -12.97   -13.61   -13.87   -11.30   dB
S11, model, worst                  -13.23   -13.82   -14.15   -11.88   dB
T_ant                              543      773      518      419      K
Imbalance slope, composed          -0.010   -0.008   -0.009   -0.017   dB/code
Transfer fits, worst miss          0.070    0.221    0.204    0.049    dB
Pad impedance fit, worst miss      1.4      1.5      1.6      3.8      %
Excess phase fits, worst miss      0.027    0.028    0.029    0.016
================================== ======== ======== ======== ======== ======

The complex error is the largest \|H_model / H_macro - 1\| of the antenna-state
gain over the band, held to 0.06 by a row of the project's own; before the
excess phase was fitted, the model sat 80 to 107 degrees off the transistors
and read 1.4 to 1.6 (design review, finding 23). Every excess-phase fit is
held to 0.1, and the worst is printed as model.phase_fit_error. The reference-state gain is the largest
in the band, with the antenna still driven. The model's noise temperature is
one value over the band, the band average of the composed noise, so its
noise figure is flat and reads 0.06 to 0.31 dB under the transistors' worst
point; the NF row of the specification is held on the transistors only. A
fit that misses any point by more than 5 percent stops the bench. The
mismatch dice of section 6 take their coefficients from the kit's combined
models, which the simulator reads, and the drawn sizes from the extracted
netlists.

The model carries the hot state and standby as well. In the reference state
with hot and en high, dT_hot is added to the reference end's noise
temperature at its antenna-referred input. With en low the amplifier passes
neither signal nor noise, the pad sees the antenna-state switches, and the
supply current is the standby current. dT_hot comes from a noise run of the
input block alone in the hot state, composed with the amplifier block, and
the standby current from a transient of each block alone with en low and
dicke and hot clocked at 10 MHz. The table below compares them with the
whole macro at each corner (model bench of ``signoff run``).

================================== ======== ======== ======== ======== ======
Figure                             tt       ss_hot   ss_cold  ff_cold  Unit
================================== ======== ======== ======== ======== ======
dT_hot, model                      329.1    352.2    254.8    360.4    K
dT_hot, transistors                329.1    352.2    254.5    360.3    K
Standby current, model             0.019    0.063    0.008    0.040    uA
Standby current, transistors       0.019    0.063    0.007    0.040    uA
================================== ======== ======== ======== ======== ======

The transistors' standby current is the standby bench's (section 12), which
has the reference current on a supply of its own. The model's active supply
current is the sum of the two blocks' own currents, without the reference
current that the bench supplies at ibias: 10.87 mA at tt (model.idd_ma),
as the standby bench reads for the whole macro once en has risen.

The model is small-signal: it has no transient behaviour of the switches,
no large-signal compression and no supply dependence beyond its parameter
sets, and its supply current and bias pin are held at their operating
point in each mode.

12. Modes
=========

The macro has six states, set by en, dicke, hot and ext as in the table
below. The mode gates (mode_ctl) combine the four pins: the Dicke driver
sees dicke only while en is high, and the injector's steering sees hot and
ext_sw sees ext only in the reference state with en high, hot and ext each
on its own. The reference side thus has four states. The trim is defined in
the reference state with hot and ext low, and neither the hot nor the ext
state is ever trimmed.

==== ====== ==== ==== ========== ===================================================
en   dicke  hot  ext  State      Reference end as the LNA sees it
==== ====== ==== ==== ========== ===================================================
1    0      x    x    antenna    grounded by M_ref; the LNA sees the pad
1    1      0    0    reference  R_ref at the die temperature
1    1      1    0    hot        R_ref with the injector's noise, dT_hot above it
1    1      0    1    ext        R_ref with pad2's source through S_x
1    1      1    1    ext, hot   the ext state with the injector's noise
0    x      x    x    standby    switches held in the antenna state, no bias current
==== ====== ==== ==== ========== ===================================================

12.1 Hot state
--------------

The hot source is the amplified thermal noise of an unbypassed gate
resistor, injected into p2 by noise_inj. The noise device Mn (20/0.15 um in
20 fingers, 0.28 mA and 3.3 mS at tt) takes its gate through R_g, one
res_high_po segment of 0.35 x 1.64 um (2.6 kohm), from a bypassed bias, so
its drain noise is 4kT (gamma gm + gm^2 R_g), and R_g against Mn's gate
capacitance sets a corner near 4 GHz on the schematic and near 2.9 GHz on
the extracted cell, whose gate wiring adds to that capacitance. A cascode
(Mcm) holds Mn's drain, and the current is folded at node x into a pfet
steering pair (20/0.15 um each, gates switched between vss and vdd) that a
pfet source (Mpf, 42 fingers of 4/0.5 um) feeds from vdd. The source takes
the supply step, and its reference (Mpr) is held at Mpf's own source-drain
voltage, so the fold current does not follow vdd. In the hot state the
steering drain reaches p2 through Rs (a 0.51 kohm res_high_po), and
otherwise the current goes to an equal resistor to vss, so the supply
current is the same in every active state and nothing restarts at a Dicke
edge. There is no coupling capacitor: p2 sits at 0 V DC through R_ref and
the primary, and the hot branch's DC current (about 0.25 mA) moves p2 by
well under 1 mV (the p2 step below). A constant-gm core with start-up and
power-down switches biases Mn and the fold.

An nfet noise device folded into pfet steering was chosen over a pfet noise
device, which at ss and 0 C left no headroom for the steering bias (design
note 1.42). The steering pair sits in an n-well of its own, tied to vdd in
the level above through rw_inj_well (154.1 ohm: the drain's contacts, the
well from the drain junction to its ring and the ring's contacts, from the
cell's script), inside an n+ ring to vdd and a p+ ring to vss, so a zap that
lifts p2 above vdd drives at most a few mA through Rs and the drain junction
(section 8).

The step is dT_hot = 290 K (P_hot - P_ref) / P_src, where P_hot and P_ref
are the band-integrated output noise powers in the hot and reference states
with a matched load at the pad at the die temperature, and P_src is the
50 ohm source's band-integrated share of the output noise in the antenna
state with the source at 290 K. The table below gives it at each corner from
the hot and injector benches of ``signoff run`` (every cell extracted). The
cell figures are of the extracted noise_inj alone into a 50 ohm bench load
(benches/injector.sp). The capacitance and conductance at p2 add the drawn
branch from p2 to inj, 7.4 fF from the extraction of the core's top level
(section 10.2).

=============================== ======== ======== ======== ======== ======= ======
Figure                          tt       ss_hot   ss_cold  ff_cold  Limit   Unit
=============================== ======== ======== ======== ======== ======= ======
dT_hot                          329.1    352.2    254.5    360.3    >= 150  K
dT_hot at 1.71 V                326.6    352.2    254.5    354.4            K
dT_hot at 1.89 V                331.2    358.3    258.7    360.3            K
Change over the supply          1.43     1.73     1.65     1.65     <= 2    %
Leak into the antenna state     0        0        0        0        <= 1    K
DC step at p2, hot against      0.59     0.68     0.46     0.57             mV
reference
Step into 50 ohm, cell alone    257.0    257.8    187.5    301.1            K
Capacitance at inj, cell alone  16.1     15.6     15.0     17.4     <= 20   fF
Capacitance added at p2         23.5     23.0     22.4     24.7     <= 30   fF
Conductance added at p2         0.0331   0.0267   0.0245   0.0452   <= 0.05 mS
Injector supply current         0.62     0.62     0.48     0.69             mA
=============================== ======== ======== ======== ======== ======= ======

The capacitance at inj alone is the locked row of ``signoff run
signoff/noise_inj.toml``, which runs at tt, ss_hot and ff_cold (SIGNOFF
PASS); its ss_cold figure comes from the same bench in the macro's run. The
conductance at ff_cold keeps 10 percent of margin against its row. Most of it
is the steering and fold devices' own capacitance at x, seen through the hot
steering device, and Rs was shortened from 0.74 to 0.51 kohm to take off the
part it adds (design notes 1.75 and 1.77).

The step follows the die temperature. At tt it reads 292.6 K at 0 C, 329.1 K
at 27 C and 411.3 K at 85 C, 1.40 K per K (hot.dt_hot_tc_k_per_k), which
the radiometer's calibration must carry. The leak is zero because the mode gates hold the
steering in the dummy state whenever dicke is low, so the antenna-state
circuit is the same with hot high or low. The hot state is never trimmed.
The table below gives the hot state's tone gain, power and
settling from the tran runs of ``signoff run`` (extracted), the Dicke
transient, in which hot is set during the antenna half-periods, so the hot
state starts and ends at Dicke edges.

=============================== ======== ======== ======== ======== ======= ======
Figure                          tt       ss_hot   ss_cold  ff_cold  Limit   Unit
=============================== ======== ======== ======== ======== ======= ======
Power, antenna half-periods     19.85    18.99    17.64    21.25            mW
Power, reference half-period    19.85    18.99    17.64    21.25            mW
Power, hot half-period          19.85    18.99    17.64    21.25    <= 22   mW
Tone gain, reference state      -4.85    -3.13    -3.86    -6.74            dB
Tone gain, hot state            -4.78    -3.02    -3.80    -6.67            dB
Settling after hot edges        6.8      11.1     7.9      6.1      <= 20   ns
=============================== ======== ======== ======== ======== ======= ======

The power limit applies at tt; every state stays within 0.01 mW of the
others at every corner. The settling is that of the tone to 0.1 percent of
its antenna-state amplitude, the same measure as after every Dicke edge.

The injected noise's own level is held by the row hot_level_settling: the
injector's current into p2, read through its branch resistor and averaged
over one tone cycle at the end of the 20 ns blanking after each hot edge,
lies within 0.1 percent of its value over the last 10 ns of the same
half-period. It reads 0.0066, 0.0027, 0.0052 and 0.0104 percent at tt,
ss_hot, ss_cold and ff_cold (tran.hot_level_pct of ``signoff run`` on
4296165, every cell extracted), once the steering edges were kept off the
bias core's tracks inside noise_inj (design note 1.97). The core's
extraction treats the cells' inner nets as vss, so the coupling of the
core's dq line, which runs over noise_inj and moves at the same Dicke
edges, into the injector's bias nodes is not in this figure; a cut
extraction of the core over the cell, added through a test port, put its
effect at 0.026, 0.001 and 0.038 percent at tt, ss_cold and ff_cold.

12.2 Standby
------------

With en low, power-down switches pull the gates of the bias mirror from
ibias and of the pfet mirror to their rails (ibias and irep to vss, pgate to
vdd, in out_buf), which turns off the replica, the pair, the cascodes and
the buffer, and the injector's core is pulled off likewise. The mode gates
hold the Dicke drivers' inputs low, so a Dicke clock that keeps running
recharges no switch gate. The ESD cell stays connected, and the ESD row is
taken with en low. The reference current may stay connected; it flows to
vss through the ibias switch. The table below is from the standby bench of
``signoff run``. The standby current is the supply current without the
reference current, averaged from 1 to 2 us of a transient with dicke and hot
clocked at 10 MHz. The wake-up time is that of the first of the 1.4 GHz
bursts after en rises from which the tone gain stays within 0.1 dB of its
value 3 us after en rises; the bursts end 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8,
1.0, 1.25, 1.5, 2 and 3 us after en, so the figure is quantised to them.
The start-up error is the injector core's current, read as its drop across
the core resistor, against its DC value, averaged 3.5 to 4 us after a 4 us
supply ramp with en following the supply and 2.8 to 3.0 us after en rises.

=============================== ======== ======== ======== ======== ======= ======
Figure                          tt       ss_hot   ss_cold  ff_cold  Limit   Unit
=============================== ======== ======== ======== ======== ======= ======
Standby supply current          0.019    0.063    0.007    0.040    <= 10   uA
Wake-up to 0.1 dB               0.4      0.4      0.4      0.3      <= 2    us
Start-up error                  5e-5     3e-5     6e-5     4e-5     <= 1    %
Peak supply after en rises      10.88    10.96    10.17    11.09            mA
Settled supply after en rises   10.87    10.95    10.17    11.09            mA
=============================== ======== ======== ======== ======== ======= ======

The standby current is held to 1 uA at tt as well. The peak supply current
after en rises is the settled one, so the rail clamp does not fire on the en
edge. Without the gating of dicke by en, the running clock draws 46 to
56 uA (planted fault dicke_unfrozen), and without the injector's start-up
devices, left out of its layout and its schematic alike, the core stays off
or far from its DC value after en rises (planted fault injector_no_startup,
100 to 471 percent on the start-up row).

12.3 External hot reference
---------------------------

The second pad, pad2, takes an external hot source, a noise diode of 5 to
15 dB ENR or a heated load on the board, so that the radiometer can compare
the internal hot state, whose step moves with process and die temperature,
with a source of its own. pad2 has a bond pad and an ESD cell of its own
(esd_ext), and ext_sw joins pad2's ESD node px to p2 through one series nfet
S_x, on only in the ext state. R_ref stays connected in every state, so the
ext state is the reference state with the external source in parallel, and
only the source's 50 ohm is hot: its excess reaches p2 as a current of
4k dT 50 / (50 + R_on)^2. Whenever S_x is off, a shunt S_sh (46 um) holds px
to vss, which divides a source's noise at px by R_sh / (50 + R_sh) and keeps
it out of p2 through S_x's off coupling. With ext low, p2 sees S_x's drain,
its smaller junction, and its gate overlap.

The coupling is the band-integrated antenna-referred output noise per
kelvin of pad2's source in the ext state over that per kelvin of the
antenna's source in the antenna state. A radiometer characterises it once,
against targets at the antenna, as for any coupled noise diode, and then
converts the on/off step of the external source, or of the internal hot
state against it, to antenna kelvins. The coupling follows R_on and so the
die temperature, which the model carries (section 11). The change of source
impedance between the reference and ext states is part of that calibration
and is never trimmed. The table below is from the hot, stability and
extzap benches of ``signoff run signoff/ugaro.toml`` (every cell extracted).

=============================== ======== ======== ======== ======== ======== ======
Figure                          tt       ss_hot   ss_cold  ff_cold  Limit    Unit
=============================== ======== ======== ======== ======== ======== ======
Reflection at pad2, ext state   -13.11   -13.62   -13.46   -12.75   <= -8    dB
Coupling, ext state             0.354    0.357    0.365    0.340    >= 0.25
Leak of a 9170 K source, ext    0.28     0.33     0.27     0.32     <= 0.5   K
low
K from pad2, ext state          507      669      582      505      >= 1
pad2 under +1 A                 3.30     3.25     3.40     3.24     <= 3.8   V
pad2 under -1 A                 -2.01    -1.96    -2.03    -2.03    >= -2.5  V
S_x's largest gate-to-channel   3.25     3.20     3.35     3.19              V
voltage in a zap
Ext state's noise, 290 K source 806      1069     766      655               K
Ext state over the reference    -30.5    -64.3    -26.1    -28.7             K
state, 290 K source
dT_hot in the ext state         139.3    151.4    107.3    148.1             K
dT_hot in the reference state   323.7    345.5    250.3    355.4    >= 150   K
=============================== ======== ======== ======== ======== ======== ======

The reflection is that at pad2 in the ext state with the antenna pad on its
50 ohm source, over the band; K is the mixed-mode Rollett factor from pad2
to the differential output, 10 MHz to 10 GHz. The leak is a 9170 K source
(15 dB ENR) against 290 K at pad2 with ext low, referred as dT_hot is, the
largest of the antenna, reference and hot states. In the ext state S_x sits
at Vds 0, where the kit's nfet makes only 0.79 to 0.85 of its thermal noise
in .noise (design note 1.98 and Ugaro architecture, section 8.8), so R_on's
share of the ext state's noise, and with it the ext state's printed noise,
reads 9 to 13 K low. The ext state's noise and its step over the reference
state are taken with pad2's source at 290 K; the step is negative because
the source's 50 ohm in parallel lowers the reference end's impedance more
than its own noise adds. dT_hot in the ext state is the internal hot
state's step with the external source at 290 K attached, smaller than in
the reference state because the source's 50 ohm shares the injected current.

At tt the coupling reads 0.3565 at 0 C, 0.3545 at 27 C and 0.3513 at 85 C,
-0.017 percent per K (hot.ext_coupling_tc_pct_per_k), which the back end
corrects with the die temperature. The model's coupling reads 0.3547
against the macro's 0.3545 at tt (model.ext_coupling, the model bench).

pad2 under +1 A and -1 A (150 ns, 10 ns edges, macro unpowered, ext, dicke
and en held low or high through 10 kohm) leans on esd_ext alone, because
pad2 has no Dicke switch or primary beside its node. D_up and the cell's own
clamp take the positive zap and D_dn the negative one, which S_x shares
from p2 once px falls below its threshold. The table below gives the
split from the extzap bench of ``signoff run``, the largest over the corners
and both states, and each path's metal and cuts are checked against it
(tests/test_core_wiring.py and tests/test_ext_wiring.py, the split in
tests/cases/esd_split.toml).

=============================================== ============ ======
Path                                            Largest      Unit
=============================================== ============ ======
D_up of esd_ext, +1 A                           0.990        A
esd_ext's clamp, +1 A                           0.813        A
D_dn of esd_ext, -1 A                           0.808        A
S_x, from p2 under -1 A                         0.208        A
S_sh, from vss under -1 A                       0.191        A
esd_ext's vdd line, charging the macro's vdd    0.196        A
into noise_inj from p2                          0.0001       A
=============================================== ============ ======

.. figure:: figures/esd_ext_layout.png

   Figure 14. esd_ext, drawn by layout/esd_ext.tcl through layout/esd_cell.tcl (``make gds``).

.. figure:: figures/ext_sw_layout.png

   Figure 15. ext_sw, drawn by layout/ext_sw.tcl (``make gds``).

13. Temperature sensor
======================

The reference state's noise temperature is R_ref's physical temperature,
and the hot step dT_hot and the ext coupling both move with the die
temperature, so the receiver needs the die temperature at R_ref to turn
the three states into antenna kelvins (Ugaro architecture, section 8.9).
tsense is a leaf cell that gives it as a PTAT voltage at tout for the
receiver's ADC. It is drawn and signed off as a cell of its own. It is not
yet placed in ugaro_core, so the macro has no tout pin yet (section 15).

13.1 Circuit
------------

Q1 is one substrate PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40) and Q2 eight
of them, the centre and the ring of a 5 x 5 common-centroid array whose
outer 16 units are dummies. Five equal PMOS feeds, each two 0.5/20 um
devices in series with their gates at 0 V when the cell is enabled, carry
four units of current into Q1 and one into Q2, so the two emitters run at
a current-density ratio of 32. The amplifier holds the two emitters at one
voltage and drives tout directly. A divider of 44 identical res_high_po
units (0.35 by 6 um) from tout to vss sets the bases: Q2's at v2, 9 units
up from vss plus 4 more than Q1's at v1. The loop therefore settles where
v2 - v1 = (kT/q) ln 32, and

  tout = 11 (kT/q) ln 32,   about 3.33 mV/K and 1.0 V at 300 K.

Only ratios set the output. The divider's sheet resistance and its
temperature coefficient cancel in the ratio of units, and no mirrored
current ends in a resistor. A first design mirrored the PTAT current into
R_2 through PMOS mirrors as Ugaro architecture, section 8.9 describes, and
over 20 mismatch samples it read up to 2.7 K after calibration: a mirror's
threshold mismatch gives a ratio error that moves with gm/I and therefore
with temperature, so a one-point calibration cannot remove it (design
notes, 1.105). The load on tout is driven by the amplifier and not taken
from the PTAT resistor, which is the concern of Ugaro design review,
finding 62.

The amplifier is a telescopic stage (an NMOS pair of 24/12 um in two
fingers, lvt NMOS and PMOS cascodes, an lvt PMOS load of 2/20 um) with a
PMOS output device of 20/1 um and a 0.85 pF Miller MIM. Its input common
mode is raised by v1 to two or three times Delta-V_BE above the emitters'
base level, which keeps the NMOS pair in saturation at ss_hot. The feeds
run at the full supply on their gates, where their mismatch moves the
current ratio least. A start-up kick charges both emitters four to one
while tout is below about 0.62 V, and en low turns off the feeds, the bias
and the output device and pulls tout to the divider's 0 V.

The ports are listed below.

======== ========= ==========================================================
Port     Direction Function
======== ========= ==========================================================
tout     output    PTAT voltage, 3.33 mV/K, into 10 pF and 1 Mohm
en       input     1 on, 0 off (tout at 0 V, 0.8 to 2.3 nA from vdd)
vdd      supply    1.71 to 1.89 V
vss      ground    substrate, the PNPs' collectors
======== ========= ==========================================================

13.2 Calibration and use
------------------------

A one-point calibration at 27 C fixes the slope of a line through 0 K:
T = 300.15 K x tout / tout(27 C). It removes every multiplicative error
(the divider's ratio, the feeds' ratio, the PNPs' saturation current), so
the table below gives what is left. An additive error at the amplifier's
input, V_os, leaves (T_0 - T) V_os / Delta-V_BE(T_0) with Delta-V_BE at
300 K near 89.6 mV. The receiver's back end reads tout with its ADC, takes
the die temperature from the calibrated line, and uses it for the
reference state's noise temperature, for dT_hot (section 12.1), whose
coefficient is 1.36 K per K at tt, and for the ext coupling of section
12.3.

13.3 Characteristics
--------------------

The table below gives the rows of ``signoff run signoff/tsense.toml`` on the
extracted cell (the run of ``make test`` on a clean clone of df07773), at tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, 0 C). The temperature is swept from 0 to 85 C inside the bench at
each corner's process and supply, and the calibrated error holds over 20
mismatch samples at each corner.

=============================================== ============ ============ ===========
Figure                                          Limit        Worst        At
=============================================== ============ ============ ===========
error after calibration, 20 samples             at most 1 K  0.69 K       ss_hot
slope at 27 C                                   3.0 to 3.7   3.33 mV/K    all
tout at 1.71 V, 0 to 85 C                       0.3 to 1.41  0.91 to      ff_cold,
                                                V            1.19 V       ss_hot
tout's change from 1.71 to 1.89 V               at most      0.12 K       ff_cold
                                                0.2 K
supply current with the 1 Mohm load             at most      7.08 uA      tt
                                                30 uA
start-up, 10 us after the ramp or en            at most      0.74 K       ss_hot
                                                0.1 K        (not met)
overshoot after a step into the loop            at most 5 %  5.15 %       ff_cold
                                                             (not met)
swing back after a 1 uA load step               at most 5 %  3.97 %       ff_cold
output noise, 10 Hz to 1 kHz                    printed      0.041 K rms  ss_hot
=============================================== ============ ============ ===========

Figure 16 shows the error at each
temperature: the line is each corner's run with no mismatch (0.16 to
0.25 K at worst), and the band spans its 20 samples. The spread is shared
by the PNPs' saturation-current mismatch (about 0.24 K at 85 C, since the
kit ties the PNPs' temperature exponent to that mismatch), the input pair
(about 0.2 K) and the load (0.17 K), from scratch runs at tt on the
schematic.

Two rows are not met. At ss_hot tout is 0.74 K from its final value 10 us
after en rises (0.15 K after the supply ramp, and 0.39 K after en on the
schematic): the input pair's 2.5 pF at e2
charges from Q2's 0.23 uA feed, and the loop crosses over near 100 to
150 kHz. Stronger feeds fix the start-up but raise the supply change to
0.37 K, and a smaller Miller capacitor fixes it but overshoots. The loop's
overshoot is 5.15 percent at ff_cold on the extracted cell and 4.87 percent
on the schematic. Both stand on signoff/pending.

.. figure:: figures/tsense_error.png

   Figure 16. Temperature error of tsense after the calibration at 27 C,
   extracted cell, DC runs of ``signoff run signoff/tsense.toml``.

13.4 Layout
-----------

The cell (figure 17) places the PNP array at its south-east corner and the
amplifier, the feeds, the divider's two rows of 22 units with a dummy at
each end and the Miller capacitor above and west of it, joined by a band of
met3 spines. The input pair is a 2 x 2 cross, the feeds are 4:1 in a
common-centroid stack, and the four units between v2 and v1 sit in the
middle of the second divider row. The cell is DRC- and LVS-clean
(``signoff run signoff/tsense.toml``). It is 76.6 by 136.4 um, and its
place in the core beside R_ref, north of dicke_sw, is 77 by 32.5 um with
the array's 32.4 um square hanging below it, so the cell does not fit yet
(design notes, 1.108).

.. figure:: figures/tsense_layout.png

   Figure 17. tsense, drawn by layout/tsense.tcl (``make gds``).

14. Curves
==========

Figure 10 shows gain, S11 and noise figure over the band at the four corners,
figure 11 the imbalance at every code for sample 1 at each corner,
figure 12 the Dicke transient under a -40 dBm tone, and figure 13 the model's
gain and phase against the transistors. The load tanks are centred in the
band with a loaded Q near 3.3 (12 nH coils, a 0.47 pF MIM and 1.2 kohm of
res_high_po across the pair of tanks), so the gain is flat. The table below
gives the gain's spread over 1.3 to 1.5 GHz (the gain_tilt row, at most
2.0 dB) and the effective noise bandwidth, (integral G df)^2 / integral G^2
df, as a fraction of the 200 MHz band, from the ac runs of ``signoff run``
with every cell extracted.

================ ============ ============ ============
Corner           Least gain   Tilt (dB)    Noise
                 (dB)                      bandwidth
================ ============ ============ ============
tt               23.78        1.12         0.995
ss_hot           23.73        1.18         0.995
ss_cold          24.39        1.09         0.996
ff_cold          23.60        1.62         0.988
================ ============ ============ ============

The plan's goal of 1 dB is not reached, 1.09 dB at ss_cold being the
closest. A
lower R_t buys about 0.15 dB of tilt for each 0.03 dB of noise figure at
ss_hot (design notes, 1.35).

.. figure:: figures/band.png

   Figure 10. Band curves, every cell extracted, ``signoff run signoff/ugaro.toml``.

.. figure:: figures/trim.png

   Figure 11. Imbalance against code at each corner's supply and temperature,
   every cell extracted, trim runs of ``signoff run signoff/ugaro.toml``,
   sample 1.

.. figure:: figures/dicke.png

   Figure 12. Dicke transient at tt, every cell extracted, tran run of
   ``signoff run signoff/ugaro.toml``. The figures are taken in windows
   that start 20 ns after each clock edge.

.. figure:: figures/model.png

   Figure 13. Gain and phase of the macro model (dashed) against the
   extracted macro (solid), model bench of ``signoff run signoff/ugaro.toml``.

The curves are written by ``python -m ugaro.plots`` from those runs.

15. Status
==========

Every row of the specification and every row of the macro's own is met
with all ten cells of the signal path extracted, in every active state. The sign-off of the
macro ends in the line below, and its table judges every row on the
extracted netlists (the netlist column of spec/values.csv reads
"configured" for every row).

::

  SIGNOFF PASS ugaro: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Each drawn cell's own configuration ends in SIGNOFF PASS:

::

  SIGNOFF PASS esd_pad: 6 passed; not applicable: lef, rebuilt, goals
  SIGNOFF PASS dicke_sw: 5 passed; not applicable: lef, rebuilt, goals, faults
  SIGNOFF PASS ref_trim: 5 passed; not applicable: lef, rebuilt, goals, faults
  SIGNOFF PASS lna_pair: 6 passed; not applicable: lef, rebuilt, goals
  SIGNOFF PASS lna_casc: 5 passed; not applicable: lef, rebuilt, goals, faults
  SIGNOFF PASS out_buf: 5 passed; not applicable: lef, rebuilt, goals, faults
  SIGNOFF PASS mode_ctl: 6 passed; not applicable: lef, rebuilt, goals
  SIGNOFF PASS noise_inj: 6 passed; not applicable: lef, rebuilt, goals
  SIGNOFF PASS esd_ext: 6 passed; not applicable: lef, rebuilt, goals
  SIGNOFF PASS ext_sw: 6 passed; not applicable: lef, rebuilt, goals

tsense's configuration, on the extracted cell alone, ends in SIGNOFF OPEN,
with its two unmet rows on the pending list (section 13.3).

The planted faults are caught: the trigger RC wired the wrong way round in
the ESD cells' shared drawing and in both schematics (6.07 to 8.75 V on the esd
row), the balun's secondary ends swapped where the macro joins its blocks
(2.017 on the complex error row), the model's outputs swapped (2.017 on the
complex error row), the Dicke drivers wired to the dicke pin (55.3 uA on the
standby current row), the injector's start-up devices left out of its
layout and schematic (309 percent on the start-up row), esd_ext's down diode
drawn at esd_pad's four units (3.66 to 3.71 V on its down_clamp row),
ext_sw's gate inverter left out so that ext leaves S_x's polarity wrong
(286 to 334 fF on its ext_capacitance row), one layout fault each in
lna_pair, esd_pad, mode_ctl and noise_inj, and the core's injector branch
landed on noise_inj's vss ring tap (core_inj_landing), which LVS refuses.

The pending list (signoff/pending) holds one listed miss of the project's
own tests, the trim slope under the budget of Ugaro architecture, section 4
(section 6), while the trimmed imbalance holds well inside the
specification and the project's 0.03 dB row, and the CPU time of a CI run,
130.8 CPU-minutes in a fresh clone of 5babb64 against the 120 of Ugaro
architecture, section 6. The list also holds two rows of the temperature
sensor that are not met and two parts not built yet, given in
the table below. tsense's own configuration therefore ends in SIGNOFF OPEN.

=================== ==========================================================
Item                Open
=================== ==========================================================
ci-cpu              130.8 CPU-minutes for a CI run in a fresh clone against
                    120 (Ugaro architecture, section 6)
tsense startup      0.74 K at ss_hot against 0.1 K, 10 us after en rises
                    (section 13.3)
tsense              5.15 percent at ff_cold against 5 percent
loop_stability
tsense-core         the sensor does not fit its place beside R_ref, so the
                    core has no tout pin and the macro no tsense_in_macro
                    row, and the model has no tout (section 13.4)
tsense-faults       the sensor's planted circuit and layout faults
=================== ==========================================================

The slope's entry in the list quotes the 0.008 to 0.018 dB per code of
section 6.3.
