====================
Ugaro design notes
====================

1. Design failures
==================

Each failure met while building the macro is kept below with its cause and
its fix. The figures of a failed version come from runs of
benches/noise.sp, benches/ac.sp, benches/esd.sp and the trim search on that
version of the schematic, either in plain ngspice without the kit's spinit
(see 1.6) or through ``signoff run``. Those versions are not kept. The figures of the fixes
are from ``signoff run signoff/ugaro.toml`` on the schematic.

1.1 Trim with almost no first-order slope
-----------------------------------------

With a broadband input and no pad-end capacitor, a reference-end capacitance
step moved the imbalance by only 0.1 dB per pF, about 0.008 dB per 80 fF
code. The output noise was close to stationary in the source susceptance, as
the design review predicted. The per-frequency change was large but changed
sign inside the band, so the band power hardly moved. The fix is C_ant at the
pad end, the same kind of MIM as the reference end carries at code 8, with
100 fF trim units. The slope came to 0.019 to 0.023 dB per code at the four
corners.

1.2 Noise figure of 8 dB at ss_hot with a 7 mm pair
---------------------------------------------------

The first pair was 7 mm per side with 2 mm cascodes at 3.6 mA. It ran at
0.5 uA/um, deep in weak inversion, with an fT near 3 GHz, and its drain node
carried several pF, so the cascodes passed a quarter of the output noise. The
noise figure was 5.6 dB at tt and 8.0 dB at ss_hot. The fix is a 3 mm pair
with 1.8 pF gate-source MIMs to keep the input tuning, 1 mm cascodes and
about 4 mA per side. The noise figure came to 4.0 dB at tt and 5.7 dB at
ss_hot.

1.3 A centred load tank removes the trim slope
----------------------------------------------

Centring the tank at 1.4 GHz (0.88 pF in place of 0.5 pF) raised the gain by
about 4 dB and improved S11, but the trim slope fell to 0.007 dB per code and
the ff_cold crossing moved to code 14. The tank weights the band and turns
the input's antisymmetric sensitivity into a net slope, so the tank is kept
peaked above the band.

1.4 A larger trim unit costs S11 margin
---------------------------------------

A 150 fF unit with a larger C_ant and 3.3 nH windings gave 0.032 dB per code
at tt, inside the plan's budget, but 0.025 at ss_hot and an S11 of -8.5 dB at
ff_cold. The 100 fF unit is kept, and the slope budget stays a listed miss.

1.5 Wide devices find no model
------------------------------

A single nfet_01v8 instance of W = 4000 um with nf = 400 gave "could not find
a valid modelname" in a plain run without the kit's spinit. Every large device is
built from 10 um, nf = 2 units with a multiplier, which also keeps the
simulated device count low.

1.6 Plain runs differed from signoff
------------------------------------

``make sim`` first gave 0.3 dB more gain and 0.6 mW more power than signoff.
The kit's spinit sets ``ngbehavior=hsa``, which changes how the models read W
and nf. Every plain run now has the kit's spinit beside its deck, and the two
agree to the printed digit.

1.7 ngspice control-language traps
----------------------------------

``pi`` is not defined in ``.param`` expressions, so the coil models use their
own ``twopi``. ``$&code.txt`` reads a vector named ``code.txt``, so the trim
search writes one block per code. ``reset`` restores every altered source,
and ``option temp`` must follow it, so each phase of the trim search sets its
supply by ``alterparam`` and ``reset`` and then its temperature. A noise sweep
of one point makes no spectrum plot, so every sweep has several points. A
deck with no ``.temp`` has no ``$temp`` variable, so the noise bench falls
back to 27 C there.

1.8 ESD chain leakage
---------------------

The first clamp driver used L = 0.15 pfets and leaked 7.6 uA at ff, 85 C.
Every pfet of the trigger chain now has L = 0.25. The powered cell then
draws 3.6 nA at tt, 33 nA at ss, 85 C, 1.71 V and 0.24 uA at ff, 85 C,
1.89 V with the pad at 0 V (``make bench-leakage`` at each corner). An
earlier note gave 0.3 nA at tt, which no kept run reproduces.

1.9 ESD peak between time steps
-------------------------------

In the whole macro the +1 A peak is a spike about 0.9 ns into the edge,
because the core supply carries no large decoupling. A 0.1 ns step read it
about 75 mV low, so the positive zap is stepped at 20 ps.

1.10 Pair current set by the replica's drain voltage
------------------------------------------------------

The first replica was a diode at 0.63 V of Vds while the pair drains sat at
0.85 to 1.11 V under cascodes gated from vdd, so short-channel effects made
the ratio 36 to 55 in place of 33 and the pair ran 3.17 to 5.19 mA per side.
A cascode with its gate at vdd cannot sit in a diode-connected replica,
because its drain would have to lie below its source. The fix is a stacked
replica: the diode Mrep under the diode Mrc, whose top node biases the
cascode gates through a 5.5 pF decoupling MIM. The pair drains then sit
within 30 mV of the replica's Vds, and ``make bench-bias`` gives 3.86 to
4.25 mA per side over the four corners against 4.14 mA at tt.

1.11 Mirror headroom under the stacked replica
----------------------------------------------

The replica stack puts irep at about 1.56 V at ss, 0 C, so the pfet mirror
M12 had 44 mV above Vdsat at 1.71 V once M11 and M12 were widened for the
headroom of M10. Mrc runs at 0.4 of the cascodes' current density, which
lowers irep by about 20 mV and leaves M12 63 mV. The mirror delivers 91 uA
of the 100 uA, so the pair ratio is 50 for about 4.1 mA per side.

1.12 A transient of ten minutes on the extracted pair
-----------------------------------------------------

Magic extracts each of the 1200 fingers of the pair as a device of its own.
The Dicke transient then took 9 min 52 s at one corner, against 14.5 s with
the fingers merged. ``python -m ugaro.merge`` merges fingers with the same
nets and sizes into one instance with the sum of their junctions, and the
macro simulates that copy. The gain at tt agreed to 1e-5 dB.

1.13 Drain capacitance of the drawn pair
----------------------------------------

The drawn pair carries 0.74 pF of wiring on each drain, 0.57 pF of it to the
source stripes beside it. With the extracted pair the noise figure at
ss_hot rose to 6.28 dB, the cascodes carrying 18 percent of the output
noise. A 10 nH coil across the two drains
resonates that node near the band, and the 0.6 mm cascodes with it carry
5.4 percent. The noise figure came to 5.68 dB at ss_hot.

1.14 Drawn switches add 0.35 pF at each end
-------------------------------------------

The drawn switch array adds about 0.35 pF at each end beyond the schematic's
junctions, so S11 fell to -7.3 dB at ss_hot with the first cut's C_ant.
C_ant had to shrink to 16 um for -10 dB, but the reference end kept its
array, and the trim null moved to code 5 at tt and below code 1 at ff_cold.
A lower balun inductance (3.2 nH) restored S11 at a larger C_ant, but put
ff_cold at the noise-stationary point, with 0.005 dB per code and no
crossing, and 0.7 nH source coils halved the slope. The fix takes
capacitance from the reference end: 80 fF trim units, 880 um switches in
place of 1000 um (1.49 ohm at ss_hot) and C_base at 4 um. With C_ant at
18.5 um, S11 is -9.76 dB at ss_hot and the null crosses between codes 8.4
and 8.8 at tt, ss_hot and ss_cold, and between 1.9 and 3.6 at ff_cold.

1.15 Switch resistance counted twice by the resistance extraction
-----------------------------------------------------------------

Magic's resistance extraction of the switch gives each diffusion column its
contact and sheet resistance, while each extracted finger keeps the model's
own source and drain resistance for the same path, about 0.15 ohm of the
880 um switch. The switch is therefore extracted for capacitance only, as
in the macro, and its wiring resistance (0.35 ohm) is a series resistor in
spice/wiring.spice, taken from the difference of the two extractions less
that share.

1.16 Two layout script traps
----------------------------

Magic's full DRC run before ``gds write`` stripped the RPM marker from the
reference resistors, which then came back as generic poly and failed LVS, so
the ref_trim script writes its GDS first. The dicke_sw script rounded its
count of p lines to the nearest even number, which at 880 um made the met5
lines 1.14 um wide against the 1.6 um rule; it now rounds down.

1.17 A pad conductance held constant over the band
--------------------------------------------------

The first cut of the macro model gave the pad a parallel tank with one
conductance. The composed pad admittance in the antenna state has a real
part that rises from 12.2 to 17.3 mS over the band at tt, faster than a
series R and C branch can give, so the model's divider at the source was
wrong at both band edges: 0.65 dB of gain error at tt and S11 of -9.2 dB
against -10.5 dB on the transistors (model bench at tt). The fix is a series
resistance ahead of the tank, r + 1/(g + j(wc - 1/(wl))), which is how the
pad's capacitance and winding look with the amplifier seen through the
balun: the fit is within 1.7 percent of the composed impedance at tt (2.5
percent at ff_cold, model.pad_fit_error) and the gain error is 0.10 dB at
tt, both from the model bench.

1.18 Resonance fits of almost flat responses
--------------------------------------------

The pad-to-secondary transfer varies by 4 percent over the band at ff_cold,
and the linear fit of 1/|H|^2 then gave its f^2 coefficient a small negative
value, which no resonance has, and the model bench stopped. A coefficient
that comes out negative is now held at a millionth of the mean (a resonance
far outside the band, as the data says), the other two are refitted, and a
fit that misses any point by more than 5 percent fails. Every resonance fit
of the four corners, at the tester condition and at the corner, is within
0.021 dB of the composed response (model.transfer_fit_db, model bench of
signoff run).

1.19 A model that followed the magnitude only
---------------------------------------------

The resonance fits of the macro model matched |H|, which is all that the
locked model row compares, and left the phase of each transfer to the fitted
resonator. At tt, 1.4 GHz the transistors' antenna-state transfer sat at
157.7 degrees and the model's at 62.2, and a model with its outputs swapped
still passed the row. Each fitted transfer now also gets a sign and up to two
first-order all-pass sections, which follow its excess phase without moving
its magnitude, and model.complex_err holds the antenna-state transfer to
0.06 (model bench of ``signoff run``). The reference-state input's excess
phase rises with frequency, a negative delay that no all-pass section
gives, so its fit is held to 0.1 and printed as model.phase_fit_error.

1.20 All-pass corners on a grid
-------------------------------

