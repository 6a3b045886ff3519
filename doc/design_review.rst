==============================
Ugaro design review findings
==============================

1. Findings
===========

The plan was reviewed against the specification before design work, by
working concrete failing cases through it. The table below keeps each finding
with its failing case, its severity, the fix taken and the test or run of this
project that covers it. Runs named ``signoff run`` are of
``signoff/ugaro.toml`` at the four sign-off corners, with the drawn cells
extracted since findings 12 to 21 were repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The generic pd2nw and pw2nd models carry almost no series resistance, so
       the ESD row passes with a diode that could not carry 1 A.
     - serious
     - D_up is nine pd2nw_05v5_esd units (ten until finding 41, eight
       until finding 54) and D_dn
       four pw2nd_05v5_esd units, each with its 1.11 ohm and, since finding
       36, its licons.
     - benches/esd.sp prints the D_up drop and the pad voltage at -1 A; the
       esd row of signoff run holds the peak to 4.0 V at four corners. The
       planted fault is the clamp's trigger RC drawn the wrong way round,
       which the esd row catches (7.74 V).
   * - 2
     - A source resistor with ``temp=`` makes noise at the die temperature, so
       a true 7.2 dB reads about 6.5 dB at ss_hot.
     - serious
     - The source is held at 290 K by ``dtemp = 16.85 - T``, and the noise
       post step checks its share against 4kT0R before printing.
     - benches/noise.sp with ``python -m ugaro.post noise``;
       tests/test_post.py (share off by 2 fails);
       tests/test_measure.py (noise figure of 3.0103 dB, share check).
   * - 3
     - A trim re-found at each corner hides the drift of a part trimmed at
       27 C and run at 85 C.
     - moderate
     - The trim search picks the code from powers at 1.80 V and 27 C with
       the corner's process and mismatch, then measures at the corner's supply
       and temperature.
     - ugaro/trimbench.py; the imbalance row of signoff run, 20 samples at
       each of the four corners.
   * - 4
     - A C_base equal to the pad-end capacitance puts the null below code 0.
     - moderate
     - C_base is set with the extracted array at code 8 counted, which
       leaves it at its least (4 um, 35 fF).
     - tests/test_trim_search.py, code 7, 8 or 9 at tt with no mismatch on
       the extracted cells (code 9 is picked).
   * - 5
     - A tool that prints only the code gives the same answer with the state
       columns swapped.
     - moderate
     - The tool prints ``code = N`` and the signed ``imbalance_db``; the trim
       search prints the imbalance at code 8 as trim.untrimmed_db.
     - tests/test_trim.py, swapped columns give the same code and the
       opposite sign.
   * - 6
     - Float magnitudes break decimal ties, nan passes a naive number check,
       and duplicate codes make the answer depend on row order.
     - moderate
     - Values are compared in decimal; non-finite, duplicate, missing,
       out-of-range and non-integer codes are refused with a message.
     - tests/test_trim.py, one case each, with inputs in tests/cases/.
   * - 7
     - The plan's ss_hot noise budget is about 1 dB optimistic.
     - serious
     - Every loss counted at the die temperature, worst over the band.
       The first cut with a 7 mm pair read 8.0 dB at ss_hot; the pair was
       reduced to 3 mm with 1.8 pF gate-source MIMs, and the cascodes later
       to 0.6 mm with a mid-node coil (finding 16).
     - The noise row of signoff run at every corner (5.68 dB worst, at
       ss_hot); the contributors by block are in the datasheet.
   * - 8
     - With the input centred, output noise is stationary in the source
       susceptance, so no code can cancel a conductance error.
     - serious
     - The input is detuned by C_ant, the gate-source MIMs and a load tank
       peaked above the band, so the imbalance falls monotonically by 0.010
       to 0.016 dB per code and crosses zero between codes 1.9 and 8.8 over
       the corners and samples. The tank was later centred and the trim
       moved to the conductance (findings 38 and 43).
     - ugaro/trimbench.py prints the imbalance at every code, its slope and
       its crossing at every corner and sample; tests/test_trim_search.py
       checks monotony and a crossing between codes 2 and 13 at four
       corners. The 0.03 dB per code budget is missed and listed.
   * - 9
     - A 1:1 balun with no gate coil and a small pair finds no match below
       -8 dB.
     - serious
     - The gate carries about 4 pF per side (3 mm of gate, 1.8 pF of MIM
       and the drawn gate wiring). The macro simulates merged copies of the
       extracted cells, because Magic gives every finger a device of its own.
     - The S11 row of signoff run at every corner (-9.76 dB worst). One trim
       search, 64 noise analyses, takes about 5 s in ``make trimbench`` at tt,
       and the whole signoff run with its 80 trim searches about 50 s on
       8 cores.
   * - 10
     - R_on of 2.5 ohm against the 21 to 25 ohm loop costs up to 0.57 dB and
       misses the 25 dB isolation.
     - moderate
     - M_ant and M_ref are 880 um (finding 13).
     - The ac and noise rows of signoff run; isolation is printed at every
       corner (27.8 dB worst).
   * - 11
     - With Q fixed at 8 at 1.4 GHz the balun's loss floor at 1.3 GHz is
       above the plan's budget.
     - moderate
     - The balun is budgeted at 1.75 dB at tt and 2.0 dB at ss_hot.
     - tests/test_passives.py, Q of 8.000 at 1.4 GHz and its scaling with
       frequency, and the open-secondary coupling.

2. Findings on the first cut and the second plan review
=======================================================

