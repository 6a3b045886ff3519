# Ugaro

Ugaro is a Dicke-switched low-noise input macro for SKY130 L-band radiometer receivers, covering 1.3 to 1.5 GHz. A 1:1 transformer is both the Dicke switch and the input match of a cascode differential LNA. The antenna pad drives one end of its primary and an on-chip reference load (an 89.1 ohm res_high_po termination) drives the other, and a shunt nfet at each end grounds the end that is not in use. A 4-bit conductance trim at the reference end, whose units are each a MIM in series with a res_high_po resistor and a switch, with a diode that holds an off unit's drain near vdd, nulls the difference in output noise power between the antenna and reference states. A hot reference state, in which a MOSFET noise injector feeds its noise current into the reference end through a resistor and raises its antenna-referred noise temperature by 254 K or more, serves two-point calibration, and a standby mode turns the bias off; the hot and en pins select them. A second pad, pad2, takes an external hot source (a noise diode or a heated load) through an ESD cell of its own and a series switch to the reference end, on only in the ext state that the ext pin selects, so that the internal hot step can be measured against it. All ten leaf cells of the signal path (the two ESD cells, the Dicke and ext switches, the trim array, the input pair, the cascodes, the buffer, the mode gates and the noise injector) are drawn in Magic and simulated from their extracted layouts. An eleventh, tsense, a PTAT temperature sensor for the die temperature at the reference load, is drawn and signed off on its own with a calibrated error of 0.69 K at worst from 0 to 85 C, but it does not yet fit its place beside the reference load, so it is not in the core and the macro has no tout pin yet. The ten cells and both bond pads are assembled into one hard macro, ugaro_core (492 x 434 um), whose Magic script draws the lines between them and writes its abstract. The macro is simulated with the capacitance of those lines from the extraction of the core's top level and their resistance from the core script. The balun and the coils lie outside the core and are lumped models.

```
  pad o--+------------+-- P1 ====== balun 4 nH, k 0.8 ====== P2 --+-------------+
         |            |       primary, Q 8 at 1.4 GHz             |             |
      esd_pad (drawn) dicke_sw (drawn)                        dicke_sw       ref_trim (drawn)
      D_up, D_dn      M_ant 880 um, C_ant                     M_ref 880 um   R_ref 89.1 ohm, C_base,
      RC clamp        on when dicke = 1                       on when        4-bit R-C trim, 143 fF
                                                              dicke = 0      noise_inj (drawn): hot-state
                                                                             noise from a steering
                                                                             drain through 0.51 kohm
                        S1 ====== secondary, centre tap ====== S2
                         |        R_ct to the bias replica      |
                    lna_pair M1 (drawn)  --- 10 nH coil ---  M2 (drawn)       Ls 0.8 nH each
                         |                                      |
                    lna_casc M3 (drawn), gate from the replica M4            Ld 12 nH tanks, R_t
                         |                                      |
                    out_buf M5 (drawn)                   out_buf M6           sinks from ibias
                         |                                      |
                       outp                                   outn            0.3 pF each

  pad2 o--+-- esd_ext (drawn): 10 D_up and 10 D_dn units, RC clamp
          +-- ext_sw (drawn): S_x 102 um in series to P2, on when ext = 1 in the
                              reference state; S_sh 46 um holds pad2's node to vss
                              otherwise

  dicke, hot, ext, en o-- mode_ctl (drawn) --> dq to the switch drivers, hq to
                          noise_inj, xq to ext_sw, enq and enb to the bias and
                          the buffer

  tsense (drawn, not yet in the core): Q1 and eight Q2 substrate PNPs at 4:1 current,
                          an amplifier driving tout and a 44-unit divider that sets
                          the bases, tout = 11 (kT/q) ln 32, 3.33 mV/K

  ugaro_core (drawn): every cell above but tsense, both bond pads and the lines between them;
  the balun, the source coils and the centre tap on its north edge, the mid-node
  coil, the load tanks, the outputs and the supplies on its south edge
```

## Results