The first excess-phase fit took the corners from a log grid of 5 percent
steps, so a transfer with one section at 3 GHz came back as two sections,
at 3.44 and 28 GHz, that fitted the grid better than one section on it
(tests/test_model.py). Each corner is now refined about its grid point, and
the fewest sections within twice the best error are kept.

1.21 S11 lost to the drawn cascodes and the pair's wiring
---------------------------------------------------------

The pair's source and drain resistors and the mirrored buses took S11 at
ss_hot from -9.76 to -9.32 dB, and the extracted cascode cell, whose drain
and source stripes couple 84 fF per side from the tank to the pair drain,
took it to -8.88 dB, under the -9 dB that the design keeps (``signoff sim``
of the ac bench at ss_hot, the other cells extracted as they then were).
A sweep of one element at a time at ss_hot gave -9.00 dB with 16 um tank
MIMs, at 1.7 dB less gain, -9.49 dB with 3.7 nH windings, -9.11 dB with a
12 nH mid-node coil, and -9.69 and -10.07 dB with 0.75 and 0.8 nH source
coils, for 0.01 dB more noise figure. The source coils are now 0.8 nH.
Covering only 60 percent of each cascode stripe with met1 had already taken
the coupling down from 127 fF, which alone cost 0.9 dB of S11.

1.22 Unequal sides from stacked buses
-------------------------------------

With the pair's buses stacked below and above the array, the bus farther
from the array has longer lines, and the first solve gave s1 0.281 and s2
0.305 ohm. In the bias bench the two sides then carried currents 0.24
percent apart, against the 0.1 percent that tests/test_bias.py holds. The
ports of the buses nearer the array (s1, d1 and g2) now sit 19 to 23 um off
the middle, where their resistance matches their partner's, and the two
sides carry the same current to the six digits that the bias bench prints.

1.23 Replica source resistor
----------------------------

The first R_rep was reached through one via1 cut, which put 6.4 ohm on the
srep strap alone (tests/test_casc_wiring.py). A 3 x 2 cut via brings the
strap to 2.6 ohm, and the met1 resistor (0.18 x 12.3 um, 10.8 ohm in the
kit's model) makes up the 13.4 ohm that is 44 times the pair's source
wiring.

1.24 Traps met drawing the ESD cell, the cascodes and the buffer
----------------------------------------------------------------

Each of the failures below was found by the cell's own DRC, LVS or bench in
``signoff run signoff/CELL.toml`` and fixed as given.

- A via1 wider than the gencell's 0.23 um stripe metal broke Magic's via
  surround rule along every clamp and follower stripe; the met1 under each
  via is widened to the via's width.
- via3 laid along the clamp lines over the via2 landings broke KLayout's
  via3 rules in 7392 places; via3 now sits only between the rows.
- The clamp drivers' pfet bodies floated because the guard ring's met1 and
  the source sheet's met2 met without a via1; the rails are stitched.
- The first ESD cell gave 182.7 fF at its pad node at ss_hot, 50 fF of it
  wiring. Metal only on met1 over the junction stripes, li and stacks kept
  inside the junctions, and met5 combs over the junction rows only took it to
  157 fF against the 160 fF row.
- Plain pd2nw_05v5 and pw2nd_05v5 units keep the model's own rs_int of
  600e-12, and the macro's zap stopped on "timestep too small" 5.2 ns into
  the pulse. The kit's _esd wrapper passes rs_int=0 to the same diode, and
  ugaro.merge now does the same for the drawn units.
- A ten-segment res_high_po snake of 20 um segments extracted as 197 um; 20.3
  um segments give R_trig's 200 um.
- A placeholder wiring resistor of 0 ohm was reset by ngspice to 1e-12 ohm,
  which quantised the buffer's supply current; no wiring resistor is zero.
- The replica's vss via2 sat under Cvb's capm, against the kit's MIM rules;
  it moved to a tab of its own beyond the plate.

1.25 A small coupling MIM at its reactance peak
-----------------------------------------------

The plan coupled the injector into p2 through a 150 fF MIM on a 1.4 kohm
load and estimated 17 fF at p2. That series R-C has omega C R = 1.85 at
1.4 GHz, close to the peak of its susceptance, and the first cut read about
35 fF (benches/injector.sp). The coupling MIM is now 18 x 18 um (0.65 pF),
nearly a short in the band, with its bottom plate on p2 and its top plate on
the hot node. p2 then sees the load conductance through the MIM, the hot
node's own capacitance, the plate and the line.

1.26 Capacitance at p2 over its budget
--------------------------------------

The budget is 30 fF at p2 in both hot states, counting 10 fF of line and the
MIM's met3 bottom plate (0.0124 fF/um2 and 0.041 fF/um over a plate 1 um
larger than the MIM on each side), which the kit's MIM model leaves out.
Three attempts were recorded, each from benches/injector.sp at the four
corners.

- A 0.97 pF MIM with its top plate on p2, 1.4 kohm loads and 10/0.3
  cascodes: 11.6 to 34.7 fF without either estimate (34.7 fF at ff_cold in
  the hot state), so about 45 fF with them.
- The MIM turned and cut to 18 um, 12/0.15 cascodes and 1.7 kohm loads:
  32.6 to 37.7 fF with both estimates. A 2.2 kohm load reached 29.9 to
  32.8 fF, but left the steering cascode within 70 mV of triode at ss_hot,
  where the hot step moved 2.1 percent over the supply.
- The noise device's current cut by a sixth (note 1.27): 30.8 to 36.0 fF.

The load conductance of 0.5 to 0.7 mS seen through the MIM gives about
7 fF, the plate 8.2 fF and the line 10 fF, which leaves under 5 fF for the
cascode drain and the load resistor. A lower conductance needs a higher load
resistance and so more headroom than the stack of noise device, common
cascode and steering cascode has at 1.71 V and 85 C. The row stays pending
with its best figure. The trim absorbs the extra capacitance at the tester,
and the trimmed imbalance holds at every corner (datasheet, section 12).

1.27 Hot step that followed the supply
--------------------------------------

The first cut's step moved 3.4 to 6.5 percent between 1.71 and 1.89 V at
the four corners. The noise device sat at 0.3 V of Vds behind a single
cascode, the core's cascodes and the vcas source ran in triode, and the
step, which goes about as gm^2 R_g, followed the device current at twice
its rate. A common cascode (Mcm, 30/0.15 on a bypassed vss-referred gate)
now sits between the noise device and the steering pair, the diode replica
Mnr sits behind a copy of it so both see the same drain voltage, and vcas
comes from a pfet source into Rt and the diode Mct. That gave 0.9 to 1.8
percent on the cell and 0.94 to 2.08 percent on the macro, over the row at
ss_hot, where the hot node sat 0.26 V above the steering cascode's source
with 0.19 V of Vdsat. With the noise device's current cut by a sixth (Mp4
five units of 5/2 instead of six) the hot node gains about 0.14 V, and the
macro's step moves 1.39 percent at ss_hot for 13 percent less step.

1.28 A second state of the bias core at ss_cold
-----------------------------------------------

The first start-up device shorted pb to nb. At 1.71 V and ss thresholds both
nodes settled near 0.46 V, below the gate voltage at which the sense device
takes over, and the core held a second state at 36 percent of its current
after the supply ramp. The start-up now pulls pb low through Msu and vpc low
through Msv, so both the mirror and its cascode conduct, while Msd (4/1)
senses the core current on nb against the weak pull-up Mpu. The core's own
cascode gate sits on a fast node (vnc, from Mp6 into the diode Mnd), because
a bias node behind a large MIM let the core collapse when the start-up let
go. Without Msu and Msv the core stays off at tt, which the planted fault
injector_no_startup shows.

1.29 Steps of the wake-up bench
-------------------------------

With ngspice's default truncation tolerance the 1.4 GHz bursts of
benches/standby.sp got about 8 steps a cycle, too few to fit the tone to
0.1 dB. Setting trtol to 1 gives about 20 steps a cycle in the bursts and
costs nothing between them, where nothing moves. ngspice's reset restores the
options and the save list, so the bench sets both after each reset.

1.30 The model's supply current
-------------------------------

The model took its active supply current from the amplifier block's bench
alone, whose vdd source also carries the 100 uA reference current that the
model's bench supplies again at ibias. With the injector in the input block,
that left out 0.45 mA and counted 0.1 mA twice. The current is now the sum
of both blocks' benches less the reference current in each, 10.67 mA at tt,
the same as the whole macro in the standby bench after en rises.

1.31 Most of a negative zap through the Dicke switch
----------------------------------------------------

Once the licons of every diode unit were counted, D_dn's path read 4.13 ohm
in place of 0.79, most of it the 585 ohm p+ licons of the units' vss rings.
D_dn then carries under 0.1 A of a -1 A zap, and M_ant, whose drain sits on
the pad and turns on below the pad's -Vt with its gate at 0 V, about
0.67 A. D_dn cannot take the current back, because every added unit adds
junction capacitance at a pad node that the ringed units had already
brought within 1 fF of its row. M_ant and the primary are therefore claimed
as protection, and the switch's drain, source and vss wiring and R_ref's
legs are checked for the bench's split over the corners and both Dicke
states, the largest metal load at 0.37 and the largest cut load at 0.48 of
their limits.

1.32 Pad capacitance taken by the tap rings
-------------------------------------------

The first redraw with every unit ringed and full cut stacks put about 170 fF
at the pad node against its 160 fF row. Magic's fringe capacitance barely
falls off from 0.3 to 1 um, so the ring li and met1 edge beside each
junction, the stack metal and the spines' long edges counted far more than
their spacing. Cut regions sized to their current, narrower D_dn stripes, a
0.45 um gap from each junction to its ring, the bus 3 um clear of the rings,
a 1.6 um spine and no ring links on the west side gave 159.5 fF. Joining
the units' via4 along met4 fingers was tried and added 3.3 fF, because
met4 sits closer to the rings. Eight D_up units in place of ten then gave
138.0 fF, with the ESD peak 0.16 V higher (3.62 V at ss_cold); the clamp
went from six rows of 100 fingers to five of 120 so that its drain bus still
lies beside D_up's shorter cathode bus, and D_up's tap stripes were widened
from 3.0 to 3.2 um for the larger share each stripe carries.

1.33 Diffusion resistance that the model carries by default
-----------------------------------------------------------