The first cut was read again as netlists and waveforms after it landed, with
runs at the corners and an independent cross-check of the bench figures. The
plan was also read a second time against the specification. The table below
keeps the faults that the benches had not shown, with the repair and the run
that shows it. Figures are from the extracted core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - signoff refused the ESD bench because its locked row gave no reason
       for a deck with a floating supply, and a stand-in test took its place.
     - moderate
     - The locked row carries the reason. The stand-in test is gone.
     - The esd row of signoff run at every corner (3.12 V worst, ss_cold).
   * - 13
     - The 640 um switches reached 1.78 ohm at ss_hot against the plan's
       1.7 ohm.
     - moderate
     - 880 um switches, with the wiring resistance of the drawn path added.
     - The on_resistance row of ``signoff run signoff/dicke_sw.toml``
       (1.49 ohm at ss_hot).
   * - 14
     - The L = 0.15 replica sat at 0.63 V of Vds and the pair at 0.85 to
       1.11 V, so the pair ran 3.17 to 5.19 mA per side over the corners.
     - serious
     - A stacked replica (diode Mrep under diode Mrc) biases the cascode
       gates, so the pair drains sit at the replica's Vds, about 30 mV under
       it. The ratio is 50:1.
     - tests/test_bias.py with benches/bias.sp: 3.86 to 4.25 mA against
       4.14 mA at tt, within 10 percent.
   * - 15
     - 0.2 pF more at the pad end broke -8 dB of S11 at ss_hot, a margin
       smaller than the extraction error.
     - serious
     - C_ant is the tuning element, set on the extracted cells (18.5 um).
       The source coils grew to 0.65 nH.
     - The s11 row of signoff run (-9.76 dB worst, ss_hot).
   * - 16
     - The cascodes carried 17 percent of the output noise at ss_hot, and
       more with extra drain capacitance. The drawn pair has 0.74 pF on each
       drain, and the noise figure reached 6.28 dB at ss_hot.
     - moderate
     - Cascodes halved to 0.6 mm and a 10 nH mid-node coil across the pair
       drains. The cascodes now carry 5.4 percent.
     - The nf row of signoff run (5.68 dB worst, ss_hot); contributors in
       the datasheet.
   * - 17
     - The RC-triggered clamp draws 1.05 A when the supply ramps in 1 us.
     - moderate
     - A power-up bench and a minimum ramp of 4 us in the datasheet.
     - ``make powerup`` at four corners: no clamp current at 4 us, and the
       pair current at its DC value at the end of a 10 us ramp.
   * - 18
     - The output settled to 0.1 percent of the tone up to 16.6 ns after a
       Dicke edge, beyond the 10 ns gap before the windows.
     - minor
     - The windows start 20 ns after each edge, and the datasheet gives the
       blanking time.
     - tests/test_post.py (a burst inside the blanking leaves the figures
       unchanged); the tran post step prints the settling time, 13.6 ns at
       most in signoff run.
   * - 19
     - The mirror output M10 had 51 mV above Vdsat at ss_cold, 1.71 V.
     - minor
     - M11 and M12 are 16 times wider.
     - benches/bias.sp prints the margins; tests/test_bias.py holds M10 above
       0.1 V and M12 above 30 mV (0.36 V and 63 mV at ss, 0 C).
   * - 20
     - Stability was shown by K alone.
     - minor
     - The stability post step prints magnitude of Delta and mu beside K.
     - signoff run: magnitude of Delta at most 0.66 and mu at least 1.50 in both states;
       tests/test_measure.py holds mu to known answers.
   * - 21
     - The kit's FET model has no gate resistance and the extraction is for
       capacitance only, so the pair's poly and strap resistance and the
       switch's wiring resistance reach no row.
     - serious
     - One noisy resistor per side at the pair gates (1.0 ohm from the drawn
       finger and strap geometry) and one at each switched end (0.35 ohm from
       the resistance extraction of the drawn switch), in every deck.
     - tests/test_wiring.py (formerly the gate resistance test) ties the
       gate resistor to the layout script; the nf row of signoff run (the gate resistors carry 3.7 percent
       of the output noise at ss_hot).

3. Findings on the drawn core, the model and the plan beyond the specification
==============================================================================

