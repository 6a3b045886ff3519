=====================================================
Ugaro Dicke-switched L-band input macro, SKY130
=====================================================

1. Description
==============

Ugaro is the input of an L-band Dicke radiometer. A 1:1 balun serves as the
Dicke switch and as the input match of a cascode differential LNA. The pad
drives one end of the primary and a 50 ohm res_high_po termination drives the
other. A shunt nfet grounds the reference end in the antenna state and the
pad end in the reference state, so the LNA sees the antenna in one state and
the reference, with the opposite sign, in the other. Because the secondary
drives a differential pair, both states see the average gain of the two input
devices (Frounchi, "Millimeter-Wave Quadrature Receivers for Atmospheric
Sensing and Radiometry", section 2.2).

The pad end carries the pad, the ESD diodes, the off switch and a fixed MIM
(C_ant). The reference end carries the termination, a fixed MIM (C_base) and a
4-bit binary MIM trim of 100 fF units. C_ant is the same kind of capacitor as
the reference end's MIM at code 8, so the cap corner moves both ends together.
The code is found once at the tester, at 1.80 V and 27 C, and then held.

All figures in this datasheet are from the schematic, simulated with junction
areas and estimated wire loads. No block is drawn yet, and the Verilog-A model
does not exist yet.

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

3. Operation
============

3.1 Dicke states
----------------

With dicke low, M_ref (640 um) grounds the reference end and the pad signal
reaches the LNA. With dicke high, M_ant grounds the pad end and the
termination's thermal noise reaches the LNA through the primary. Both switches
were sized for an on-resistance of about 1.6 ohm at ss, 85 C, 1.71 V, from a
DC run of one switch alone on the schematic, which is not kept in the
project. The tone contrast between the states is at least 27 dB at every
corner (``signoff run``, schematic).

3.2 Bias
--------

The 100 uA at ibias is mirrored 10:1 into the two follower sinks and 1:1
through a pfet mirror into the gate-bias replica. The replica is 1/33 of the
input pair and sets about 4 mA in each side at tt, through the 2 kohm
centre-tap resistor, as the 18.6 mW of the tt transient of ``signoff run``
implies (schematic). Supply ramps must be slower than about 10 us, because
faster ramps trigger the rail clamp of the ESD cell. That limit is from ramp
runs of the ESD cell alone on the schematic, which are not kept in the
project.

3.3 Trim
--------

The tester measures the output noise power in both states, with a matched load
on the pad, at all 16 codes, and writes ``code,antenna_dbm,reference_dbm``.
``make trim DATA=tester.csv`` picks the code of least imbalance, the lower
code on a tie, comparing the values as written in decimal. The imbalance
falls monotonically with the code, by 0.019 to 0.023 dB per code, and crosses
zero between codes 7.6 and 9.3 at the four corners and 20 samples of the trim
runs of ``signoff run`` (schematic, figure 2).

4. Electrical characteristics
=============================

The table below gives each row of the specification at each sign-off corner,
from ``signoff run signoff/ugaro.toml`` on the schematic. The imbalance rows
give the range over 20 mismatch samples at each corner.

============================ ======== ======= ======= ======= ======= ======
Figure                       Limit    tt      ss_hot  ss_cold ff_cold Unit
============================ ======== ======= ======= ======= ======= ======
Noise figure, worst in band  <= 6.5   4.00    5.68    4.30    3.03    dB
Gain 2|Vod|/|Vs|, worst      >= 10    22.6    20.9    22.0    24.7    dB
S11, worst in band           <= -8    -9.69   -8.97   -9.78   -9.10   dB
Imbalance after trim         <= 0.1   0.007   0.007   0.003   0.030   dB
Imbalance at code 8          none     0.031   0.007   0.003   0.008   dB
Code picked                  none     9       8       8       9
K, antenna state             >= 1     52      73      65      35
K, reference state           >= 1     4543    4727    5102    3745
Tone gain, antenna state     >= 10    24.7                            dB
Tone contrast                >= 10    29.4    27.0    28.7    32.1    dB
Power                        <= 22    18.6                            mW
Isolation (stretch)          >= 25    29.1    26.7    28.5    31.8    dB
============================ ======== ======= ======= ======= ======= ======

The tone gain and the power are held at tt only, as the specification gives
them. K is the mixed-mode Rollett factor from the single-ended pad (50 ohm)
to the differential output (100 ohm), with the 0.3 pF loads fitted, least
over 10 MHz to 10 GHz.

5. Noise
========

The table below gives the share of the in-band output noise of each block in
the antenna state, from ``make bench-noise`` in plain ngspice on the schematic
at tt, 27 C, 1.8 V and at the kit's ss section, 85 C, 1.71 V, which carries
typical resistors and capacitors.

================================== ========= ==============
Contributor                        tt (%)    ss, 85 C (%)
================================== ========= ==============
source, 50 ohm at 290 K            40.7      28.6
input pair M1, M2                  23.3      28.5
balun windings                     17.1      14.5
cascodes M3, M4                    9.9       17.2
buffer and bias                    3.7       5.5
source coils                       2.2       1.9
reference end (off M_ref, trim)    1.5       1.7
load coils                         1.4       1.9
pad end (ESD, off M_ant, C_ant)    0.0       0.0
================================== ========= ==============

The source is held at 290 K by ``dtemp`` whatever the die temperature, and
the noise bench checks its share against 4kT0R before it prints a noise
figure.

6. Protection
=============

The table below gives the pad voltage under a 1 A, 150 ns injection with
10 ns edges, with vdd floating, from ``tests/test_esd_corners.py``
(``make bench-esd``, plain ngspice on the schematic, the kit's process
sections with typical resistors and capacitors).

============== ================= ============= ==================
Corner         Peak at +1 A (V)  D_up drop (V) Pad at -1 A (V)
============== ================= ============= ==================
tt, 27 C       2.75              0.96          -1.17
ss, 85 C       2.66              0.83          -1.12
ss, 0 C        2.91              1.02          -1.19
ff, 0 C        2.75              1.01          -1.19
============== ================= ============= ==================

The limit is 4.0 V. D_up is ten pd2nw_05v5_esd units, D_dn four pw2nd_05v5_esd
units, and the clamp a 3 mm nfet_01v8 with an RC trigger of about 1 us. Its
hold time of about 0.7 us is from zap runs of the ESD cell alone on the
schematic, which are not kept in the project.

7. Curves
=========

Figure 1 shows gain, isolation, S11 and noise figure over the band, figure 2
the imbalance at every code for sample 1 at each corner, and figure 3 the
Dicke transient under a -40 dBm tone.

.. figure:: figures/band.png

   Figure 1. Band curves, schematic, ``make sim`` at tt, 27 C, 1.8 V.

.. figure:: figures/trim.png

   Figure 2. Imbalance against code at each corner's supply and temperature,
   schematic, trim runs of ``signoff run signoff/ugaro.toml``, sample 1.

.. figure:: figures/dicke.png

   Figure 3. Dicke transient, schematic, ``make sim`` at tt, 27 C, 1.8 V. The
   spikes at the falling clock edge settle within 10 ns, before the
   measurement windows.

The figures are written by ``python -m ugaro.plots`` from those runs.

8. Status
=========

The esd row is measured by the stand-in test because signoff does not run the
unpowered bench (see signoff/pending). The drawn core, the Verilog-A model,
the model's agreement row and the planted faults are not built yet. The trim
slope is under the 0.03 dB per code of the plan's budget, which is a listed
miss of the project's own tests.
