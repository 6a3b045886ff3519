=====================================================
Ugaro Dicke-switched L-band input macro, SKY130
=====================================================

1. Description
==============

Ugaro is the input of an L-band Dicke radiometer for 1.3 to 1.5 GHz. A 1:1
balun serves as the Dicke switch and as the input match of a cascode
differential LNA. The pad drives one end of the primary and a 50 ohm
res_high_po termination drives the other. A shunt nfet grounds the reference
end in the antenna state and the pad end in the reference state, so the LNA
sees the antenna in one state and the reference, with the opposite sign, in
the other. Because the secondary drives a differential pair, both states see
the average gain of the two input devices (Frounchi, "Millimeter-Wave
Quadrature Receivers for Atmospheric Sensing and Radiometry", section 2.2).

::

  pad o--+------------+-- P1 ====== balun 4 nH, k 0.8 ====== P2 --+-------------+
         |            |                                         |             |
      esd_pad      dicke_sw (drawn)                       dicke_sw (drawn)  ref_trim (drawn)
      D_up, D_dn   M_ant 880 um, C_ant 0.70 pF            M_ref 880 um      R_ref 50 ohm, C_base,
      RC clamp                                                              4-bit trim, 80 fF unit
                        S1 ====== secondary, centre tap ====== S2
                         |        R_ct to the replica          |
                    lna_pair M1 (drawn)  --- 10 nH ---  lna_pair M2 (drawn)   Ls 0.65 nH each
                         |             mid-node coil           |
                    lna_casc M3, gate from the replica  lna_casc M4           Ld 8 nH tanks
                         |                                      |
                    out_buf M5                           out_buf M6           sinks from ibias
                         |                                      |
                       outp                                   outn            0.3 pF each

The pad end carries the pad, the ESD diodes, the off switch and a fixed MIM
(C_ant), which tunes the input match. The reference end carries the
termination, a small fixed MIM (C_base) and a 4-bit binary MIM trim. The code
is found once at the tester, at 1.80 V and 27 C, and then held. The pair
current is set by a stacked replica of the pair and its cascode, which also
biases the cascode gates, so the pair drains sit at the replica's drain
voltage at every corner.

The switches, the trim array and the input pair are drawn (section 10) and
simulated from their extracted layouts. The ESD cell, the cascodes and the
buffer are schematics with estimated wire loads, and the balun and coils are
lumped models with a Q of 8 at 1.4 GHz. Every figure below names the run
that made it. Figures marked "extracted core" come from
``signoff run signoff/ugaro.toml``, in which the three drawn cells are
extracted and the rest is schematic. Figures marked "model" come from the
Verilog-A macro model (section 11), whose parameters are taken from benches
of the macro's two blocks at the same corner.

2. Pins
=======

The macro has the pins listed below.

======== ========= ==========================================================
Pin      Direction Function
======== ========= ==========================================================
pad      inout     antenna bond pad, 50 ohm, DC at 0 V
outp     output    differential output, positive, into 0.3 pF
outn     output    differential output, negative, into 0.3 pF
vdd      supply    1.71 to 1.89 V
vss      ground    substrate and return
ibias    input     100 uA reference current sunk by the macro
dicke    input     0 antenna state, 1 reference state
trim0-3  input     trim code, trim3 the MSB, code 8 before trim
======== ========= ==========================================================

3. Operating conditions
=======================

The conditions below hold for every figure of this datasheet.

============================== ================ =============================
Condition                      Value            Source
============================== ================ =============================
supply                         1.71 to 1.89 V   specification
temperature                    0 to 85 C        specification
supply ramp, 0 to vdd          4 us or slower   ``make powerup``, schematic
blanking after a Dicke edge    20 ns            ``signoff run``, extracted core
bias reference                 100 uA into ibias
trim code                      held after test  ``make trim``
============================== ================ =============================

A faster supply ramp looks like a zap to the RC-triggered rail clamp, which
then conducts (section 8). The integrator must ignore the output for the
blanking time after each Dicke edge, because the output settles to 0.1
percent of the antenna-state tone within 12.1 ns at tt, 13.6 ns at ss_hot
and ss_cold and 11.4 ns at ff_cold (tran.settle_ns of ``signoff run``,
extracted core).

4. Electrical characteristics
=============================

The table below gives each row of the specification at each sign-off corner
(tt 1.80 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V 0 C, ff_cold 1.89 V 0 C,
with the resistor and capacitor corners that go with them), from
``signoff run signoff/ugaro.toml`` (SIGNOFF PASS). The imbalance row gives
the worst of 20 mismatch samples at each corner. The margin is taken at the
worst corner. The source column says what was simulated: "extracted" for
the extracted core, "schematic" for the ESD cell alone, "model" for the
model bench.

============================ ======== ======= ======= ======= ======= ====== ====== =========
Figure                       Limit    tt      ss_hot  ss_cold ff_cold Margin Unit   Source
============================ ======== ======= ======= ======= ======= ====== ====== =========
Noise figure, worst in band  <= 6.5   4.49    5.68    4.38    3.79    0.82   dB     extracted
Gain 2|Vod|/|Vs|, worst      >= 10    20.0    19.7    20.7    20.4    9.7    dB     extracted
S11, worst in band           <= -8    -10.52  -9.76   -10.49  -10.64  1.76   dB     extracted
Imbalance after trim         <= 0.1   0.005   0.009   0.007   0.025   0.075  dB     extracted
K, antenna state             >= 1     49      99      81      36      35            extracted
K, reference state           >= 1     3905    7021    6939    3956    3904          extracted
Pad peak at +1 A             <= 4.0   2.92    2.88    3.12    2.83    0.88   V      schematic
Power                        <= 22    19.1                            2.9    mW     extracted
Tone gain, antenna state     >= 10    21.9                            11.9   dB     extracted
Tone contrast                >= 10    30.3    28.2    29.6    32.5    18.2   dB     extracted
Model gain against           <= 0.5   0.10    0.14    0.11    0.09    0.36   dB     model and
transistors                                                                         extracted
Noise figure (stretch)       <= 5.0   4.49                            0.51   dB     extracted
Isolation (stretch)          >= 25    30.0    27.8    29.4    32.3    2.8    dB     extracted
============================ ======== ======= ======= ======= ======= ====== ====== =========

The tone gain and the power are held at tt only, as the specification gives
them. The ESD row is taken on the unpowered macro (section 8). The model row
is the largest difference of the antenna-state gain over the band between
the compiled model and the extracted core on the same points (section 11).

5. Noise
========

The table below gives the share of the in-band output noise of each group
of devices in the antenna state, from the noise runs of ``signoff run`` on
the extracted core, read by ``python -m ugaro.contributions``.

================================== ========= ==============
Contributor                        tt (%)    ss_hot (%)
================================== ========= ==============
source, 50 ohm at 290 K            36.2      27.8
input pair M1, M2                  27.0      34.7
balun windings                     15.3      14.2
buffer and bias                    6.3       6.0
pair gate resistance               4.2       3.7
cascodes M3, M4                    3.8       5.4
source coils                       2.0       1.8
mid-node coil                      1.8       2.2
Dicke switches, C_ant and wiring   1.7       2.1
load coils                         1.7       2.0
================================== ========= ==============

The source is held at 290 K by ``dtemp`` whatever the die temperature, and
the noise bench checks its share against 4kT0R before it prints a noise
figure. The kit's FET model has no gate resistance and the layout is
extracted for capacitance only, so the pair's gate resistance (1.0 ohm per
side, from the drawn fingers and strap) and the switch path's wiring
resistance (0.35 ohm per end) are resistors in the SPICE level above the
cells. ngspice devices are silent in transient, so the noise figure comes
from .noise only.