The drawn core and the model were read again after they landed, with a
cross-check of the sign-off figures, a nodal solve of the drawn wiring and
a phase comparison of the model. The table below keeps the faults that no
row showed, with the repair and the run or test that shows it. Figures are
from ``signoff run signoff/ugaro.toml`` with all six cells extracted, unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The pair's source and drain wiring (0.63 to 0.70 ohm) was in no deck,
       and the replica could not see its drop.
     - serious
     - Buses fed at their middle under met5, six groups of met3 lines, and
       the ports of the buses nearer the array set off the middle so both
       sides read the same: 0.305 ohm at the sources, 0.302 at the drains,
       as resistors in spice/lna.spice. A met1 resistor of 10.8 ohm under
       the replica, 44 times the pair's source wiring with its strap.
     - tests/test_wiring.py ties the resistors to a nodal solve of
       layout/lna_pair.tcl (``python -m ugaro.wiring``), which gives the
       review's 0.63 to 0.70 ohm on the former script;
       tests/test_casc_wiring.py holds R_rep and its strap;
       tests/test_bias.py, pair current 3.73 to 4.10 mA against 4.02 at tt
       (``make bench-bias``), both sides equal; the nf row (5.63 dB worst)
       and the s11 row (-9.96 dB worst).
   * - 23
     - The model followed the gain's magnitude only and sat 80 to 107
       degrees off in phase.
     - serious
     - A sign and up to two all-pass sections on each fitted transfer;
       model.complex_err printed beside model.gain_err_db and held to 0.06
       by a row of the project's own; a planted fault swaps the model's
       outputs.
     - The model_complex row, 0.026 to 0.037; the model_outputs_swapped
       fault reads 2.02 and is caught; tests/test_model.py, known complex
       answers that a sign and a quarter turn fail.
   * - 24
     - R_ref carried about 4.4 ohm of drawn feed and return in no deck.
     - moderate
     - p2 and vss bars of met2 under met3 with via2 along them, a 4 um met4
       feed with a full via3 array, vss labelled at its bar; the remaining
       0.34 ohm in spice/wiring.spice at the cell's port.
     - tests/test_wiring.py against the solve of layout/ref_trim.tcl; the
       trimcell bench of ``signoff run signoff/ref_trim.toml`` reads
       49.4 ohm at tt with the wiring in.
   * - 25
     - Magic may count each MIM's plate overlap on top of the kit's model.
     - moderate
     - Confirmed: 4.4 to 5.1 percent more on every size. Kept as margin and
       stated in the datasheet.
     - ``make mimcheck`` (python -m ugaro.mimcheck) on every MIM size;
       tests/test_mimcheck.py runs one size in Magic.
   * - 26
     - No n-well guard between M_ant's pad-connected n+ and the driver
       pfets, nor in the ESD cell.
     - moderate
     - A vdd-tied n-well strip between the drivers and the array in
       dicke_sw, and a vdd n-well guard ring round the pad diodes in
       esd_pad. The kit's rules on this machine give only the 15 um tap
       distances (LU.2, LU.3); the rings keep the well spacing rules.
     - DRC and LVS of ``signoff run signoff/dicke_sw.toml`` and
       ``signoff/esd_pad.toml``.
   * - 27
     - The pair's buses were stacked s1, s2, g1, g2, so g1 to s2 read
       21.0 fF against 14.6 fF for g2 to s1.
     - minor
     - Stacked s1, s2, g2, g1, mirrored by side.
     - tests/test_wiring.py prints 19.3 and 19.2 fF from the extracted
       netlist and holds them within 5 percent.
   * - 28
     - K was sampled at 20 points a decade.
     - minor
     - 100 points a decade; the datasheet gives K to two digits, rounded
       down, after a check at 400 points a decade.
     - The k rows of ``signoff run``; ``signoff sim`` at 400 points a
       decade read 0.7 to 2.3 percent lower.
   * - 29
     - The model's dice used other mismatch coefficients than the simulated
       kit and left out the switches.
     - minor
     - Coefficients from the kit's combined models, the ones the simulator
       reads; both switches' R_on in the dice.
     - The model bench prints the untrimmed spread at the corner: 0.5 to
       1.3 times that of the 20 transistor samples, compared at every
       corner in the datasheet; tests/test_model.py holds the coefficients.

4. Findings on the plan for the hot state and standby
=====================================================

The plan for the hot reference state and standby was reviewed by reading it
with hand calculations, before any of it was built. The table below keeps
each finding with the fix taken and the row or test that covers it. Figures
are from ``signoff run signoff/ugaro.toml`` with the six drawn cells
extracted and mode_ctl and noise_inj on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The channel noise of a saturated nfet alone gives 60 to 135 K at 0 C
       within 30 fF at p2 and the power left under the 22 mW row.
     - serious
     - The noise device amplifies the thermal noise of an unbypassed
       2 kohm res_high_po gate resistor fed from a bypassed bias, and its
       drain noise reaches p2 through a 0.65 pF MIM.
     - The hot_step row: 236 K at ss_cold, 278 to 321 K elsewhere
       (benches/hot.sp); benches/injector.sp gives 211 to 311 K into
       50 ohm on the cell alone. The power_states row: 19.5 mW at tt in
       every state.
   * - 31
     - An L = 0.15 noise device with its load from vdd sees the whole
       supply step, so dT_hot moves 4 to 50 percent over 1.71 to 1.89 V.
     - serious
     - A common cascode under the steering pair, its gate and the steering
       gates on vss-referred bias rails, the bias core and its mirrors at L
       of 0.5 um or more, and a replica of the noise device behind a copy of
       the common cascode (design note 1.27).
     - The hot_supply row, the step at 1.71 and 1.89 V at each corner's
       process and temperature: 0.73 to 1.39 percent.
   * - 32
     - The constant-gm core has a stable state with no current, and with en
       low the core and injector would still draw 0.1 to 1.4 mA.
     - serious
     - A start-up pair with a sense device, power-down switches on every
       gate of the core, mirrors and injector, and steering between p2 and a
       dummy load, so the core never restarts while en is high (design note
       1.28).
     - The startup row (under 1e-4 percent after a 4 us ramp and after en
       rises, standby.sp) and the standby_current rows. The planted fault
       injector_no_startup, the start-up devices left out, fails the
       startup row with 100 percent at tt.
   * - 33
     - A Dicke clock left running in standby recharges the two 880 um switch
       gates every period, 54 uA at 10 MHz against 1 uA.
     - serious
     - The mode gates pass dicke to the switch drivers only while en is
       high, and hot to the steering only in the reference state.
     - The standby_current rows with dicke and hot clocked at 10 MHz:
       0.018 uA at tt, 0.062 uA worst (ss_hot). The planted fault
       dicke_unfrozen, the drivers wired to the dicke pin, draws 51 uA at
       tt and fails both rows.
   * - 34
     - dT_hot referred to R_ref alone overstates the step by about 6 percent
       and moves with the held code.
     - serious
     - dT_hot = 290 K (P_hot - P_ref) / P_src, with P_src the 50 ohm
       source's band-integrated share of the output noise in the antenna
       state; the model adds it at its antenna-referred input.
     - ugaro.post hot with known-answer tests in tests/test_post.py; the
       model bench prints the model's dT_hot beside the macro's, within
       0.2 K at every corner.