The switch's hand wiring had taken 0.15 ohm off for diffusion resistance on
the assumption that an extracted netlist, which gives no nrd and nrs,
leaves it out. The kit's nfet_01v8 and pfet_01v8 subcircuits default nrd
and nrs to 0.14/w and pass them to the BSIM4 card, so the model adds rsh
(nrd + nrs) in every netlist; one finger of W 5 reads 152.8 ohm with no nrd
and nrs and 127.1 ohm with both at 0. Magic's resistance extraction counts
the same diffusion again from each contact to the gate, which is why it read
0.50 ohm against the 0.35 ohm held. The held value stands, and the test now
reruns the one-finger check.

1.34 Resistance extraction artefacts on the buffer
--------------------------------------------------

Magic's resistance extraction of out_buf read rbuf_vdd 3.45 ohm against
2.12, with the two outer drain stripes at 88 ohm against 34 for the inner
ones. The GDS holds the same contacts on every stripe. The extraction
reaches the outer drain terminals lengthwise through diffusion from single
licons, adds the diffusion from each contact to its gate that the model
already carries, and treats the met1 and met2 vss row tied by a long via1
array as one layer behind a lumped resistor. With those corrected it gives
2.27 and 1.04 ohm, so the hand figures stand.

1.35 A loaded Q of 4 on the 8 nH load coils
-------------------------------------------

The first cut of the flat gain kept the 8 nH load coils, centred their tanks
with more MIM and put 1.12 kohm between o1 and o2 (560 ohm across each tank,
a loaded Q of 4). The noise figure at ss_hot came to 6.00 to 6.17 dB against
5.63 dB before, because the buffer's share of the output noise grows as the
tank impedance falls. The tilt was 1.4 dB at tt at best and 2.0 to 2.6 dB at
ss_hot and ff_cold, because the MIM's 11.5 percent cap corner moves the
centre of a tank whose capacitance is mostly MIM. The fix is 12 nH coils
with 40 fF per end, a 16.25 um tank MIM and 1.2 kohm of res_high_po (R_t)
between o1 and o2. The tank keeps about the impedance that the Q 8 tank
had, the MIM carries half of the tank capacitance, and R_t's own corner
lowers the Q at ff_cold, where the tank sits high. On the extracted cells the
tilt came to 1.06 to 1.61 dB and the noise figure at ss_hot to 5.80 dB
(``signoff sim`` of the ac and noise benches at the four corners).

1.36 Model fits of the flat gain
--------------------------------

The centred tank changed the amplifier's input admittance (at tt and
1.5 GHz the input conductance rose from 11.7 to 15.4 mS), and the model
bench stopped at every corner. The pad-to-secondary transfers were almost
flat, so the fit of |H| followed their small ripples with a q of 1.0 to 1.2
whose phase left 0.107 to 0.153 that no all-pass section follows, against
the 0.1 held. At ss_hot the reference-state transfer fitted no resonance at
all. ``ugaro.model.fit_transfer`` now fits magnitude and phase together. One
candidate for each q from 0.02 to 30 takes the f0 and a that follow |H|
best, the candidates are ranked by their complex error with all-pass
corners on the grid, and the best four and the magnitude fit's own get
refined corners. No candidate may peak above twice the largest |H| of the
band, since the model also runs in transients. The excess-phase fits came to
0.038 at most, the complex error to 0.017 to 0.026 and the gain error to
0.03 to 0.07 dB (model bench, ``signoff sim`` at the four corners). On the
block benches of the design before the change the same fit leaves 0.007 of
phase at most, where the magnitude fit left 0.053 to 0.084.

1.37 A bit's drain nodes drawn apart
------------------------------------

The first layout of the conductance trim ended each piece's resistors on that
piece's own switch, so the drawn cell held eight resistor and switch
branches where the schematic has one per bit, and LVS reported 16 nfets and
9 resistors against 12 and 5. Equal pieces would have behaved the same, but
netgen compares topology. A metal3 drain tie for each of bits 1 to 3 now
joins the resistors' lower ends above the switches, as the top-plate ties
already join t_k.

1.38 Theta from the element values
----------------------------------

A unit of 1.41 x 2.0 um res_high_po (739 ohm), its 38 ohm switch and its
143 fF MIM gives omega C R = 0.97 from the element values, but the extracted
unit's conductance step peaked with a 1.7 um resistor, where the element
values give 0.89. The unit's wiring moves the peak: Magic's 7 fF from p2 to
the top plate, 4 to 6 fF on t_k and on d_k, and the off switch. The resistor
was therefore set by sweeping its length in copies of the extracted netlist
(1.4 to 2.6 um), and the refload bench fits R and C to the step's
conductance at 1.41 and 1.45 GHz, whose theta is 1.00 where the conductance
peaks. The bench's ratio R_on / R_k uses that fitted R.

1.39 Capacitance DNL of the series units
----------------------------------------

With identical 1.41 um resistors the locked DNL row failed at ss_hot sample
19 (0.594 LSB against 0.5) in ``signoff run signoff/ref_trim.toml``. Two
causes added. A unit's susceptance goes as 1 / (1 + theta^2), and the 1.5
to 2.5 fF more that a one-unit piece carries on its own wire raised the
theta of bits 0 and 1, whose units then gave 3.5 percent less susceptance
than those of bits 2 and 3. That alone made 0.18 to 0.24 LSB at step 7. And
the resistor's mismatch moves the susceptance at first order (by -1 to -1.3
times its relative error at theta = 1 to 1.3), and a 1.41 um leg spreads by
1.86 percent, most of it in its head. The one-unit pieces now have 4.42 um
resistors against 4.62 um in the shared pieces, which makes theta 0.99 to
1.01 in every bit, and the resistors are 2.85 um wide (0.77 percent), drawn
in two staggered rows because four of them no longer fit under one piece.
The DNL is now 0.09 to 0.11 LSB with no mismatch and at most 0.33 LSB over
the 20 samples at ss_hot.

1.40 Centring the conductance trim
----------------------------------

A first cut on the schematic put the null at codes 3.9 to 12.1 over the
four sign-off corners, and the first extracted cell, with a 7.9 um C_base
for about the pad end's susceptance near code 8, at codes 2.5 to 9.2. The
drawn array's wiring and off units add about 390 fF at p2, so the reference
end then carried about 100 fF more than the capacitive trim had at its null.
C_base went back to 4 um, which puts code 7 at the old code 8's 0.84 pF, and
R_ref went up from 61.4 to 64.6 ohm (legs of 3.27 um in place of 3.05). The
null now lies at codes 3.9 (ff_cold) to 10.8 (ss_hot), and near code 7 at
every process section with typical resistors and capacitors.

1.41 Two ngspice control-language traps in the reference load bench
-------------------------------------------------------------------

A ``save`` list ahead of ``noise`` stops the noise analysis with "no data
saved for Noise analysis", so benches/refload.sp saves everything. An
``if`` condition does not read a vector of another plot through
``{$plot}.name``, so every such value is copied into the constants plot
with ``let`` before it is tested.

1.42 A pfet noise device without the headroom for its steering bias
-------------------------------------------------------------------

The injector without its coupling MIM was first sized with a pfet noise
device, as Ugaro architecture, section 8.6 proposes. A .noise sweep of a
pfet_01v8 of 80/0.15 with an unbypassed gate resistor put the drain noise
at 23 to 27 mS of 4kT for 0.9 mA with the R_g C_gs corner at 2.3 to
3.5 GHz, against 0.36 mA for the nfet of section 8.2, since the pfet's f_T
is about a third. At 0.8 mA and ss, 0 C, 1.71 V the noise device needs a
V_SG of 1.09 V at a V_SD of 0.35 V, and a 40/0.15 steering device 1.20 V
with its well on vdd (1.14 V with the well on its source). The vdd-referred
on-level of the steering gates then sits at 0.17 to 0.22 V, below what a
current sink for that bias can stand on, and a wider steering device costs
about 0.24 fF per um of drain at inj. These figures come from plain ngspice
runs of single devices at tt, ss and ff. The cell was built instead with
an nfet noise device folded into a pfet steering pair (1.43).

1.43 Folded injector that lost its noise at the fold
-----------------------------------------------------

The first folded cut (20 x 1/0.15 noise device with its drain on the fold
node x, a 20 x 4/0.5 pfet source fed from a pfet diode, a 10/0.15 steering
pair) read 187 K into 50 ohm with a 6.4 percent change over the supply
(benches/injector.sp at tt). A per-device .noise breakdown showed that
x passed only about two thirds of the noise power on: the noise device's
drain conductance (0.21 mS) and the fold source's conductance and
capacitance stood against the steering pair's 1.2 mS. The steering
current is the difference of the fold source and the noise device, so the
fold source's 3 percent change over the supply moved it by about 13
percent, and the share of the noise that reached inj with it.

The noise device now sits behind a cascode (Mcm, 30/0.15 on vcm, with
Mcrb and Mcr as its replicas, as in the MIM design). The fold source's
reference Mpr takes the fold source's own V_SD from a scaled steering
device Msr whose source copies x, and the sink that feeds Mpr is cascoded
on the core's vnc (Mcp). From 1.71 to 1.89 V at tt the sink's current now
moves 0.2 percent and the steering current 0.6 percent.

1.44 The fold source's junction and conductance at x follow vdd
----------------------------------------------------------------

With the fold current fixed, the step still moved 1.7 to 2.5 percent over
the supply at tt (benches/injector.sp). The admittance at x, measured by
an AC current into x, was 80 to 90 fF and 0.14 to 0.21 mS beside the
steering pair's 1.8 mS, and with the fold source replaced by an ideal
current source the transfer from x to inj rose from 0.83 to 0.95 and
stopped changing with vdd. The fold source's drain junction and its
output conductance are biased by vdd - x, so they carry the supply step
into the share of the noise that reaches inj. Three sizings were
recorded, each at tt:

- Steering pair 20/0.15, fold source 24 units, 0.35 mA in the noise
  device: 306 K and 1.68 percent. A 30-unit fold source for more steering
  current gave 2.30 percent, because the fold source's share grew with it.
- Fold source units of 2/0.5, 3/0.5, 6/0.5 and 8/1 at 27 units: 2.3 to 4.2
  percent, since a smaller unit raises the conductance and a larger one the
  junction.
- The steering pair's well on x gave 1.31 percent, but the kit's pfet has
  no well-to-substrate capacitance, so that figure leaves out a load on x
  that the drawn cell would have.