6. Trim
=======

The tester measures the output noise power in both states, with a matched
load on the pad, at all 16 codes, and writes ``code,antenna_dbm,reference_dbm``.
``make trim DATA=tester.csv`` picks the code of least imbalance, the lower
code on a tie, comparing the values as written in decimal, and prints the
code and the signed imbalance. The table below gives the trim over 20
mismatch samples at each corner, from the trim runs of ``signoff run`` on
the extracted core, with the code found at 1.80 V and 27 C and then held.

================ ============ ============ ========== ============ =============
Corner           Untrimmed    Trimmed      Code       Slope        Zero crossing
                 (dB)         worst (dB)   picked     (dB/code)    (code)
================ ============ ============ ========== ============ =============
tt               0.009-0.011  0.005        9          -0.014       8.7 to 8.8
ss_hot           0.006-0.010  0.009        9          -0.015       8.4 to 8.7
ss_cold          0.009-0.014  0.007        9          -0.016       8.6 to 8.8
ff_cold          0.041-0.053  0.025        5, 6       -0.010       1.9 to 3.6
================ ============ ============ ========== ============ =============

The imbalance falls monotonically with the code at every corner and sample.
The slope is below the 0.03 dB per code that the plan budgeted, because the
drawn switches leave the pad end room for only 0.70 pF of C_ant, and code 8
may carry no more capacitance than the pad end.