The plan's estimate of 17 fF at p2 for a 150 fF coupling MIM on a 1.4 kohm
load did not hold: that series R-C sits near its susceptance peak and gave
about 35 fF. The injector now adds 32 to 37 fF against the 30 fF budget,
with 18 fF of line and MIM plate estimates, and the row stands on the
pending list after three recorded attempts (design notes 1.25 and 1.26).

5. Findings on the whole drawn macro
====================================

The whole macro was read again once every core cell was drawn: the layout
scripts and their GDS, the extracted and merged netlists, the wiring
resistors and their tests, the ESD runs and the trim runs. The table below
keeps the faults that no row showed, with the repair and the run or test
that covers it. Figures are from ``signoff run signoff/ugaro.toml`` with the
six drawn cells extracted and mode_ctl and noise_inj on the schematic, and
from ``signoff run`` of each cell's own configuration. Findings 37 and 38
(the trim's null outside its range at the low resistor and capacitor
corners, and the gain's tilt) are kept in section 6 with findings 42 to 45
on the plan's flat gain and trim lever.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Half of a -1 A zap left through the Dicke switch, which nothing sized
       for it, and each D_dn unit's via2 cut carried 31 mA (0.78 A per um2
       of cut) with a single via4 per unit.
     - serious
     - M_ant and the balun's primary are claimed as protection, because
       D_dn cannot grow under the pad capacitance row (the schematic's
       note at M_ant). The ESD bench prints every path's current 100 ns
       into each zap. Metal is held to 0.25 A per um2 and each cut to
       31.25 times its DC figure in the kit's tech LEF, and every unit's
       cuts are sized to its current.
     - benches/esd.sp and ``ugaro.post esd``: at tt, +1 A splits into
       D_up 0.64 A and the primary 0.36 A (M_ref 0.31, R_ref 0.05), and
       -1 A into M_ant 0.67 A, the primary 0.24 A and D_dn 0.10 A.
       tests/test_zap_wiring.py checks the switch and R_ref wiring for the
       worst split over corners and states (M_ant 0.668 A, M_ref 0.368 A,
       R_ref 0.055 A): metal at 0.37 of its limit at most, cuts at 0.48.
       tests/test_esd_wiring.py checks the ESD cell for 1 A through D_up
       and the clamp and 0.45 A through D_dn: metal at 0.94, cuts at 0.93.
       ``make test`` ends with ``python -m ugaro.esdsplit --check``, which
       fails if the sign-off run's split exceeds the table that the tests
       read.
   * - 36
     - The diode units' contact resistance was in no deck, and each
       junction faced its tap on two sides only.
     - serious
     - The junction and tap licons are counted on top of the kit's 1.1101
       ohm per unit (0.90 ohm for D_up's eight units, 3.33 ohm for D_dn's
       four), every unit is ringed by its tap, and the strap from D_up's
       cathode bus to the clamp's drain is drawn inside the cell
       (0.037 ohm), so the rail between them is no ideal node.
     - tests/test_esd_wiring.py recomputes every figure of
       spice/wiring_esd_pad.spice from layout/esd_pad.tcl. The esd row:
       3.63 V at ss_cold against 4.0 V (it was 3.15 V with the licons left
       out), with D_up dropping 2.14 V. ``signoff run
       signoff/esd_pad.toml``: SIGNOFF PASS.
   * - 39
     - The switch wiring took 0.15 ohm off for diffusion resistance that
       the netlist might not carry.
     - moderate
     - The kit's nfet_01v8 subcircuit gives nrd and nrs defaults of 0.14/w
       and always passes them to its BSIM4 card (rsh 461 ohm per square at
       W 5), so the model carries 0.147 ohm over M_ant's 176 fingers
       without them. A nodal solve of the drawn switch gives 0.459 ohm to
       the contacts and 0.040 ohm of diffusion beyond them, and 0.35 ohm
       stands.
     - tests/test_wiring.py ties rswitch to the script and to the model
       file and reruns the one-finger check (R_on 152.8 ohm with no nrd
       and nrs against 127.1 ohm with both at 0). R_on 1.21, 1.49 and
       0.95 ohm at tt, ss_hot and ff_cold (``signoff run
       signoff/dicke_sw.toml``, SIGNOFF PASS).
   * - 40
     - Some of out_buf's port resistors read low against Magic's resistance
       extraction.
     - minor
     - The contacts in the GDS match the hand solve (14 licons, 14 mcons
       and 6 via1 per follower stripe, the outer ones included, and 11
       licons and mcons per sink stripe). The extraction is wrong there:
       it counts the diffusion from each contact to its gate, which the
       model carries, reaches the outer drain stripes lengthwise through
       diffusion from single licons, and treats the vss row as one layer.
       The hand figures stand.
     - spice/wiring_out_buf.spice names the figures compared (rbuf_vdd
       2.27 ohm from the extraction with those corrected, against 2.12;
       rbuf_vss 1.04 against 1.04); tests/test_buf_wiring.py; the
       buffer_gain row, -1.75 dB at ss_hot (``signoff run
       signoff/out_buf.toml``, SIGNOFF PASS).
   * - 41
     - Thin or misquoted figures: K from a sweep of 100 points a decade,
       157.4 fF of pad capacitance against 160, the ESD guard ring tied at
       one corner, a heating figure of 100 K, and a layout script of 454
       lines of code.
     - minor
     - The stability bench samples 400 points a decade. D_up has eight
       ringed units in place of ten, which brings the pad node from
       159.5 to 138.0 fF (13.8 percent margin) and raises the ESD peak by
       0.16 V (9.3 percent margin). The guard ring is tied along three
       sides and at both ends of the fourth, which lies under the pad's
       combs. The script states 170 to 260 K for 0.25 A per um2 over
       150 ns, and holds 401 lines of code. The pair's fT (1.84 against 1.8 GHz) keeps its 2 percent,
       because lna_pair was not redrawn.
     - The k_antenna and k_reference rows at 400 points a decade; the
       pad_capacitance row of ``signoff run signoff/esd_pad.toml``.
   * - 46
     - The ESD paragraph of the plan missed the paths through the primary
       and the powered discharge in the reference state, and the balun
       model's 4.4 ohm is its loss at 1.4 GHz, not the DC resistance that
       a zap sees.
     - serious
     - The ESD bench runs both zaps with dicke and en at 0 and at 1.8 V and
       the trim at codes 0 and 15, and prints every path. The balun's
       primary has a DC resistance of its own, 1 ohm, the low end of the 1
       to 2 ohm estimate, since the low end sends the most current into
       the reference end.
     - tests/test_passives.py (the primary reads its rdc at DC and Q 8 at
       1.4 GHz). With dicke high, D_up charges vdd to 1.61 to 1.97 V and
       M_ant conducts up to 0.39 A (ff_cold) with up to 3.38 V across it
       (ss_cold); the pad peaks at 3.50 V. The datasheet's section 8
       states the exposure.