The cell now runs its noise device at 0.28 mA (Mp4 four units) with 13
units of R_g (2.6 kohm) in place of 10, which costs about a fifth of the
step and cuts the fold source to 20 units. The cell bench reads 248 K
and 1.43 percent at tt, and the macro 1.22 to 1.33 percent at the four
corners (``signoff sim signoff/ugaro.toml hot``).

1.45 A standby current under its limit by more than three decades
------------------------------------------------------------------

At ss_cold the standby transient reads 0.0078 uA, which signoff refused as
a figure that seems to lack its unit's prefix. The figure is in uA, so the
standby bench lists idd_ua as printed as it is.

1.50 A delay maximum that read one output only
----------------------------------------------

The first benches/modes.sp took the largest of the four per-output delays in
a loop that named each maximum as ``{$out}_ns``. ngspice expands that form
in ``echo`` but not in an ``if`` condition, where it warned that no vector
``{hq}_ns`` exists and left the maximum at the dq figure. The run printed
delay_ns = 0.177 ns while hq's own delay read 0.263 ns (``signoff sim
signoff/mode_ctl.toml modes --corner tt``, extracted layout); signoff voided
the run on the warning, so no row took the low figure. Each output's
maximum is now compared by name.

1.51 Truth-table reads in another plot
--------------------------------------

The levels were first read with ``meas ... find ... at=``, which printed all
sixty reads as figures of one name. They are now read by index from a
linearized copy of the outputs on a 5 ps grid. That copy is a plot of its
own, and the supply that the transient plot had set as ``const.rail``
could not be read there ("RHS const.rail invalid"), so every level read as
undefined and the bench counted 60 wrong outputs in a voided run. The
linearized plot now holds v(vdd) and takes the rail from it, and the count
is printed only when the copy has its 15001 points.

1.58 The +1 A peak back under 3.6 V with nine D_up units
--------------------------------------------------------

With eight D_up units the +1 A peak read 3.63 V at ss_cold, 3.53 V at
ss_hot and 3.51 V at tt (Ugaro design review, finding 54). Ten units had
put the pad node at 159.5 fF (1.32) and each unit costs about 10.7 fF, so
only one more fits under 152 fF, 5 percent below the 160 fF row. The ninth
unit is placed alone at the west end of a fifth row of D_up's block. The
row's east place stays bare inside the tap mesh, so every junction is still
ringed, and the row's comb finger ends at its unit. The clamp's drain bus
still lies beside the longer cathode bus. resd_up falls from 1.53 to
1.36 ohm, of which the licons from 0.90 to 0.81 ohm.

``signoff run signoff/esd_pad.toml`` reads 135.5, 149.4 and 122.4 fF on the
extracted cell at tt, ss_hot and ff_cold, which is 10.6, 11.4 and 9.9 fF
more than with eight units. The esd bench on the macro (``signoff sim
signoff/ugaro.toml esd``, one corner a run, six cells extracted) reads the
peaks in the table below.

========== ============== ==============
Corner     dicke low (V)  dicke high (V)
========== ============== ==============
tt         3.40           3.29
ss_hot     3.42           3.32
ss_cold    3.52           3.40
ff_cold    3.23           3.04
========== ============== ==============

The added pad-end capacitance moves the trim. The nominal trim search at
ff_cold (``signoff sim signoff/ugaro.toml trim --corner ff_cold --samples
0``) puts the null at code 4.31, and ``signoff sim signoff/ugaro.toml ac
--corner ss_hot`` reads S11 at -12.13 dB.

1.59 Zap transient stopped after the zap
----------------------------------------

With nine units the esd bench at ss_hot stopped at 177.6 ns in the
reference state with trim code 15 ("timestep too small" at vvss). This is
2.6 ns after the zap's falling edge ends, while the unpowered LNA's drains
ring through 0 V. Gear integration, a 10 ps step limit, a larger gmin,
itl4 = 100 and rshunt each moved the stop by under 0.3 ns. No figure is
read after the zap, so both runs of benches/esd.sp now end at 175 ns. When
the failing deck was rerun by hand, it passed until signoff's own
.spiceinit (ngbehavior hsa, numdgt 10) was used and stderr was read too,
because ngspice writes this error to stderr.

1.60 R_ref's wiring modelled twice
----------------------------------

The series resistor rref_wire came from a solve that took each bar's met2
and met3 as one sheet, while the zap check solved the same bars with met2
and met3 joined through their via2 columns and the legs' heads in. Now
both come from the zap check's network. The series figure is that network
solved from the pin to each head's met1, since the resistor model's head
resistance covers the heads' contacts. rref_wire rose from 0.34 to
0.39 ohm (p2 side 0.246 to 0.273 ohm, vss side 0.094 to 0.121 ohm), and
``signoff run signoff/ref_trim.toml`` still passes with it.

1.66 Latch-up spacing of the tall nfet rows
-------------------------------------------

The first noise_inj layout put each row's p+ tap rail below its track
channel, and Magic's LU.2 rule found 54 places in the 10 um nfet mirror
row more than 15 um from a p+ tap. A second p+ strip on li alone now runs
above every nfet row, which the gate risers cross on met1. At 0.55 um above
the tallest diffusion it broke licon.9 against the gate pads' poly
contacts, so it sits 0.8 um above.

1.67 A device probe of the schematic netlist in the injector bench
------------------------------------------------------------------

benches/injector.sp printed core_ua from
@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]. The extracted cell renumbers its
devices, so ngspice stopped with "no such device or model name" and the run
gave no figure. The print was dropped; the core is still read as its drop
across the Rc chain (v(xdut.ns)), which is a net and keeps its name in the
extraction.

1.68 Capacitance of the drawn signal path
-----------------------------------------

On the extracted cell the injector bench reads a noise step of 78 K at tt
against 248 K on the schematic (signoff sim signoff/noise_inj.toml injector
--corner tt). The first layout put 37.9 fF of wiring on gn, and every one of
the thirteen 5.73 um Rg segments carries its two heads over the substrate,
so the chain and its gate node no longer stand unbypassed at 1.4 GHz. The
single-finger units also put 74 fF of wiring on vn and 140 fF on x (57 fF of
it to vdd in the Mpf row, where forty drain drops run beside forty source
drops), which take their share of the noise current before it reaches Msh.
Moving the Rg row beside Mn with its gn end nearest took gn to 16.6 fF and
the step only to 88 K. The step stays open: the noise path (Mn with Mnr,
Mcm, Mpf with Mpr) must be drawn as shared-diffusion gencells with short
straps, as the steering pair is, and the gate resistor needs a unit of less
area per ohm, which changes the schematic.

1.69 Capacitance at inj over the locked 20 fF
---------------------------------------------

The first extracted cell read 20.64 fF at tt. The steering gates were
joined by a poly bar below the diffusion in place of a met3 drop over the
drains, the drain exits narrowed to 0.3 um (27 mA of zap on met2) and moved
between the gate pads, the vss ring brought 0.6 um closer to Rs, and each
steering stripe keeps its met1 on one half only, so that no strap crosses
the other net's met1. The hot drain's own wiring went from 6.9 to 4.5 fF and
the row reads 18.86 fF at tt and 17.09 fF at ss_hot, but 21.93 fF at
ff_cold. Most of what is left comes from x through Msh in the hot state
(10.57 fF with Msh off, 21.93 fF on, at ff_cold), so the same redraw of
the noise path as in note 1.68 is what closes it.

1.70 Cut-back contacts in a gencell
-----------------------------------

Erasing met1 and mcon over part of a gencell's stripe left cuts 0.05 um
from the new met1 edge and broke met1.5, because Magic writes the mcon cuts
centred in whatever mcon area is left, stripe by stripe. The script now
erases the mcon area 0.1 um further than the met1 and paints the li and met1
back over the gap.

1.71 A fault patch that no longer applied
-----------------------------------------

The schematic hunk of tests/faults/injector_no_startup.patch had been
written before Msd was renamed and no longer applied to
xschem/noise_inj.sch. Both of its hunks were written again from the
current files, the script's hunk with them. On a copy of the project the
patched schematic and layout still pass DRC and LVS, and the macro's
standby bench at tt reads a start-up error of 100 percent.

1.72 Noise path redrawn as shared-diffusion gencells
----------------------------------------------------

The noise path of notes 1.68 and 1.69 is now a block of its own east of the
steering pair's rings. Mn is one device of 20 fingers (20/0.15, nf 20) drawn
as two gencells of ten fingers with Mnr between them, Mcm (6 fingers) beside
Mn's drains, and Mpf with Mpr as one pfet gencell of 42 fingers of 2/0.5 with
Mpr's two at its centre. vn is one met2 strap over Mn and Mcm, and x is a
met2 bus west of the block that takes the straps of Mcm, Mpf and the
steering pair. The gate resistor is one res_high_po segment of 0.35 x
1.64 um (2.59 kohm at tt, as the thirteen 5.73 x 2.24 um units were) whose
head sits on Mn's gate bar, so it carries about 2 um2 of poly in place of
about 170 um2. The bias core stays in its rows. Netgen matches the nf 20
device and the single Rg, and the schematic holds 69 devices in place of 81.

The first drawing of the block had 44 Magic DRC errors. The gencells'
gate pads that no bar takes carry 0.067 um2 of met1, under met1.6, and are
now grown to 0.099 um2. Mnr, turned over so that its pad faces the channel,
had been centred 0.31 um too high, which put its drain stripe within
0.14 um of its own pad.

The extracted wiring fell from 16.6 to 6.5 fF on gn, from 74 to 10.7 fF on
vn and from 140 to 21.4 fF on x. With Mn's gate capacitance of 14.9 fF at
tt (cgg from an operating point of the extracted cell), the R_g C_gs corner
is about 2.9 GHz.

1.73 A shorted dummy that carried the whole of x's diffusion
------------------------------------------------------------

After the first redraw the cell read 20.13 fF at ff_cold against the locked
20 fF and 0.054 mS, above the macro's 0.05 mS (``signoff run
signoff/noise_inj.toml``, extracted). Magic gave one of the steering
pair's shorted dummies (all terminals on x) a source of 26.25 um2 and
187 um, so the x net's p diffusion summed to 48.5 um2 against about
26.5 um2 drawn. With those four dummies taken out of the extracted netlist
in a plain ngspice AC run at ff_cold, the hot-state figures fell from 20.19
to 17.94 fF and from 0.089 to 0.054 mS. The steering gencell now has no
dummies (ndum 0), and every x stripe of the pair keeps its met1 on one half
as the source stripes did. The cell then read 16.61, 16.13 and 17.90 fF at
tt, ss_hot and ff_cold, and rw_inj_well fell from 185.7 to 154.1 ohm with the
narrower ring (ugaro.wiring.injector_well).