The yield below comes from the model bench of ``signoff run`` (model): 200
dice of mismatch offsets, drawn with a fixed seed from the kit's mismatch
coefficients and the drawn devices (section 11), each trimmed at 1.80 V and
27 C by ``ugaro.trim`` on a tester CSV that the model writes, then measured
by the model at the corner with the code held.

================ ============= ============== ============ ================
Corner           Within 0.1 dB Worst trimmed  Code picked  Untrimmed, code
                 (of 200)      (dB)                        8, no mismatch
================ ============= ============== ============ ================
tt               200           0.0058         9            0.010
ss_hot           200           0.0083         9            0.008
ss_cold          200           0.0062         9            0.011
ff_cold          200           0.022          5            -0.047
================ ============= ============== ============ ================

The dice vary the trim units, C_base, C_ant and the R_ref legs, the devices
that set the reference end against the pad end. Their spread is small: one
80 fF unit has a sigma of 0.37 fF by the kit's MIM coefficient, and moving
the reference end by 1 fF moves the imbalance by 0.00018 dB at tt, so every
die picks the same code as the nominal. The switches' and the pair's
mismatch are not in the dice: the pair is common to both states, and the
switches' threshold sigma over 880 um is 0.3 mV by the kit's coefficient.
Over the dice, the untrimmed imbalance at 1.80 V and 27 C has a sigma of
0.00052 dB (model bench at tt), against 0.00051 dB over the 20 transistor
samples of the trim run at tt, in which the kit varies every device.

7. Bias and power-up
====================

The table below gives the LNA bias at each corner from ``make bench-bias``
(plain ngspice on the schematic, with the kit's process sections and typical
resistors and capacitors).

================ ============ ============ ============ ============
Corner           Pair current M10 above    M12 above    Pair drain
                 per side     Vdsat        Vdsat        less replica
================ ============ ============ ============ ============
tt, 27 C         4.14 mA      0.50 V       0.26 V       -27 mV
ss, 85 C         4.14 mA      0.44 V       0.14 V       -39 mV
ss, 0 C          3.86 mA      0.36 V       0.063 V      -34 mV
ff, 0 C          4.25 mA      0.58 V       0.45 V       -13 mV
================ ============ ============ ============ ============

The pair current stays within 7 percent of its tt value. The table below
gives the peak supply current for linear supply ramps of 1 to 10 us with the
reference current ramped alike, from ``make powerup`` on the schematic.

================ ========= ========= ========= =========
Corner           1 us      2 us      4 us      10 us
================ ========= ========= ========= =========
tt, 27 C         1015 mA   409 mA    10.5 mA   10.5 mA
ss, 85 C         846 mA    350 mA    10.5 mA   10.5 mA
ss, 0 C          848 mA    9.9 mA    9.9 mA    9.9 mA
ff, 0 C          1365 mA   579 mA    10.8 mA   10.8 mA
================ ========= ========= ========= =========

At 4 us and slower the peak is the macro's own supply current, so the clamp
stays off. Within a 10 us ramp the pair current reaches 1 percent of its DC
value 9.94 to 9.97 us after the start, and at the end of the run the replica
node lies within 3 uV of the DC solution at every corner.

8. Protection
=============

The table below gives the pad voltage under a 1 A, 150 ns injection with
10 ns edges, with vdd floating, from the esd runs of ``signoff run`` (schematic
ESD cell in the extracted core).

============== ================= ============= ==================
Corner         Peak at +1 A (V)  D_up drop (V) Pad at -1 A (V)
============== ================= ============= ==================
tt             2.92              0.94          -1.16
ss_hot         2.88              0.82          -1.11
ss_cold        3.12              1.01          -1.18
ff_cold        2.83              0.99          -1.18
============== ================= ============= ==================