6. Findings on the plan's flat gain and trim lever
==================================================

The plan for a flat gain with the trim acting on the conductance was
reviewed by hand calculation on the measured sensitivities and small decks
of single devices before it was built, together with findings 37 and 38 of
the review of the whole drawn macro. The table below keeps each finding with
the fix taken and the row or test that covers it. Figures are from
``signoff run signoff/ugaro.toml`` with the six drawn cells extracted, and
from ``signoff run`` of the ref_trim and lna_casc configurations.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - At ff_cold with the low resistor and capacitor sets the imbalance was
       negative at every code, so the trim's null lay below code 0, and the
       test of the null ran typical resistors and capacitors only.
     - serious
     - The trim acts on the conductance with R_ref drawn high (64.6 ohm), so
       the codes correct both signs, and the step is set at the smallest
       slope over the corners.
     - The trim_null row (codes 2 to 13, 20 samples, every corner): 4.0 to
       10.0. tests/test_trim_search.py runs the sign-off corners' own
       resistor and capacitor sets beside the typical ones, with the 2 to
       13 bounds.
   * - 38
     - The gain rose 5 to 6 dB over the band to give the capacitance trim
       its authority, which cost 7 to 16 percent of the effective noise
       bandwidth.
     - moderate
     - Load tanks centred with 12 nH coils, a 16.25 um tank MIM and 1.2 kohm
       of res_high_po between o1 and o2, a loaded Q near 3.3 (design notes
       1.35); the trim no longer rests on the tilt.
     - The gain_tilt row (at most 2.0 dB): 1.06 dB at tt to 1.62 dB at
       ff_cold; ac.enbw_ratio 0.988 to 0.996. NF 5.79 dB at ss_hot and S11
       -11.2 dB or better keep their margins.
   * - 42
     - The kit's on-switch makes 0.79 to 0.85 of its channel's thermal
       noise, so a lever in the channel would read stronger in simulation
       than on silicon.
     - serious
     - The loss of each unit sits in a res_high_po resistor R_k, with R_on
       at 0.04 to 0.06 of it.
     - The reference_noise row (benches/refload.sp): the noise at p2 is
       within 0.51 percent of 4kT Re Z at codes 0, 8 and 15 at every
       corner.
   * - 43
     - A series R-C unit gives at most omega C / 2 of conductance, and the
       present unit could not give the step that R_ref's spread needs.
     - serious
     - theta = omega C_k R_k = 1 at 1.4 GHz, 1.80 V and 27 C (fitted 0.99 to
       1.01 per bit), C_LSB 142.8 fF, 0.62 mS per code at tt.
     - benches/refload.sp prints each bit's step and theta; the S11 row
       holds at -11.2 dB or better with code 8's susceptance at the
       reference end.
   * - 44
     - The switch's spread moved a held code's conductance by up to two
       codes at theta = 0.3.
     - serious
     - theta = 1, where a unit's conductance is stationary in its
       resistance.
     - The imbalance_residual row (at most 0.03 dB, 20 samples, every
       corner): 0.015 dB at most (ff_cold), with the code held from the
       tester condition.
   * - 45
     - The slope budget of 0.03 to 0.08 dB per code and the 0.03 dB
       residual pull apart.
     - serious
     - Both stay gates. The slope budget stays a listed miss, since 0.03 dB
       per code would need about 1.3 mS a code.
     - tests/test_trim_search.py::test_slope_within_budget, a listed miss
       (0.007 to 0.015 dB per code), on the pending list; the residual
       row above.

7. Findings on the macro with its modes, and on the plan's last cells
======================================================================