1.74 Steering edges coupled into the bias core
----------------------------------------------

The cell's settling after the hot edge (10 uV band) read 75 ns before the
redraw and 95 ns after it. A transient of the extracted cell at tt showed
every core node (nb, pb, vnc, vpc, vbp, vcm) kicked by 0.5 to 2.5 mV and
recovering over about 100 ns, with inj following them. The largest coupling
from the steering gates to a bias net was hqd to nb, 5.37 fF, from their met3
spines, which stood side by side in alphabetical order over the height of
the cell. The spines of hq, hqb and hqd now stand nearest the rows between
the vdd and vss spines. hqd to nb fell to 1.0 fF, the sum of couplings from
hq, hqb and hqd to the bias nets to 11.2 fF, and the settling to 25.8, 28.9
and 50.2 ns at tt, ss_hot and ff_cold. The macro's hot settling reads
6.8 ns at tt (``signoff sim signoff/ugaro.toml tran --corner tt``).

1.75 Hot-state conductance at ff_cold
-------------------------------------

In the hot state the drain of Msh passes the admittance of x to inj,
scaled by Msh's output conductance over its gm, so the conductance at inj
grows about as the square of x's capacitance. With the dummies gone the cell
still read 0.0538 mS at ff_cold. Mcm's and Mpf's stripes now keep their
met1 only where their own strap lands (cut back after the cell is
flattened, as note 1.70 describes), and Mpf's x strap is 0.42 um in place of
0.7 um. Mcm's cuts end at its diffusion edge, because li grown 0.05 um past
it came within 0.17 um of the gate pads' li (li.3). x's wiring fell from
32.5 to 21.4 fF and the conductance to 0.0504 and then 0.0495 mS.
The row is met with 1 percent to spare at ff_cold. The rest of x's
capacitance is the devices' own (Mpf's drains and overlap, Mcm's drains,
the pair's sources), so a wider margin would need a smaller fold source or
a steering pair of lower output conductance.

The table below gives the extracted cell alone (``signoff run
signoff/noise_inj.toml``, SIGNOFF PASS).

========== ========== ========== ============= ========= ===========
Corner     dt50 (K)   supply (%) cell cap (fF) g (mS)    settle (ns)
========== ========== ========== ============= ========= ===========
tt         251.7      1.58       16.19         0.0377    25.8
ss_hot     252.2      1.91       15.79         0.0321    28.9
ff_cold    294.7      1.52       17.32         0.0495    50.2
========== ========== ========== ============= ========= ===========

The macro's hot and injector rows, one bench and one corner a run (``signoff
sim signoff/ugaro.toml hot --corner C`` and ``injector --corner C``), are
given in the table below.

========== ========== ========== ======== =========== ===========
Corner     step (K)   supply (%) leak (K) cap (fF)    g (mS)
========== ========== ========== ======== =========== ===========
tt         258.7      1.39       0        26.19       0.0377
ss_hot     289.8      1.63       0        25.79       0.0321
ss_cold    204.5      1.39       3.9e-9   25.14       0.0289
ff_cold    268.7      1.31       0        27.32       0.0495
========== ========== ========== ======== =========== ===========

1.76 Fault patches after the redraw
-----------------------------------

The redraw moved every line that the two fault patches touch, so both were
written again from the current files, the start-up patch with its schematic
and script hunks. tests/faults/noise_inj_rs_head_open.patch is caught by
LVS in ``signoff run signoff/noise_inj.toml``. On a copy of the project
with tests/faults/injector_no_startup.patch applied, the cell passes DRC
and LVS, and ``signoff sim signoff/ugaro.toml standby --corner tt`` reads a
start-up error of 100 percent against the 1 percent row.

1.77 Rs shortened for the conductance at p2
-------------------------------------------

With Rs at 1.41 x 2 um (0.74 kohm) the hot_conductance row read 0.0495 mS
at ff_cold against 0.05 mS, 1 percent of margin. Most of it is x's
admittance seen through the hot steering device's drain, and Rs adds about
omega^2 C^2 Rs of the drain's capacitance on top. Rs and its dummy Rd are
now 1.41 x 1 um (0.51 kohm at tt, inside the 0.5 to 1 kohm of the plan), and
the row reads 0.0454 mS at ff_cold, 9 percent under its limit
(``signoff sim signoff/ugaro.toml injector`` at the four corners). The
locked capacitance row moved from 17.32 to 17.36 fF, the zap current into
the cell rose from 1.6 to 2.1 mA, and the hot step rose by 1 to 2 percent.

1.78 The injector bench's well resistor
---------------------------------------

The injector bench tied the steering pair's well to vdd through 200 ohm,
the estimate that spice/ugaro.spice held before the cell was drawn, while
the macro carried the drawn 154.1 ohm. The well's junction capacitance
reaches inj through that resistor, so the bench's figures moved with it: at
ff_cold the conductance at p2 read 0.0454 mS with 200 ohm and 0.0452 mS with
154.1 ohm, and the capacitance 27.36 and 27.37 fF (``signoff run
signoff/ugaro.toml``). The bench now uses the drawn value.

1.80 State names compared as vectors in the ESD bench
------------------------------------------------------

The ESD bench's loop over the six zap states first ran over the state
names and tested them with ``if $st = d0t15``. ngspice reads a word in an
``if`` condition as a vector, so the run stopped on "vector d0t0 is not
available" at ss_hot (``signoff sim signoff/ugaro.toml esd``). The loop now
runs over state numbers and sets each name from its number, as the
four-state bench did.

1.81 A row on a deck without the supply
---------------------------------------

The injector_zap row reads the ESD bench, whose deck leaves vdd floating
and never uses {vdd}. ``signoff sim`` of that bench printed the row as met,
but the first ``signoff run signoff/ugaro.toml`` of the drawn macro refused
it ("the deck of bench esd never uses {vdd}") and left it unmeasured while
the other 27 rows passed. The row now gives its reason, as the locked esd
row does.

1.82 The drawing procedures hide Magic's port command
------------------------------------------------------

The first run of layout/ugaro_core.tcl stopped at its first pin with "wrong
# args: should be port text layer x1 y1 x2 y2". layout/draw.tcl defines a
procedure named port for its labels, which hides Magic's own port command
in every script that sources it, so ``port make``, ``port class`` and
``port use`` reached the procedure. The core script calls them as
``magic::port``.

1.83 A piece of the cascodes' metal under no obstruction
--------------------------------------------------------

The first abstract of the core failed the lef check of ``signoff run
signoff/ugaro_core.toml`` with one piece of met1 at (476.2, 180.72), inside
lna_casc, under no PIN or OBS: Magic's ``lef write`` left a small piece of
the cell out of its detailed obstructions. The core is a hard analog macro
over which no router may pass, so the script writes its abstract with
``lef write -hide``, which covers the whole outline on every metal but the
pins, and the check passes.

1.84 Vias of the core on the cells' own vias
--------------------------------------------

Magic's DRC of the first assembly found 18 errors, among them "this layer
can't abut or partially overlap between subcells" where the core's via
stacks met cut arrays that the cells already hold: D_dn's ring strap in
esd_pad (a met2 and met3 strap with its own via2 array) and the cascodes'
vss plate under its via3 arrays. The core now lands on those straps with
the vias above them only. The other errors were a corridor 0.2 um past the
switch's vss bar (1.4 um from the p1 bar), the wide-metal spacing of a
6 um met1 landing beside ref_trim's vdd bar, mode_ctl's rails, whose
pieces of other nets sit inside the rail's outline except along its edge,
and the s2 line 5 nm too close to g2's bus. Every one was mended in the
script; DRC and LVS of the core are clean.

1.85 Negative capacitance at the top level
------------------------------------------

The first run of ``python -m ugaro.corelines`` refused the extraction
because trim3 carried -0.51 fF in all at the top level. Magic's hierarchical
extraction gives a top-level net running over or under other top-level
metal a negative capacitance to the substrate, which corrects the substrate
capacitance that the cell's own extraction counts for the part of the net
inside the cell (here the trim pin of ref_trim under the s2 line). The
correction belongs in the macro beside the cell's own netlist, so the tool
keeps it.

1.86 A label placed in the wrong units
--------------------------------------

The extraction script first named the cut injector branch with ``box
values`` in 5 nm units, which the GDS read of the extraction run scales
differently, and the label fell outside the core: the branch extracted as
part of p2 and the tool found no capacitance for it. The script now places
its boxes in um.

1.87 The tank lines detune the load tanks
-----------------------------------------

With the assembly's lines in the macro the gain's spread over the band at
ss_hot read 2.37 dB against the 2.0 dB of the gain_tilt row
(``signoff sim signoff/ugaro.toml ac``). The tank lines from the cascodes'
o ports to the buffer and to the load tanks add about 62 fF at each tank
node, 6 percent of its capacitance, and the tanks' centre moved below the
band. CT1 and CT2 went from 16.25 to 15.15 um a side in layout/lna_casc.tcl
and xschem/lna_casc.sch alike, and the spread reads 1.19 dB at ss_hot;
their bottom plates' return (rtank_return of spice/wiring_lna_casc.spice)
went from 0.207 to 0.205 ohm with them. The
drain lines to the mid-node coil are 3 um wide where they cross the
cascodes' irep plate, which took them from 88 to 67 fF.

1.88 The pair's buses fed at their ends
---------------------------------------

The first macro with the lines read 6.11 dB of noise figure at ss_hot,
0.3 dB worse than with the estimates and over the 6.0 dB of the 0.5 dB
margin. Setting each line's resistance to zero in a copy of the run's deck
took it to 5.59 dB, and the gate and source lines alone to 5.77 dB. The
pair's gate and source buses lie stacked along its edge, so the assembly
can reach each only at its end, while the cell's wiring figures count from
ports near their middles: 70 um of g1's bus, 47 um of g2's, 21 um of s1's
and 42 um of s2's lay in the level above. g1's bus runs along the core's
north edge, so its pin now sits on the bus at its port, and the source and
p lines were widened. The drawn bond pad with its strap and line carries
28 fF at the top level against the 100 fF estimate, and the corecap bench's
ends' difference at tt read -52 fF against the 25 fF of Ugaro architecture,
section 8.7. With C_ant first at 19.5 um a side to put that back, the
noise figure read 5.99 dB at ss_hot, and 6.13 dB
once the supply change of note 1.89 took away the pair's excess current. A sweep of C_ant in copies of
the ss_hot deck gave 6.09, 6.04, 6.00, 5.98 and 5.96 dB at 19.5, 18, 17, 16
and 15 um a side, since a lighter pad end moves the noise match towards the
band's top, where the noise figure is worst. C_ant at 15.5 um a side gave
5.97 dB at ss_hot, but left the trim null at 2.6 to 7.6 over the corners
and samples, 0.6 codes inside its range at ff_cold (``signoff run
signoff/ugaro.toml``), and note 1.92 followed. C_ant is now 16.5 um a side in
layout/dicke_sw.tcl and xschem/dicke_sw.sch.