The limit is 4.0 V. D_up is ten pd2nw_05v5_esd units, D_dn four
pw2nd_05v5_esd units, and the clamp a 3 mm nfet_01v8 with an RC trigger of
about 1 us. Powered at vdd with the pad at 0 V, the ESD cell draws 3.6 nA at
tt, 33 nA at ss, 85 C, 1.71 V and 0.24 uA at ff, 85 C, 1.89 V
(``make bench-leakage``, schematic).

9. Stability
============

The table below gives the least mixed-mode Rollett K, the largest |Delta|
and the least mu from the single-ended pad (50 ohm) to the differential
output (100 ohm), with the 0.3 pF loads fitted, over 10 MHz to 10 GHz, from
the stability runs of ``signoff run`` on the extracted core.

================ ======== ========= ======== ======== ========= ========
Corner           K, ant   |Delta|   mu, ant  K, ref   |Delta|   mu, ref
================ ======== ========= ======== ======== ========= ========
tt               49       0.63      1.56     3905     0.61      1.56
ss_hot           99       0.66      1.50     7021     0.63      1.50
ss_cold          81       0.63      1.56     6939     0.61      1.56
ff_cold          36       0.57      1.71     3956     0.56      1.71
================ ======== ========= ======== ======== ========= ========

K above 1 with |Delta| below 1, and mu above 1, each show unconditional
stability. No block is self-biased, so no start-up row applies.

10. Drawn cells
===============

The three cells below are drawn by Magic Tcl scripts in layout/ with the
kit's device generators and straight metal, and pass DRC (the kit's KLayout
deck and Magic's full rules), LVS in netgen and extraction in
``signoff run signoff/CELL.toml``, together with one row on each cell alone.

========== ============ ================================== ========================= ==========
Cell       Area (um2)   Matching                           Row on the cell           Worst
========== ============ ================================== ========================= ==========
dicke_sw   5136         M_ant and M_ref interleaved in     R_on at most 1.7 ohm      1.49 ohm,
                        A B B A / B A A B rows                                       ss_hot
ref_trim   9304         C_base and 15 units common-        DNL at most 0.5 LSB,      0.12 LSB,
                        centroid in a ring of 20 dummies   20 samples                ss_hot
lna_pair   12650        cross-coupled quad, dummy fingers  fT at least 1.8 GHz       1.86 GHz,
                        at both ends of every row                                    ss_hot
========== ============ ================================== ========================= ==========

The switch's R_on includes the wiring resistance of spice/wiring.spice.
The trim array's LSB is 74 fF at tt on the extracted cell, with 0.24 pF at
code 0 and 1.36 pF at code 15, and the termination reads 49 ohm in parallel
(trimcell bench of ``signoff run signoff/ref_trim.toml``). Every row in the
table above is simulated on the extracted cell.
The pair's fT includes the gate-source MIMs and the drawn gate wiring. The
macro simulates merged copies of the extracted netlists
(``python -m ugaro.merge``), in which parallel fingers are one instance.

.. figure:: figures/dicke_sw_layout.png

   Figure 1. dicke_sw, drawn by layout/dicke_sw.tcl (``make gds``).

.. figure:: figures/ref_trim_layout.png

   Figure 2. ref_trim, drawn by layout/ref_trim.tcl (``make gds``).

.. figure:: figures/lna_pair_layout.png

   Figure 3. lna_pair, drawn by layout/lna_pair.tcl (``make gds``).

The pictures are written by ``python -m ugaro.layout_png`` from the built
GDS.

11. Macro model
===============

model/ugaro.va is a Verilog-A model of the macro for AC and noise analyses,
with the macro's pins. ``make model`` compiles it with OpenVAF into
build/model/ugaro.osdi, which ``signoff/ugaro.toml`` loads. For each Dicke
state it gives

* the pad impedance, r + 1/(g + j(w c - 1/(w l))),
* the transfer from the pad to the balun secondary,
  a_in / (1 + j q_in (f/f_in - f_in/f)),
* and, common to both states, the amplifier from the secondary to the
  open-circuit output, a_amp / (1 + j q_amp (f/f_amp - f_amp/f)), behind
  r_out.