The table below gives the worst value of each row of the specification over the four sign-off corners (tt 1.80 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V 0 C, ff_cold 1.89 V 0 C), from `signoff run signoff/ugaro.toml` inside `.ci/run` on a clean clone of cc6d9d9 (spec 37 of 37, faults 5 of 5, SIGNOFF PASS). All ten cells are simulated from their extracted layouts with the drawn wiring's resistance in the level above, and the assembled core's lines and bond pad with their capacitance from the extraction of the core's top level, each coupling kept between its two nets, and their resistance from its script ("extracted macro"). Every row is judged on the extracted netlists. The balun and coils are lumped models. The cell rows come from `signoff run signoff/CELL.toml` on each extracted cell alone in the same run (SIGNOFF PASS for all ten cells of the signal path, and SIGNOFF OPEN for tsense, whose two unmet rows are on the pending list), and the core's row from `signoff run signoff/ugaro_core.toml` on the extracted core alone (SIGNOFF PASS, 7 passed).

| Figure | Limit | Worst value | At | From | Run |
|---|---|---|---|---|---|
| noise figure from the pad, antenna state | at most 6.5 dB | 5.99 dB | ss_hot | extracted macro | signoff run |
| noise figure at typical (stretch) | at most 5.0 dB | 4.76 dB | tt | extracted macro | signoff run |
| differential voltage gain into 0.3 pF per side | at least 10 dB | 23.6 dB | ff_cold | extracted macro | signoff run |
| S11 at the pad, antenna state | at most -8 dB | -11.38 dB | ff_cold | extracted macro | signoff run |
| imbalance after trim, 20 mismatch samples | at most 0.1 dB | 0.011 dB | ff_cold | extracted macro | signoff run |
| imbalance before trim (code 8), 20 samples | reported | 0.032 dB | ff_cold | extracted macro | signoff run |
| mixed-mode K, antenna state, 10 MHz to 10 GHz, 400 points a decade | at least 1 | 128.4 | ff_cold | extracted macro | signoff run |
| mixed-mode K, reference state | at least 1 | 15239 | tt | extracted macro | signoff run |
| pad voltage under 1 A, 150 ns | at most 4.0 V | 3.70 V | ss_cold | extracted macro | signoff run (esd bench) |
| power at typical | at most 22 mW | 20.2 mW | tt | extracted macro | signoff run |
| tone gain in the antenna half-periods | at least 10 dB | 24.8 dB | tt | extracted macro | signoff run |
| tone contrast between states | at least 10 dB | 27.7 dB | ss_hot | extracted macro | signoff run |
| isolation in the reference state (stretch) | at least 25 dB | 27.7 dB | ss_hot | extracted macro | signoff run |
| switch R_on (dicke_sw) | at most 1.7 ohm | 1.49 ohm | ss_hot | extracted cell | signoff run signoff/dicke_sw.toml |
| trim DNL over 20 samples (ref_trim) | at most 0.5 LSB | 0.23 LSB | ss_hot | extracted cell | signoff run signoff/ref_trim.toml |
| pair fT (lna_pair) | at least 1.8 GHz | 1.84 GHz | ss_hot | extracted cell | signoff run signoff/lna_pair.toml |
| ESD cell capacitance at its pad node (esd_pad) | at most 160 fF | 149 fF | ss_hot | extracted cell | signoff run signoff/esd_pad.toml |
| cascode halves' admittance difference (lna_casc) | at most 2 % | 3e-4 % | ff_cold | extracted cell | signoff run signoff/lna_casc.toml |
| buffer gain into 0.3 pF (out_buf) | at least -2.5 dB | -1.75 dB | ss_hot | extracted cell | signoff run signoff/out_buf.toml |
| mode gates' largest delay into 50 fF, sixteen input states (mode_ctl) | at most 1 ns | 0.337 ns | ss_hot | extracted cell | signoff run signoff/mode_ctl.toml |
| injector capacitance at inj alone (noise_inj) | at most 20 fF | 17.3 fF | ff_cold | extracted cell | signoff run signoff/noise_inj.toml |
| pad2's node under -1 A, the cell alone (esd_ext) | at most 2.5 V | 2.15 V | ff_cold | extracted cell | signoff run signoff/esd_ext.toml |
| capacitance ext_sw adds at p2 with ext low (ext_sw) | at most 100 fF | 96.7 fF | ss_hot | extracted cell | signoff run signoff/ext_sw.toml |
| S_x's R_on, px to p2 (ext_sw, project's own row) | at most 12 ohm | 11.9 ohm | ss_hot | extracted cell | signoff run signoff/ext_sw.toml |
| capacitance at the core's pad pin, balun and coil pins open (ugaro_core) | at most 2250 fF | 1958 fF | ss_hot | extracted core | signoff run signoff/ugaro_core.toml |
| antenna-state gain, Verilog-A model against transistors | within 0.5 dB | 0.082 dB | ss_hot | model and extracted macro | signoff run (model bench) |
| antenna-state complex error, model against transistors (project's own row) | at most 0.06 | 0.045 | ff_cold | model and extracted macro | signoff run (model bench) |
| antenna-state output's polarity at 1.4 GHz, cosine of its phase from the design +90 degrees (project's own row) | at least 0 | 0.863 | ff_cold | extracted macro | signoff run (ac bench) |
| the same polarity of the compiled model alone (project's own row) | at least 0 | 0.979 | all | model | signoff run (modelsign bench) |
| trim yield, 200 dice of the model, within 0.1 dB after trim | reported | 200 of 200, worst 0.009 dB | ff_cold | model | signoff run (model bench) |
| gain's spread over the band, antenna state (project's own row) | at most 2.0 dB | 1.60 dB | ff_cold | extracted macro | signoff run |
| trim null, fractional code at the corner, 20 samples (project's own row) | codes 2 to 13 | 6.25 to 10.64 | ff_cold, ss_hot | extracted macro | signoff run (trim bench) |
| imbalance after trim against the project's budget (project's own row) | at most 0.03 dB | 0.011 dB | ff_cold | extracted macro | signoff run (trim bench) |
| reference end's noise at p2 against 4kT Re Z, codes 0, 8, 15 (project's own row) | within 1 % | 0.63 % | ff_cold | extracted cell | signoff run (refload bench) |
| hot-state step dT_hot, antenna-referred (project's own row) | at least 150 K | 252.3 K | ss_cold | extracted macro | signoff run |
| change of dT_hot from 1.71 to 1.89 V (project's own row) | at most 2 % | 1.78 % | ss_hot | extracted macro | signoff run |
| dT_hot's temperature coefficient at tt, 0 to 85 C | reported | 1.38 K per K | tt | extracted macro | signoff run (hot bench) |
| step in the antenna state with hot high (project's own row) | at most 1 K | 9e-9 K | ss_cold | extracted macro | signoff run |
| settling of the tone after the hot state's edges (project's own row) | at most 20 ns | 11.1 ns | ss_hot | extracted macro | signoff run |
| injector's current into p2 at the end of the blanking after a hot edge (project's own row) | within 0.1 % | 0.010 % | ff_cold | extracted macro | signoff run (tran bench) |
| power in the antenna, reference and hot states (project's own row) | at most 22 mW | 20.2 mW | tt | extracted macro | signoff run |
| capacitance the injector adds at p2 with its drawn branch (project's own row) | at most 30 fF | 22.2 fF | ff_cold | extracted cell and core lines | signoff run (injector bench) |
| conductance the injector adds at p2 (project's own row) | at most 0.05 mS | 0.0455 mS | ff_cold | extracted cell and core lines | signoff run (injector bench) |
| zap current from p2 into the injector (project's own row) | at most 10 mA | 3.0 mA | ff_cold | extracted macro | signoff run (esdsplit bench) |
| standby supply current, dicke, hot and ext clocked (project's own rows) | at most 10 uA, 1 uA at tt | 0.139 uA, 0.031 uA at tt | ss_hot | extracted macro | signoff run |
| wake-up from standby to 0.1 dB of the tone gain (project's own row) | at most 2 us | 0.4 us | tt | extracted macro | signoff run |
| injector core start-up error (project's own row) | at most 1 % | 5e-5 % | ss_hot | extracted macro | signoff run |
| reflection at pad2, ext state (project's own row) | at most -8 dB | -12.77 dB | ff_cold | extracted macro | signoff run (stability bench) |
| coupling of pad2's source to the antenna-referred scale, ext state (project's own row) | at least 0.25 | 0.342 | ff_cold | extracted macro | signoff run (hot bench) |
| leak of a 9460 K (15 dB ENR) source at pad2, ext low (project's own row) | at most 0.5 K | 0.34 K | ss_hot | extracted macro | signoff run (hot bench) |
| mixed-mode K from pad2, ext state (project's own row) | at least 1 | 351.4 | ff_cold | extracted macro | signoff run (stability bench) |
| pad2 under +1 A and -1 A, ext, dicke and en low or high (project's own rows) | at most 3.8 V, at least -2.5 V | 3.40 V, -2.03 V | ss_cold | extracted macro | signoff run (extzap bench) |
| coupling at tt at 0, 27 and 85 C | reported | 0.3592, 0.3575, 0.3547 (-0.015 % per K) | tt | extracted macro | signoff run (hot bench) |
| pad voltage under +1 A with dicke and en high, and M_ant's largest Vds | reported | 3.68 V, 3.64 V | ss_cold | extracted macro | signoff run (esdsplit bench) |
| largest share of a zap through M_ant, either zap and Dicke state | reported | 0.602 A | ff_cold | extracted macro | signoff run (esdsplit bench) |
| dT_hot, Verilog-A model against transistors | reported | 252.3 against 252.3 K | ss_cold | model and extracted macro | signoff run (model bench) |
| ext coupling, Verilog-A model against transistors | reported | 0.3575 against 0.3575 | tt | model and extracted macro | signoff run (model bench) |
| tsense: temperature error after a one-point calibration at 27 C, 0 to 85 C, 20 samples (locked cell row) | at most 1.0 K | 0.69 K | ss_hot | extracted cell | signoff run signoff/tsense.toml |
| tsense: slope at 27 C (project's own row) | 3.0 to 3.7 mV/K | 3.33 mV/K | all | extracted cell | signoff run signoff/tsense.toml |
| tsense: tout's change from 1.71 to 1.89 V (project's own row) | at most 0.2 K | 0.12 K | ff_cold | extracted cell | signoff run signoff/tsense.toml |
| tsense: supply current with the 1 Mohm load (project's own row) | at most 30 uA | 7.08 uA | tt | extracted cell | signoff run signoff/tsense.toml |
| tsense: start-up, 10 us after the supply ramp or en (project's own row) | at most 0.1 K | 0.74 K, not met | ss_hot | extracted cell | signoff run signoff/tsense.toml |
| tsense: overshoot after a step into the loop (project's own row) | at most 5 % | 5.15 %, not met | ff_cold | extracted cell | signoff run signoff/tsense.toml |

Every row of the specification is built and met in every mode with every cell of the signal path drawn and extracted and the core's lines in the macro, and so is every row of the second pad's ext state. `signoff/pending`, which CI prints, holds one listed miss of the project's own tests, the trim slope (0.008 to 0.018 dB per code against the 0.03 budget), while the trimmed imbalance keeps its margin, and the CI run's CPU time, 131 CPU-minutes against the 120 of the plan's budget. It also holds two rows of the temperature sensor that are not met yet, its start-up at ss_hot (0.74 K against 0.1 K) and its loop overshoot at ff_cold (5.15 % against 5 %), and two parts not built yet: the sensor's place in the core with the tout pin, the tsense_in_macro row and the model's tout, and the sensor's planted faults. The datasheet is `doc/datasheet.rst`.

## Use

Two commands do everything, each building the netlists and layouts it needs from the schematics and scripts and installing the Python packages it imports:

```
make sim                      # bias, ac, noise, stability, Dicke transient, hot state and standby at tt, 27 C, 1.8 V
make test                     # unit and bench tests, then signoff run on each configuration
```

`make sim CORNER=ss TEMP=85 VDD=1.71` runs the same benches at another corner in plain ngspice on the schematic, with the kit's process section and typical resistors and capacitors. Since spice/ugaro.spice places the core's lines beside the cells, `make sim` first draws the cells and the core and extracts the core's top level, also on the schematic. `make layout` draws the ten cells from their Magic scripts into build/layout and the assembled core ugaro_core from layout/ugaro_core.tcl, which places them with the bond pad, draws the lines between them and writes the core's abstract build/layout/ugaro_core.lef; it then runs DRC, LVS and extraction on each cell and on the whole core through `signoff run signoff/CELL.toml --only drc,lvs,pex`. `make extract` writes the merged copies of the extracted cells that the macro simulates, and the capacitance of the core's top level (its lines and bond pad, with the cells as calls) into build/core/lines.spice, which spice/ugaro.spice places beside the cells. `make mimcheck` extracts every MIM size of the cells alone and prints the capacitance that Magic adds to the kit's model (4.4 to 5.1 percent). `python -m ugaro.wiring` prints the nodal solves of the pair's and the reference load's wiring and the resistance of each of the core's lines. `make bench-injector` runs the noise injector's cell bench alone. `make powerup` runs the supply ramps of 1 to 10 us and the ESD cell's leakage at one corner. `make trim DATA=tester.csv` runs the production trim tool (`python -m ugaro.trim`), which prints `code = N` and the signed `imbalance_db`. `make trimbench` runs the trim search on the whole macro with the drawn cells extracted at one corner, with the kit's typical resistors and capacitors or, with `RESCAP=high` or `RESCAP=low`, with a sign-off corner's own set. `make model` compiles the Verilog-A macro model `model/ugaro.va` with OpenVAF into `build/model/ugaro.osdi`, which the sign-off configuration loads; its parameters come from benches of the two blocks of `spice/ugaro.spice` at each corner (`python -m ugaro.modelbench`, the model bench of `signoff run`), which also compares the model with the macro and runs the 200-die trim yield.

## Tests

`make test` runs pytest, the cell configurations and signoff/ugaro.toml in lanes sized from the machine's core count (nproc, or `CORES=N`): from six cores up side by side, on fewer the macro's configuration after the other two with every core. `.ci/run` first runs the specification's commands on its clean clone as a user types them, `make sim` at tt and at ss, 85 C, 1.71 V, `make layout`, `make trim DATA=tests/cases/trim_nominal.csv` and `make model`, then `make test`, and prints each step's wall and CPU time and the whole run's. In a fresh clone of 5babb64 on this eight-core machine, otherwise idle, it took 29.5 minutes of wall time and 130.8 CPU-minutes of user and system time (/usr/bin/time -v), of which make sim took 440 and 192 CPU-seconds, make layout 473 and make test 6737; on cc6d9d9, beside other runs, it took 35.5 minutes and 167.3 CPU-minutes. That is over the 120 CPU-minutes that Ugaro architecture, section 6, budgets so that a two-core machine lands within its 120 minutes, and it stands on the pending list.

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, OpenVAF, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failed item is on the pending list. matplotlib is needed only for `python -m ugaro.plots`, which redraws the datasheet curves from the sign-off runs, and the klayout Python module only for `python -m ugaro.layout_png`, which draws the pictures of the cells.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: esd_pad, dicke_sw, ref_trim, lna_pair, lna_casc, out_buf, mode_ctl, noise_inj, esd_ext, ext_sw and tsense |
| layout/ | Magic Tcl scripts of the eleven drawn cells (the two ESD cells through one body, esd_cell.tcl), of the assembled core (ugaro_core.tcl) and of the extraction of its top level (ugaro_core_lines.tcl) |
| spice/ | ugaro.spice (the two blocks ugaro_input and ugaro_amp and the top level), lna.spice, passives.spice, the drawn wiring's resistance (wiring.spice, wiring_CELL.spice and wiring_core.spice for the core's lines), leaves.spice, and ugaro_core.spice, the core's connectivity for LVS |
| verilog/ | ugaro_core.v, the core's black box for a chip's netlist and place-and-route |
| benches/ | ngspice testbenches: ac, noise, stability, esd (the +1 A zap of the specification's row), esdsplit (every zap state and the current split), extzap, tran, hot, standby, bias, powerup, leakage, modelsign (the compiled model's output sign), the cell benches padcap, esdext, switch, extsw, trimcell, refload, pair, cascbal, bufgain, modes, injector, tsense and tsdyn for the temperature sensor, and corecap for the assembled core |
| model/ | Verilog-A macro model |
| ugaro/ | trim tool, trim search testbench, macro model bench and fits, measurements, bench post-processing, netlist merging, wiring solves, bare MIM check, plots |
| signoff/ | sign-off configurations of the macro, the ten drawn cells and the assembled core, locked limits, pending list |
| tests/ | pytest suite, with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, figures |