1.89 The bias replica's ground on the supply strap
--------------------------------------------------

With the LNA column's vss taken through the strap along the south edge to
the pin at the clamp, the power at tt read 20.96 mW against 19.8 mW before
(``signoff run signoff/ugaro.toml --only spec``). The buffer's sink current
crossed the strap's 2.4 ohm and lifted the cascode cell's vss, which holds
the bias replica's source, while the pair's sources return through the
source coils outside the core: the pair ran about 10 percent above its
design current, and its extra gm hid part of the lines' cost in noise
figure. The LNA column now has a vdd and a vss pin of its own on the south
edge, and the buffer's vss joins the cascodes' line below the cascodes' tap,
so the replica's line carries none of its current: 19.76 mW at tt.

1.90 The pad fit of the model at ff_cold
----------------------------------------

With C_ant at 15.5 um the model bench stopped at ff_cold with "pad
impedance fits no series r and tank within 5%": the grid of fit_pad fits
each tank in the least-squares sense, and its best point missed the
antenna-state impedance by 5.55 percent. The fit now refines that point by
a fixed run of Nelder-Mead steps towards the least largest error
(ugaro.model.refine_pad), which gives 4.9 percent at ff_cold, and the
model's rows read 0.06 to 0.18 dB of gain difference and 0.034 to 0.048 of
complex error over the corners (``signoff sim signoff/ugaro.toml model``).

1.91 A fault whose line the core replaced
-----------------------------------------

output_wire_pf typed the estimated output line loads cw_outp and cw_outn in
pF, and the model row caught it because those loads sat at the macro's top
level, outside the two blocks that the model bench measures. The core's
extraction replaced every estimated load, so the patch no longer applied.
Its first successor swapped the two enable lines where the macro joins its
blocks, but the buffer then rested in every state, and at ss_cold the model
bench stopped on "the hot state does not raise the output noise" instead of
reading a gain, so the fault check found no row that went from pass to fail
(.ci/run on a clean clone of 1247749). secondary_ends_swapped now swaps the
balun's secondary ends where the blocks join, a slip of the same level: the
macro's output is inverted while the model keeps the blocks' own order, and
the model's complex error reads 2.01 at ss_cold against its 0.06 limit
(``signoff sim signoff/ugaro.toml model`` on a patched copy).

1.92 R_ref re-centred on the extracted core
-------------------------------------------

The lighter pad end moved the trim null down: the first .ci/run on a clean
clone with the assembly failed tests/test_trim_search.py, whose search at tt
with no mismatch picked code 5 against the 7 to 9 that C_base's sizing
promises (Ugaro design review, finding 4), and the sign-off's null reached
2.6 at ff_cold. C_base is only 34 fF, so the reference end could not shed
the pad end's loss. R_ref's four legs went from 3.27 to 5.0 um in
layout/ref_trim.tcl and xschem/ref_trim.sch (64.6 to about 89 ohm), so that
each code's conductance counts for more, and ref_trim moved 1 um east in the
core to keep 1.3 um from the switch. With C_ant at 16.5 um the search picks
code 7 at tt with its null at 6.98, and the nulls at the extreme corners
with no mismatch are 6.54 (ff_cold) and 10.61 (ss_hot) (``make trimbench``
at each); the noise figure reads 5.95 dB at ss_hot and S11 -11.30 dB at
ff_cold (``signoff sim signoff/ugaro.toml``).

1.93 The pair's sources fed at unequal resistances
--------------------------------------------------

The same .ci/run failed tests/test_bias.py, which holds the two sides'
currents within 0.1 percent: with the source buses' ends counted from the
cell's ports, the two source lines read 0.21 and 0.34 ohm and the sides
1 percent apart. The pair's source and drain buses are now counted by the
nodal solve of layout/lna_pair.tcl fed at each bus's end, less that at its
port (ugaro.wiring.pair_end_ohms), which gives 0.094 and 0.118 ohm of bus
for s1 and s2: the cross-coupled quad reaches its fingers differently from
the two ends. s1's rise in the core is drawn narrower for the difference, and
the sides read 4.0430 and 4.0429 mA at tt (``make bench-bias``).


1.94 The mode gates' fifth input track
--------------------------------------

mode_ctl gained ext and its gate for xq (ext and dicke and en), a 3-input
NAND and an inverter like the hot gate, with en next to vss. ext could not
share a track on the cell's west edge, because hot holds the west end of its
track and the internal nodes' track is busy across the row, so a fifth track
raised the pfet row, the vdd rail and the output drops by 0.7 um, and the
core's vdd stack moved with them (where it stood it would have shorted dq to
vdd). xq was first sized n 2/p 4 like dq, for a large driver in ext_sw;
ext_sw's input inverter is n 1/p 2, so xq takes hq's n 1/p 2. The largest
delay reads 0.337 ns at ss_hot over the sixteen input states (``signoff run
signoff/mode_ctl.toml``). The bench first counted the visited states with a
sum() that ngspice lacks, which voided the run, and its unquoted ERROR lines
lost their commas.

1.95 pad2's ESD cell sized for 1 A alone
----------------------------------------