The macro was read again once the hot state, standby, the zap paths and the
flat gain were built, and the plan for the last two cells and the assembled
core was read before any of it was built. The table below keeps each
finding with the repair and the run or test that covers it. Figures are from
``signoff run signoff/ugaro.toml`` with all eight cells extracted, and from
``signoff run`` of each cell's own configuration, and for findings 49 and 52
from ``signoff run signoff/ugaro_core.toml`` of the assembled core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - Every row of the macro was signed off on the schematic, because
       mode_ctl and noise_inj had no layout, while the specification
       measures its rows on extracted transistors.
     - serious
     - Both cells are drawn, each with its configuration of kind analog and
       its locked row, and both take their layout keys in
       signoff/ugaro.toml with merged extractions.
     - ``signoff run signoff/mode_ctl.toml`` (delay 0.333 ns at most,
       truth table exact) and ``signoff run signoff/noise_inj.toml``
       (17.4 fF at most), both SIGNOFF PASS; the netlist column of the
       macro's spec/values.csv reads "configured" for every row.
   * - 48
     - The coupling MIM kept the injector over its 30 fF at p2 (32 to
       37 fF with its bottom plate and the line).
     - serious
     - No coupling MIM: an nfet noise device folded into a pfet steering
       pair, whose hot drain feeds p2 through a 0.51 kohm res_high_po
       (design notes 1.42 to 1.44). The noise path was drawn compact
       after the first layout's wiring cut the step to a third (notes 1.68
       and 1.72 to 1.76).
     - The hot_capacitance row (at most 30 fF): 27.4 fF at most; the
       locked injector_capacitance row (at most 20 fF): 17.4 fF; the
       hot_conductance row (at most 0.05 mS): 0.0452 mS at most, at
       ff_cold.
   * - 49
     - The lines between the drawn cells are estimates, and no line that
       carries zap current between cells is drawn.
     - serious
     - The assembled core (layout/ugaro_core.tcl, datasheet section 10.1)
       draws every line; their capacitance comes from the extraction of
       its top level and their resistance from its table of lines, and no
       estimated load remains. Re-centred on the extracted core: C_ant at
       15.5 um, CT1 and CT2 at 15.15 um (design notes 1.87 and 1.88).
     - ``signoff run signoff/ugaro_core.toml`` (DRC, LVS of the whole core,
       extraction, the lef check, pad capacitance at most 2.25 pF), SIGNOFF
       PASS; tests/test_core_wiring.py checks every line's resistance and
       the metal and cuts of each line that a zap crosses against the ESD
       bench's split (tests/cases/esd_split.toml); every row of
       ``signoff run signoff/ugaro.toml`` with the lines.
   * - 50
     - A positive zap forward-biases a p+ drain on p2 and injects into the
       substrate beside the LNA.
     - serious
     - The hot drain reaches p2 through Rs, the steering pair sits in a
       well of its own inside an n+ ring to vdd and a p+ ring to vss, and
       the drain's contacts, the well and the ring's contacts are one
       resistor in the level above (rw_inj_well, 154.1 ohm, from the
       script). The ESD bench also runs with hot and en high in both Dicke
       states.
     - The injector_zap row (at most 10 mA): 2.1 mA at most; the
       largest voltage across the devices facing p2, 2.49 V;
       tests/test_inj_wiring.py ties rw_inj_well to the script and checks
       the path from p2's pin to Rs and from the ring to its pin for
       10 mA.
   * - 51
     - A pfet noise device under a vss-referred cascode follows the
       supply by 7 to 25 percent.
     - serious
     - The noise device is an nfet with a vss-referred cascode, and the
       pfet fold source takes the supply step with its reference held at
       its own source-drain voltage.
     - The hot_supply row (at most 2 percent): 1.53 percent at most.
   * - 52
     - A listed core would drop the port resistances from the macro's
       decks, and a core netlist holding them could not pass LVS.
     - serious
     - signoff/ugaro.toml keeps its leaf cells listed with their merged
       extractions and places the lines beside them; the core's own
       configuration runs LVS against spice/ugaro_core.spice, which holds
       no resistor, and its locked row is a capacitance.
     - tests/test_core_netlist.py holds spice/ugaro.spice and
       spice/ugaro_core.spice to the same cells on the same nets once the
       resistors are shorted; the layout fault core_inj_landing is refused
       by LVS.
   * - 53
     - A circuit fault of a drawn cell that patches only its schematic
       is no longer simulated.
     - serious
     - injector_no_startup patches layout/noise_inj.tcl and
       xschem/noise_inj.sch alike and rebuilds the cell's GDS and merged
       netlist, as esd_trigger_swapped does.
     - The faults check of ``signoff run signoff/ugaro.toml``: the start-up
       row reads 92 to 337 percent with the fault. The layout faults
       mode_ctl_first_gate_open and noise_inj_rs_head_open are refused by
       LVS.
   * - 54
     - The +1 A peak had lost its margin (3.63 V at ss_cold) since D_up
       went to eight units.
     - moderate
     - Nine D_up units, the ninth alone in a top row, which keeps the pad
       node at 149.4 fF (6.6 percent under its 160 fF row).
     - The esd row: 3.52 V at most (ss_cold); ``signoff run
       signoff/esd_pad.toml``: SIGNOFF PASS.
   * - 55
     - dT_hot's temperature coefficient was not stated.
     - moderate
     - The hot bench prints the step at 0 and 85 C beside the corner's own
       temperature and the coefficient.
     - hot.dt_hot_tc_k_per_k: 1.23 K per K at tt (232.4, 263.4 and 337.0 K
       at 0, 27 and 85 C).
   * - 56
     - The Dicke figure's title was cut, R_ref's wiring was modelled twice,
       and the cross-check's correlation noise read low against .noise.
     - minor
     - The title is on two lines; R_ref's series resistance and its zap
       check come from one network (rref_wire 0.39 ohm in place of 0.34);
       NF stays from .noise.
     - tests/test_wiring.py and tests/test_zap_wiring.py; Figure 11 of the
       datasheet.

