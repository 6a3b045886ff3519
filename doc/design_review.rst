==============================
Ugaro design review findings
==============================

1. Findings
===========

The plan was reviewed against the specification before design work, by
working concrete failing cases through it. The table below keeps each finding
with its failing case, its severity, the fix taken and the test or run of this
project that covers it. Runs named ``signoff run`` are of
``signoff/ugaro.toml`` on the schematic at the four sign-off corners.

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
     - D_up is ten pd2nw_05v5_esd units and D_dn four pw2nd_05v5_esd units,
       each with its 1.11 ohm.
     - benches/esd.sp prints the D_up drop and the pad voltage at -1 A;
       tests/test_esd_corners.py holds the peak to 4.0 V at four corners.
       The fault that cuts the unit count is not planted yet.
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
     - C_base is set with the array at code 8 counted (0.22 pF).
     - tests/test_trim_search.py, code 7, 8 or 9 at tt with no mismatch
       (code 9 is picked).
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
       reduced to 3 mm with 1.8 pF gate-source MIMs and the cascodes to 1 mm.
     - The noise row of signoff run at every corner (5.68 dB worst, at
       ss_hot); the contributors by block are in the datasheet, section 5,
       from ``make bench-noise``.
   * - 8
     - With the input centred, output noise is stationary in the source
       susceptance, so no code can cancel a conductance error.
     - serious
     - The input is detuned by C_ant, the gate-source MIMs and a load tank
       peaked above the band, so the imbalance falls monotonically by about
       0.02 dB per code and crosses zero between codes 7.6 and 9.3.
     - ugaro/trimbench.py prints the imbalance at every code, its slope and
       its crossing at every corner and sample; tests/test_trim_search.py
       checks monotony and a crossing between codes 2 and 13 at four
       corners. The 0.03 dB per code budget is missed and listed.
   * - 9
     - A 1:1 balun with no gate coil and a small pair finds no match below
       -8 dB.
     - serious
     - The gate carries about 3.5 pF per side (3 mm of gate and 1.8 pF of
       MIM), and the pad end is about 1.6 pF with C_ant.
     - The S11 row of signoff run at every corner (-8.97 dB worst). One trim
       search, 64 noise analyses, takes about 8 s in ``make trimbench`` at tt,
       most of it the model load, and the whole signoff run with its 80 trim
       searches about 40 s on 8 cores.
   * - 10
     - R_on of 2.5 ohm against the 21 to 25 ohm loop costs up to 0.57 dB and
       misses the 25 dB isolation.
     - moderate
     - M_ant and M_ref are 640 um, sized for 1.6 ohm at ss_hot from a DC run
       of one switch alone (not kept).
     - The ac and noise rows of signoff run; isolation is printed at every
       corner (26.7 dB worst).
   * - 11
     - With Q fixed at 8 at 1.4 GHz the balun's loss floor at 1.3 GHz is
       above the plan's budget.
     - moderate
     - The balun is budgeted at 1.75 dB at tt and 2.0 dB at ss_hot.
     - tests/test_passives.py, Q of 8.000 at 1.4 GHz and its scaling with
       frequency, and the open-secondary coupling.