esd_pad's own sizes on pad2, the cell alone at tt, gave -5.35 V at -1 A and
4.14 V at +1 A, because D_dn's path was 4.13 ohm and pad2 has neither a
Dicke switch nor a primary beside its node. esd_ext takes ten D_dn units in
one column in wide p+ rings, so that each cathode has two ring sides of its
own, since a unit's resistance is mostly its p+ licons (585 ohm each), and
ten D_up units. The first cut (eleven D_dn units, D_up's via4 at 2 x 2 cuts)
put 260.6 fF at px at ss_hot; ten units and D_up's via4 at two cuts give
244 fF. With esd_pad's 4 um MP1 the +1 A peak came in the first nanosecond,
3.60 V against 3.52 V on the flat top; MP1 at 10 um removed it. The clamp is
eleven rows of 120 fingers, as many as the D_dn column's height holds. On
signoff's own extraction the zap transient stalled on the diodes' default
rs_int, so the configuration simulates the merged netlist. The cell alone
reads 2.15 V at -1 A at worst (ff_cold) and 3.41 V at +1 A (``signoff run
signoff/esd_ext.toml``).

1.96 The series switch's off capacitance
----------------------------------------

The plan's 0.55 fF per um of S_x at p2 proved optimistic: the kit's model
gives about 0.8 fF per um at Vds 0 with the gate held, and the drawn
coupling between the p2 and px stripes adds about 0.16 fF per um. The first
layout (16 fingers of 6.75 um, full met1 on every stripe) read 115 fF at p2.
Short fingers in four rows and half-length met1 left the coupling at 21 fF,
because the bands grew longer; taking p2 up to a bus outside the row added
as much fringe as it saved. The cell draws S_x in gencell pairs with p2 on
each pair's middle stripe and the px metal in the gaps, 24 fingers of
4.26 um, and holds its gate through a weak inverter (n 0.42/0.5), which lets
the gate follow at 1.4 GHz and takes 7 fF off p2. A hard hold (n 2 um) put
all of Cgd on p2. ext_capacitance read 99.3 fF and R_on 11.9 ohm at ss_hot
(``signoff run signoff/ext_sw.toml``).

1.97 The injector's level kicked by its own steering edges
----------------------------------------------------------

The new hot_level_settling row read 0.26 to 0.57 percent at the end of the
blanking (0.375 at tt), though the tone settled in 6 to 11 ns. The kick came
from the cell's coupling between the steering edges (hq, hqb, hqd) and the
bias core's mirror nodes, nb and pb first: hqd's track ran beside nb's and
pb's in the driver rows' channels, and every bias track crossed the hq spine
uncancelled. The core then settles with about 13 ns and passes the step on
to vbp and vbn. Removing only those extracted capacitors in a copy of the
macro deck gave 0.003 percent. Slower drivers (L 1 um) read 0.578 percent,
since the kick is a fixed charge. layout/noise_inj.tcl now draws the mirror
rows first, puts the edge tracks at the channels' ends with quiet nets
between them and the bias tracks, and adds an hqb line in en's column that
gives every bias track a crossing of the other sign to hq's. That line added
3 fF to hqb and took the hot step's supply change at ss_hot from 1.80 to
1.88 percent; Mhn at 1.25 um brings it to 1.75. The error reads 0.003 to
0.010 percent at the four corners (frozen macro deck) and the cell's own
10 uV settling 5.2 to 5.5 ns (``signoff run signoff/noise_inj.toml``).

1.98 A source on pad2 leaking through the off switch
----------------------------------------------------

With ext low, a 9170 K source on pad2 reached p2 through S_x's off coupling
(about 25 fF at ss_hot), and ext_leak read 1.38 K at tt against 0.5 K,
because px carried only the ESD cell and the bond pad, so the source's noise
sat almost whole on it. ext_sw now has a shunt S_sh (46 um) from px to vss,
on whenever S_x is off, which divides the source's voltage at px by
R_sh / (50 + R_sh), about 0.08 to 0.12 in power. With px grounded p2 saw all
of S_x's off coupling rather than that coupling in series with px's load,
and ext_capacitance went to 100.55 fF at ss_hot; S_x's pairs are now drawn
by hand with the p2 stripe at 0.28 um, which took 4 fF of junction off p2.
The kit's model splits an off switch's charge between drain and source by
the sign of Vds, so at 0 V the capacitance at p2 read 93.8 to 100.55 fF on a
femtovolt offset; the cell bench takes p2 1 uV either side of 0 V and the
larger. The shunt's wiring sits at the cell's vss port, which lifts S_x's
body with the shunt's current and roughly doubles the leak against wiring
on the shunt's own path, so the figure is taken on the pessimistic side.

1.99 The LNA column's lines to the new south edge
-------------------------------------------------

pad2's ESD cell and bond pad take a strip of 122 um along the south edge,
so the LNA column's lines to the coils, tanks, outputs, ibias and supplies
run 122 um further to their pins. The buffer's return on the longer vss
line (1.02 against 0.54 ohm) lifts the replica's ground by about 1 mV
against the pair's sources, whose coils return outside the core, and the
supply current at tt rose by 0.17 mA, from 10.97 to 11.14 mA at the
operating point of the tran bench. The xq line first ran north over
noise_inj's bias core, where it would have kicked the injector at every
Dicke edge in the ext state; it now runs east of the cell.

1.100 A fault that the second clamp hid
---------------------------------------

With the trigger RC of esd_pad alone wired the wrong way round, the esd row
passed at three corners and gave no value at ff_cold (the transient's step
collapsed at the end of the zap), so the fault check found no row that went
from pass to fail (``signoff run signoff/ugaro.toml`` on 4296165): esd_ext's
clamp on the same vdd now takes the antenna pad's positive zap through
esd_pad's D_up, which is a second path a designer would want. The slip is
now drawn in the ESD cells' shared body and in both schematics, and the esd
row reads 6.41 V at tt and 8.75 V at ff_cold with it (``signoff sim
signoff/ugaro.toml esd`` on a patched copy).

1.101 The trim's centre at tt moved by S_x
------------------------------------------

S_x's junction and gate overlap, its p2 strap and the branch above the tap
add about 90 fF at p2 with ext low, and the trim search at tt with no
mismatch picked code 6 against the 7 to 9 of tests/test_trim_search.py
(Ugaro design review, finding 4). The null stays inside codes 2 to 13 at
every sign-off corner and mismatch sample (5.28 to 10.18 in ``signoff run
signoff/ugaro.toml`` on 4296165), which is the room Ugaro architecture,
section 8.8, asks of the null before C_ant or R_ref is re-centred, so
neither was moved and the test stands as a listed miss.

1.102 The injector's script shortened
-------------------------------------

layout/noise_inj.tcl held 904 lines of code. Its bias core's rows,
channels, tracks and spines, its taps, straps and risers, and its gencell,
resistor and MIM calls are now procedures in layout/draw.tcl, driven by
the script's tables, and the script holds 413 lines. A coordinate array
named xr clashed with a scalar of the same name and Magic wrote no GDS
until it was renamed. The GDS of noise_inj, of every other cell and of
ugaro_core compare identical with KLayout's LayoutDiff, also for variants
of the tables (other row splits and track, gap and ring sizes), and
``signoff run signoff/noise_inj.toml`` ends in SIGNOFF PASS.

1.103 The trim's centre at tt and C_ant
---------------------------------------

Note 1.101 left the trim search at tt picking code 6. A longer R_ref (5.0 to
5.5 um legs, about 10 percent more resistance) moved the null at tt only from
5.80 to 5.81, because the reference end sits near the point where its noise
is stationary in resistance. C_ant moves it at first order: 17.5 um a side
gave 6.57, and 18.5 um gave 7.35 but took the noise figure at ss_hot to
6.02 dB, under the 0.5 dB margin that Ugaro architecture, section 8.5,
holds. C_ant at 16.5 by 19.2 um (about 0.65 pF), grown along the side that
keeps dicke_sw's top edge in place, made the search at tt pick code 7 with
its null at 6.81 and the noise figure 5.99 dB at ss_hot (``make trimbench``
and ``signoff sim``), and every row of ``signoff run signoff/ugaro.toml``
held but two: the ESD bench's negative zap stalled its time step at
esd_ext's vdd node 0.6 to 0.8 ns into the edge at ss_hot, so the esd and
injector_zap rows gave no value. Gear integration let ss_hot through and
stalled ss_cold instead, a 20 ps step stalled ss_hot with either method,
and 1 Tohm from every node to ground changed nothing. C_ant is back at
16.5 um a side and the test stays a listed miss with this attempt on
record.

1.104 The trim bench's antenna runs
-----------------------------------

Each of the trim bench's 64 noise analyses costs about 0.9 s, nearly all of
it the operating point, so fewer frequency points would save nothing. In
the antenna state M_ref shorts the reference end and the code moves the
antenna power by about 1e-4 dB from code 0 to 15. The bench now simulates
the antenna state at codes 0 and 15 only and takes the other codes on the
line between them, which moves no code's imbalance at tt by more than
2e-6 dB against the full sweep and cuts a run from 61 to 41 s.
tests/test_trim_search.py runs the full sweep at tt and holds every code
within 1e-4 dB of the shortened one.

1.105 A mirrored PTAT current into R_2
--------------------------------------

The sensor's first topology mirrored the loop's PTAT current into R_2
through PMOS mirrors (Ugaro architecture, section 8.9). With 16 um2 mirror
units a 20-sample mismatch run read up to 2.7 K after the one-point
calibration. A mirror's threshold mismatch sets a ratio error of gm/I times
Delta-V_t, and gm/I moves with temperature, so the error is not
multiplicative and the calibration leaves it. The amplifier now drives tout
and a divider of identical res_high_po units sets the PNP bases, so that
tout = 11 Delta-V_BE is set by resistor ratios alone and no current is
mirrored. The emitter feeds run with their gates at 0 V, where a feed's
mismatch moves the 4:1 ratio least, and the worst calibrated error is 0.69 K
on the extracted cell.

1.106 The sensor bench's DC sweeps
----------------------------------

Three traps in the DC sweep of benches/tsense.sp, seen on the schematic
under ``signoff sim``. At ngspice's default reltol the emitters stepped by
tens of microvolts between points, about 0.1 K, so the sweeps run at
reltol 1e-6. abstol 1e-15 left the sweep unconverged in the HSPICE
compatibility mode that sign-off uses, so abstol keeps its default. A
second instance in standby with floating nodes, for the en-edge transient,
spoilt the sweep in some mismatch samples (errors of 3 to 273 K at ss_hot),
and it now has no supply in the DC runs. Each temperature point costs a
full operating point in that mode, so the sweep takes 5 K steps and 26 to
28 C for the calibration, and the transient, the steps and the noise run
in benches/tsdyn.sp, outside the mismatch samples.

1.107 Long narrow devices at ss
-------------------------------

pfet_01v8 and nfet_01v8 of W = 0.42 um and L = 20 um stop the ss model with
a fatal Pclm < 0, so every long device of the sensor is 0.5 um wide.

1.108 The sensor does not fit beside R_ref
------------------------------------------

R_ref's four legs lie at ref_trim's west edge, and the only free space
within 30 um of their centroid (142.8, 266.0) is a strip of 77 by 32.5 um
north of dicke_sw, between the bond pad and ref_trim, with the RF lines p1
and p2 crossing it on met5, and a 42 by 19 um pocket beside C_ant. The PNP
array takes 32.4 um square there, 25.3 um from R_ref's centroid. The rest
of the circuit needs about 3,600 um2 of rows (the input pair of 2 x 288 um2
for the offset budget, the ten 0.5/20 um feeds for the supply change, the
44 divider units and the 0.85 pF Miller MIM, which can sit only between the
RF lines) against about 2,500 um2. A second layout pass that re-flowed the
rows and probed shorter feeds and divider units found that feeds of L 10 um
miss the supply row (0.30 K) and that the cuts together worsen the start-up
at ss_hot to 0.72 K. The cell is therefore drawn at 76.6 by 136.4 um and
signed off alone, and it is not placed in the core (note 1.110).

1.109 The sensor's start-up at ss_hot and its loop overshoot
------------------------------------------------------------

At ss_hot tout is 0.74 K from its final value 10 us after en rises on the
extracted cell (0.15 K after the supply ramp). The input pair's 2.5 pF at
e2 charges from Q2's 0.23 uA feed, and the start-up kick lets go once tout
passes about 0.6 V, long before e2 is charged. Feeds twice as strong fixed
the start-up and the overshoot but raised the supply change to 0.37 K, and
a 0.7 pF Miller capacitor fixed the start-up but overshot 8.4 percent at
ff_cold. The loop overshoots 5.15 percent at ff_cold on the extracted cell
(4.87 on the schematic). Both rows stand on signoff/pending after this first
attempt. A kick that holds until the emitters are charged, or a smaller
input capacitance at e2, is the next step.

1.110 The sensor taken back out of the core
-------------------------------------------

The core, the macro, its benches and the model had gained tsense, its
lines (ts_en, ts_vdd, ts_vss and ts_out), the tout pin and the rows
tsense_in_macro and model_tout in 7cee061, with the cell's first layout at
a core offset that assumed it would fit. On the sensor's schematic
tsense_in_macro read 0.003 to 0.005 K and model_tout 0.007 K at tt, with
ts_vss landing 0.05 ohm from the vss pin on a corridor that carries none of
the LNA's current. The cell did not fit (note 1.108), so c877bd8 reverts
that commit, and the core and macro are as they were before the sensor.

1.111 The sensor's script
-------------------------

layout/tsense.tcl redefined draw.tcl's mosfet (for lvt units) and
reachspine (for its two blocks of spines). Both now live once in
layout/draw.tcl, driven by ::flavour and ::block, and every cell's GDS and
the core's compare identical with KLayout's LayoutDiff. The script still
holds 614 lines of code against the 420 that Ugaro design review, finding
59, set for noise_inj: its row, stack, spine and channel procedures are its
own, and moving them into layout/draw.tcl waits for the sensor's layout to
be redrawn to fit the core (note 1.108).

1.112 The main job on a fresh clone
-----------------------------------

spice/ugaro.spice includes the core's lines from build/core/lines.spice,
which only the core's extraction writes, while ``make sim`` built the
schematics alone, so on a fresh clone its first bench stopped with a missing
include. ``make layout`` stopped at esd_ext, whose pex check reads the merged
extraction build/merged/esd_ext.spice that it did not build. Both targets
now build what they read, and .ci/run runs ``make sim`` at tt and at ss,
85 C, 1.71 V, ``make layout``, ``make trim`` on a committed tester file and
``make model`` on its clean clone before ``make test``.

1.113 The schematic's Dicke transient stalled at 200 ns
-------------------------------------------------------

Once ``make sim`` ran again, the Dicke transient on the schematic crawled at
steps of 0.01 ps just before the Dicke edge at 200 ns and ran for more than
ten CPU-minutes without reaching it. Read out at the last accepted points,
the trim pins swung from -7.7 to 2.9 V between steps. The core's
extraction gives trim3 a net -0.19 fF, the correction of the substrate
capacitance that ref_trim's own extraction gives the part of the net inside
the cell, and on the schematic no cell capacitance stands against it. A
negative capacitance on a node fed through 100 ohm grows under the
trapezoidal rule. The pull-up on the trim nodes' floating drains (1 Mohm per
bit, tried in a copy) and a 10 kohm trim source left the stall as it was,
and Gear integration removed it. The bench now runs with Gear, which on the
extracted macro at tt moves the tone gain by 0.007 dB (24.757 against
24.764 dB) and the contrast by 0.004 dB, and the schematic run at tt ends
normally.