8. Findings on the modes' cells drawn, and on the plan's second pad and temperature sensor
==========================================================================================

The macro was read again once noise_inj and mode_ctl were drawn, and the
plan's second pad (Ugaro architecture, section 8.8) and temperature sensor
(section 8.9) were read before either was built. The table below keeps each
finding with the repair and the run or test that covers it. Figures are
from ``signoff run signoff/ugaro.toml`` with all ten cells extracted and the
assembled core's lines in the level above, and from ``signoff run`` of each
cell's own configuration. Findings 58 and 62 belong to the temperature
sensor, which is drawn and signed off as a cell of its own but is not yet
placed in the core; what is open stands on signoff/pending under tsense.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The hot state's settling row measured the 1.4 GHz tone, not the
       injected noise, whose level into 50 ohm settled only 26 to 50 ns
       after a hot edge.
     - serious
     - A row on the injector's current into p2 at the end of the 20 ns
       blanking after each hot edge, from the macro's Dicke transient. It
       first read 0.26 to 0.57 percent: the steering edges coupled into the
       bias core's mirror tracks inside noise_inj. The cell's tracks were
       reordered and hq's spine crossings balanced (design note 1.97).
     - hot_level_settling: 0.010 percent at most against 0.1
       (tran.hot_level_pct); hot_settling still 10.4 ns at most.
   * - 58
     - The calibration has no die temperature.
     - serious
     - A PTAT sensor beside R_ref (Ugaro architecture, section 8.9): tsense,
       a Delta-V_BE loop on a 5 x 5 array of substrate PNPs with
       tout = 11 Delta-V_BE, 3.33 mV/K.
     - calibrated_error of ``signoff run signoff/tsense.toml`` on the
       extracted cell: 0.69 K at worst over 20 samples at tt, ss_hot and
       ff_cold against 1.0 K. Open: the cell does not fit its place beside
       R_ref (design note 1.108), so the core has no tout pin and the macro
       no tsense_in_macro row (tsense-core on signoff/pending); its startup
       row misses at ss_hot (0.74 K) and its loop overshoot at ff_cold
       (5.15 percent).
   * - 59
     - layout/noise_inj.tcl is twice the length of any other cell script.
     - moderate
     - Shared drawing procedures in layout/draw.tcl take the repeated
       blocks, under 420 lines.
     - layout/noise_inj.tcl holds 413 lines of code (904 before), its
       rows, channels, tracks, spines, taps and straps drawn by procedures
       in layout/draw.tcl; the GDS of noise_inj and of every other cell
       and of ugaro_core compared identical with KLayout's LayoutDiff;
       ``signoff run signoff/noise_inj.toml``: SIGNOFF PASS.
   * - 60
     - The datasheet cited "the plan's 3.8 V"; R_g's corner differed
       between the schematic and the datasheet without saying which.
     - minor
     - The datasheet cites Ugaro architecture by section, and states R_g's
       corner near 4 GHz on the schematic and near 2.9 GHz on the extracted
       cell.
     - Sections 8 and 12.1 of the datasheet.
   * - 61
     - A copy of esd_pad on pad2 leans on paths pad2 lacks: -5.35 V at
       -1 A and 4.14 V at +1 A on the cell alone at tt.
     - serious
     - esd_ext, esd_pad's drawing with its own sizes: ten D_dn units in wide
       p+ rings and ten D_up units (design note 1.95).
     - down_clamp of ``signoff run signoff/esd_ext.toml``: 2.15 V at most
       against 2.5 V; ext_esd and ext_esd_negative: 3.40 V and
       -2.03 V at worst; S_x carries 0.208 A at most, under the 0.3 A
       that ext_sw is drawn for (tests/test_core_wiring.py).
   * - 62
     - A resistive load on the PTAT resistor uses the whole error budget.
     - serious
     - The amplifier drives tout, and a divider of identical res_high_po
       units from tout sets the PNP bases, so no current is mirrored into a
       resistor and the load is carried by the amplifier's output. A
       cascoded mirror was tried first and read up to 2.7 K over 20
       samples, because a mirror's mismatch moves with gm/I and so with
       temperature (design note 1.105).
     - calibrated_error: 0.69 K at worst with tout into 10 pF and 1 Mohm;
       supply_change 0.12 K at worst against 0.2 K (``signoff run
       signoff/tsense.toml``).
   * - 63
     - R_on's spread breaks pad2's reflection, and the coupling was
       overstated.
     - moderate
     - Coupling at least 0.25, reflection at most -8 dB, R_on at most
       12 ohm at every corner. The replica-held gate was not built: it
       cannot raise S_x's gate above vdd at ss_hot, and a wider S_x would
       break the capacitance row.
     - ext_coupling 0.340 at least; ext_reflection -12.75 dB at worst; ext_ron
       11.9 ohm at ss_hot (``signoff run signoff/ext_sw.toml``).
   * - 64
     - The coupling to antenna kelvins is only simulated.
     - moderate
     - The coupling is printed at tt at 0, 27 and 85 C with its
       coefficient, and the model carries it with its coefficient.
     - hot.ext_coupling_cold, hot.ext_coupling and hot.ext_coupling_warm
       at tt: 0.3565, 0.3545 and 0.3513 (-0.017 percent per K); the model's
       coupling against the macro's: 0.3547 against 0.3545 at tt.
   * - 65
     - A source on pad2 leaked into p2 through S_x's off coupling with px
       otherwise floating: 1.38 K at tt against 0.5 K.
     - serious
     - A shunt S_sh from px to vss in ext_sw, on whenever S_x is off
       (design note 1.98).
     - ext_leak: 0.33 K at worst; shunt_ron of ``signoff run
       signoff/ext_sw.toml``: 26.1 ohm at ss_hot against 30 ohm.

