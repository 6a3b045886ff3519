====================
Ugaro design notes
====================

1. Design failures
==================

Each failure met while building the first cut is kept below with its cause
and its fix. The figures of a failed version come from runs of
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
Every pfet of the trigger chain now has L = 0.25, and the cell leaks 0.3 nA
at tt.

1.9 ESD peak between time steps
-------------------------------

In the whole macro the +1 A peak is a spike about 0.9 ns into the edge,
because the core supply carries no large decoupling. A 0.1 ns step read it
about 75 mV low, so the positive zap is stepped at 20 ps.