1.114 The ext leak row's source
-------------------------------

The leak row ran pad2's source at 9170 K, which is the excess of a 15 dB ENR
source over 290 K, not its temperature. ugaro.post now takes the source at
290 (1 + 10^1.5) K, 9460 K, and its test builds the known answer from the ENR
alone, so a source given as 9170 K reads 3 percent low and fails it.

1.115 src2's pin without a direction
------------------------------------

The core's LEF gave src2 no DIRECTION or USE. The label box of src2's pin
covered the end of the source line, 304.0 to 323.6 um, where the four trim
pins' labels already lie, and Magic's port class and use commands acted on a
trim label instead. src2's label now sits at 316.6 to 323.6 um, clear of
them, and the port test reports any LEF pin that lacks a DIRECTION or a USE,
which the old test let pass.

1.116 The trim search from the bits' admittances
------------------------------------------------

The trim bench now simulates the reference state at codes 0, 1, 2, 4, 8 and
15 and computes the other codes from the one-port form P = (a + b G + c B +
d abs(Y)^2) / abs(Y + Y_in)^2 of Ugaro architecture, section 6, with Y and
Y_in from an .ac probe at ref_trim's port in the same ngspice session. Cut
at p2f, the series rw_ref (0.39 ohm) broke the sum of admittances by 0.6
percent, so the probe sits at p2t. There the units' admittances still added
only to 0.48 percent, because the extraction couples the units to each other
(t2 to t3 5.7 fF, d2 to d3 3.7 fF, t1 to t3 3 fF). A small deck of ref_trim
alone at all 16 codes supplies that interaction term, which leaves 3.5e-5 of
Y; with those capacitors removed the sum is exact to 1e-10. The fit's
largest residual and code 15 rebuilt from its bits are printed as checks.

1.117 The trim units' floating drains
-------------------------------------

With an off switch, a unit's t and d nodes have no DC path. The kit's off
nfet_01v8 steps its drain capacitance by 4.7 percent where Vds changes sign
(a unit-2 switch at 1.4 GHz reads 562.3 uS at +1 nV and 537.0 uS at 0 V and
below), and each operating point leaves the floating drains some nV either
side of vss with a sign that depends on the solver's path. An off unit's
admittance then moved by up to 2.7e-3 between operating points and the
reference-state noise by 1.6e-4 to 1.8e-4 relative, in the old bench and
the new alike, and the full 16-code sweep at ss_hot on one mismatch sample
differed from the computed codes by 8.1e-4 dB against the 6.0e-4 dB allowed
(tt passed at 5.7e-4 against 7.3e-4). Tighter reltol, abstol and vntol did
not change it. The drains are now biased (note 1.123).

1.118 The model bench's open bias node
--------------------------------------

The model bench's input-block deck took the shared supply and control lines,
whose 100 uA reference source feeds ibias, a pin that only the amplifier
block has. The open node made the matrix singular, so every operating point
fell back on gmin stepping, and it moved the R_ref step's transfers by about
1.3 percent of the step: s_rref read -0.051 instead of +0.018 dB a unit at
tt, and the 200 dice's untrimmed sigma read 18 percent high. A noiseless
1 kohm load on ibias fixes it (1 kohm and 1 Mohm give identical transfers).

1.119 Cold operating points of the input block
----------------------------------------------

Newton failed from zero on the input block (the injector's self-biased core
at tt, and at ff_cold also the mode gates, the Dicke drivers and the ESD
cells), and gmin stepping took 400 to 2600 iterations an analysis, 104
CPU-seconds a phase at tt and 195 at ff_cold. Each state's steps are now
seeded from that state's own cold point at code 8, with the trim cell
unseeded, and the cold points use source stepping, so a step takes 10 to 50
iterations. A hot step seeded from the hot-off point landed 0.06 to 0.1
percent away in injected noise, so no state is seeded from another. The
model bench takes 66 CPU-seconds at tt (about 255 before) and 100 to 108 at
the other corners.

1.120 The core's couplings grounded at both ends
------------------------------------------------

ugaro.corelines sent a coupling between nets of two blocks of
spice/ugaro.spice to vss at each end, 232 fF in 61 pairs, the largest across
the input devices (g1 to src1 59 fF, g2 to src2 51 fF), the cascodes and the
followers. Each coupling is now written into the lowest block, on either
net's way up, that holds both nets, and the lines' subcircuits take the
nets they couple as ports. Only couplings to a cell's inner net or the
substrate, and src2 to the trim lines (2.26 fF, which no block holds
together because ugaro_amp's ports are fixed by the model bench), still go
to vss. With C_ant unchanged the noise figure rose by 0.002 to 0.003 dB,
the lowest in-band gain at ss_hot by 0.30 dB, and the antenna-state K fell
from 187 to 134 at tt and from 243 to 173 at ss_hot.

1.121 The pw2nd sidewall step stalls the negative zap
-----------------------------------------------------

ngspice 45 writes a diode's sidewall charge above fcs x php with the bottom
junction's constant, so the kit's pw2nd card steps its charge at 0.1 V
forward. One D_dn unit ramped from 0.09 to 0.11 V in 1 ns drew 230 uA at
27 C where 0.19 uA is due, and in a copy with C_ant at 16.5 x 19.2 um every
-1 A zap at ss_hot stopped with a time step too small at esd_ext's vdd node.
fcs = 0.95 alone moved the step to 0.19 V and kept 72 percent of it, since
the step is the sidewall's zero-bias capacitance times the difference of the
two charge constants. The esdsplit and extzap benches give each unit's own
copy of the card (ngspice's UNIT:ndiode) fcs = 0.95 and fc = 0.25 by
altermod, which brings the two constants within 5 percent from 0 to 85 C.
At 0.05 V forward a unit draws 0.1788 uA with either card, and every figure
of the +1 A zap matches the kit's card to the sixth digit. Both benches then
converged with C_ant at 16, 18 and 20 um at ss_hot and ss_cold and at 17.5
um at every corner. The locked row's +1 A zap now runs in the short esd
bench of its own, which the trigger fault reruns.

1.122 The trim's centre at tt
-----------------------------

With the zap benches converging, C_ant could grow again. At 16.5 um the
search at tt picked code 6 (null 5.805), at 17.5 um code 7 (null 6.573) with
the noise figure 5.9855 dB at ss_hot, and at 18 um code 7 (null 6.981) with
6.0017 dB, over the 0.5 dB margin. C_ant is 17.5 um a side (about 0.63 pF).

1.123 A bias on the off trim units' drains
------------------------------------------

A pfet of 0.42/0.15 um per bit, wired as a diode from b_k onto d_k with its
well on b_k, now holds an off unit's drain and resistor at 1.5 to 1.7 V on
the switch's own leakage, and conducts nothing with the switch on, since
b_k is then low. In weak inversion it adds 0.5 fF and about 1e-10 S to
d_k. The reverse-biased off drain falls from 13.8 to 9.3 fF a unit, so the
step at tt grew from 57.3 to 60.0 fF a code and the null moved up by 0.2 to
0.4 codes. The full 16-code sweep on one mismatch sample now meets the
computed codes within 1.7e-4 dB at tt and 1.2e-4 dB at ss_hot, against
8.1e-4 and 6.1e-4 dB allowed. A long-channel pfet from vdd (W 0.42, L 8 to
20 um) was tried first: at 1.4 GHz its gate charge gave the drain 14 to 62
uS of real admittance, which .noise takes as noiseless, and tens of fF.

1.124 The bias diodes' wiring
-----------------------------

With the diodes in the buffers' pfet row, a metal4 riser added 4 fF to
every d_k whatever its bit's number of units, and the trim's DNL with no
mismatch rose from 0.095 to 0.188 LSB at tt. The diodes now sit beside the
drain ties, and b_k, a static node, takes the long way down, so d_k gains
only 1.1 to 1.6 fF. The DNL reads 0.14 LSB with no mismatch and 0.23 LSB at
worst over 20 samples.

1.125 The operating points' gmin stepping
-----------------------------------------

The trim bench's operating points step gmin at every code, with every
switch on too, and with ref_trim replaced by a resistor. ugaro_input
converges directly only once noise_inj is removed, so the injector's
self-biased loops need a start-up aid or nodesets before the trim bench can
save about 1 s an analysis; that is left for the injector's next revision.

1.126 The trim bench's operating points
---------------------------------------

In the clean-clone run of 465019d the trim bench took about 48 minutes of
its run folders' time over the 80 runs, most of it in operating points that
fell into gmin stepping (note 1.125). With source stepping a run took half
the CPU time, but at the default reltol of 1e-3 the operating points of the
22 analyses of one run differed within that tolerance, and the full sweep at
tt missed the computed codes by 1.1e-3 dB against 8.5e-4 dB allowed. With
reltol held to 1e-5 the comparison read 1.7e-4 dB at tt and 1.2e-4 dB at
ss_hot, at 9.2 and 12.4 CPU-seconds a run against 20.6 and 23.7. In the
clean-clone run of 23c211d, though, ss_hot sample 15 held the tester's code
10 at a corner phase whose imbalance stood 0.04 dB above the other samples'
with twice their slope (null 12.54 against 10.15 at the tester condition),
and the imbalance_residual row failed at 0.043 dB against 0.03 dB. Source
stepping had found another operating point of the macro at 85 C. The trim
bench is back on ngspice's default gmin stepping, which met every row in
the run of 465019d.

The run of 465019d printed the fit's largest residual under 1.7e-4 dB in 79
of the 80 runs and 1.6e-3 dB in ss_cold sample 10, whose picked code and
null were in line with the other samples. The two spare equations are a
check printed with every run, not a row, so that sample is recorded here
and its cause was not traced.