9. Findings on CI's CPU time, the assembled core's couplings and the ESD benches
================================================================================

The macro was read again for what CI costs on a machine of two cores, for
what the core's extraction carries into the macro's netlist and for the
commands that a user types on a fresh clone. The table below keeps each
finding with its repair and the run or test that covers it. Figures are from
``signoff sim signoff/ugaro.toml BENCH`` at one corner while the repairs
were made, and from ``signoff run`` inside ``.ci/run`` on a clean clone
where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 66
     - CI barely landed on a machine of two cores: .ci/run on a clean clone
       of 91dee89 took 235 CPU-minutes, 1 hour 59 minutes on two cores,
       against the 120-minute landing limit.
     - serious
     - The trim bench from the bits' admittances (finding 72), faults aimed
       at short benches (finding 70), the model bench seeded per state
       (design notes 1.118 and 1.119), tsense's mismatch deck cut to the
       calibration, and make test's lanes from the core count.
     - .ci/run prints its own user and system time: 130.8 CPU-minutes
       and 29.5 minutes of wall time in a fresh clone of 5babb64 on eight
       cores, not yet within the 120 CPU-minutes, so it stands on
       signoff/pending (ci-cpu).
       tests/test_make_lanes.py reads ``make -n test`` at 2 to 16 cores.
   * - 67
     - The core's couplings between blocks were grounded at both ends, 232
       fF in 61 pairs, among them 59 and 51 fF across the input devices.
     - serious
     - Each coupling written into the lowest block that holds both nets
       (design note 1.120); 2.26 fF from src2 to the trim lines, which no
       block holds together, still goes to vss.
     - tests/test_core_lines.py holds build/core/lines.spice to the
       extraction's couplings (339.81 fF kept and 2.26 fF grounded of
       342.08 fF) and to a written case; NF moved by 0.002 to 0.003 dB and
       K_ant fell to 134 at tt, every row held.
   * - 68
     - The sensor's place was set by a distance, so the core had none.
     - serious
     - Not repaired here; the sensor's place by its self-heating figure is
       the next work on the core.
     - signoff/pending, tsense-core.
   * - 69
     - The ESD bench's negative zap stalled at esd_ext's vdd node once C_ant
       grew, so the trim could not be re-centred.
     - serious
     - The pw2nd units' cards in the zap benches take fcs = 0.95 and
       fc = 0.25 by altermod (design note 1.121); C_ant is 17.5 um a side.
     - esdsplit and extzap converged at 16, 18 and 20 um at ss_hot and
       ss_cold; with the drain bias of finding 72 the search at tt picks
       code 7 (null 6.90) with NF 5.99 dB at ss_hot;
       tests/test_trim_search.py::test_null_near_code_8_at_typical passes.
   * - 70
     - The two polarity faults reran the model bench at four corners.
     - moderate
     - Rows output_polarity (ac bench) and model_polarity (the compiled
       model alone, benches/modelsign.sp), the cosine of the output's phase
       at 1.4 GHz from its design +90 degrees.
     - secondary_ends_swapped reads -0.89 to -0.99 and model_outputs_swapped
       -0.979 at the four corners; the intact macro 0.863 at worst
       (ff_cold), faults 5 of 5 caught in the clean-clone run of cc6d9d9.
   * - 71
     - src2's pin had no direction or use; the leak row ran a 9170 K source;
       the source and drain lines are not mirror images.
     - minor
     - src2's label moved clear of the trim labels (design note 1.115); the
       leak source is 9460 K (design note 1.114); the lines' asymmetry is
       stated in the datasheet, section 10.2.
     - tests/test_core_ports.py reports a LEF pin with no DIRECTION or
       USE; tests/test_post.py builds the leak's answer from the ENR.
   * - 72
     - The trim bits' output powers do not add.
     - serious
     - The one-port form from the bits' admittances with an .ac probe at
       p2t and ref_trim's own interaction term (design note 1.116), and a
       bias on the off units' drains (design note 1.123).
     - tests/test_trim_search.py holds the full 16-code sweep to the
       computed codes at tt and ss_hot on one mismatch sample (1.7e-4 and
       1.2e-4 dB against 8.0e-4 and 6.1e-4 allowed).
   * - 78
     - ``make sim`` failed on a fresh clone: the core's lines were never
       built for it.
     - serious
     - ``make sim`` builds the core's lines; the schematic's Dicke transient
       runs with Gear (design notes 1.112 and 1.113).
     - .ci/run runs ``make sim`` at tt and at ss, 85 C, 1.71 V on its clean
       clone before ``make test``.
   * - 79
     - ``make layout`` failed on a fresh clone at esd_ext's pex check.
     - serious
     - ``make layout`` builds esd_ext's merged extraction first.
     - .ci/run runs ``make layout``, ``make trim`` on
       tests/cases/trim_nominal.csv and ``make model`` on its clean clone.