In the antenna state the noise is a temperature T_ant at a 50 ohm source.
In the reference state the reference end is a matched load at
T_ref = (T_die + T_ant) 10^(imb/10) seen through the antenna-state input,
where imb is a cubic in (code - 8) plus the mismatch offsets of the die
times their sensitivities, and the pad's leak reaches the output through
the reference-state transfer. The magnitudes of the transfers are fitted,
and their phases are those of the forms above.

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
equations and fits the forms above. The output lines between the buffer and
the macro edge are in neither block.

The table below compares the model with the transistors (extracted core) on
the same 21 points at each corner, with the trim at code 8, from the model
bench of ``signoff run signoff/ugaro.toml``. "Composed" is the two-port
composition of the block benches before the fit, and the two fit rows are
the largest misses of the fitted forms against it, at the tester condition
or the corner.

================================== ======== ======== ======== ======== ======
Figure                             tt       ss_hot   ss_cold  ff_cold  Unit
================================== ======== ======== ======== ======== ======
Gain difference, model, worst      0.10     0.14     0.11     0.09     dB
Gain difference, composed, worst   0.022    0.026    0.021    0.016    dB
Gain, transistors, least in band   19.98    19.71    20.69    20.39    dB
Gain, model, least in band         20.06    19.85    20.80    20.38    dB
Reference-state gain, transistors  -5.81    -3.02    -3.58    -8.32    dB
Reference-state gain, model        -5.76    -2.99    -3.56    -8.28    dB
NF, transistors, worst in band     4.49     5.68     4.38     3.79     dB
NF, composed, worst in band        4.49     5.68     4.38     3.79     dB
NF, model                          4.41     5.57     4.30     3.66     dB
S11, transistors, worst            -10.52   -9.76    -10.49   -10.64   dB
S11, model, worst                  -10.75   -9.85    -10.66   -10.92   dB
T_ant                              511      755      490      383      K
Imbalance slope, composed          -0.014   -0.015   -0.016   -0.010   dB/code
Transfer fits, worst miss          0.009    0.021    0.015    0.007    dB
Pad impedance fit, worst miss      1.7      1.3      1.5      2.5      %
================================== ======== ======== ======== ======== ======

The reference-state gain is the largest in the band, with the antenna
still driven. The model's noise temperature is one value over the band, the
band average of the composed noise, so its noise figure is flat and reads
0.08 to 0.14 dB under the transistors' worst point; the NF row of the
specification is held on the transistors only. A fit that misses any point
by more than 5 percent stops the bench. The mismatch dice of section 6 use, per trim unit, the kit's MIM
coefficient (2.8 percent um) on the drawn 6.2 um units (0.37 fF), 0.25 fF
for C_base, 1.06 fF for C_ant, and 0.38 percent for the four R_ref legs in
parallel from the kit's body and head coefficients of res_high_po_5p73,
read from the kit's model files and the extracted netlists.

The model is small-signal: it has no transient behaviour of the switches,
no large-signal compression and no supply dependence beyond its parameter
sets, and its supply current and bias pin are held at their operating
point.

12. Curves
==========

Figure 4 shows gain, S11 and noise figure over the band at the four corners,
figure 5 the imbalance at every code for sample 1 at each corner,
figure 6 the Dicke transient under a -40 dBm tone, and figure 7 the model's
gain in both states against the transistors.

.. figure:: figures/band.png

   Figure 4. Band curves, extracted core, ``signoff run signoff/ugaro.toml``.

.. figure:: figures/trim.png

   Figure 5. Imbalance against code at each corner's supply and temperature,
   extracted core, trim runs of ``signoff run signoff/ugaro.toml``, sample 1.

.. figure:: figures/dicke.png

   Figure 6. Dicke transient at tt, extracted core, tran run of
   ``signoff run signoff/ugaro.toml``. The figures are taken in windows that
   start 20 ns after each clock edge.

.. figure:: figures/model.png

   Figure 7. Gain of the macro model (dashed) against the extracted core
   (solid) in the antenna and reference states, model bench of
   ``signoff run signoff/ugaro.toml``.

The curves are written by ``python -m ugaro.plots`` from those runs.

13. Status
==========

``signoff run signoff/ugaro.toml`` and the runs of the three drawn cells end
in SIGNOFF PASS, and every row of the specification is built and met. The
pending list holds one listed miss of the project's own tests: the trim
slope is under the plan's budget (section 6), and the trimmed imbalance
still holds with 0.075 dB of margin.
