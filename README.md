# Ugaro

Ugaro is a Dicke-switched low-noise input macro for SKY130 L-band radiometer receivers, covering 1.3 to 1.5 GHz. A 1:1 transformer is both the Dicke switch and the input match of a cascode differential LNA. The antenna pad drives one end of its primary and an on-chip 50 ohm reference load drives the other, and a shunt nfet at each end grounds the end that is not in use. A 4-bit capacitance trim at the reference end nulls the difference in output noise power between the antenna and reference states.

```
  pad o--+------------+-- P1 ====== balun 4 nH, k 0.8 ====== P2 --+-------------+
         |            |       primary, Q 8 at 1.4 GHz             |             |
      esd_pad      dicke_sw                                    dicke_sw      ref_trim
      D_up, D_dn   M_ant, C_ant                                M_ref         R_ref 50 ohm, C_base,
      RC clamp     on when dicke = 1                           on when       C_trim 4 bits
                                                               dicke = 0
                        S1 ====== secondary, centre tap ====== S2
                         |        R_ct to the bias replica      |
                    lna_pair M1 (Cex)                   lna_pair M2 (Cex)     Ls 0.5 nH each
                         |                                      |
                    lna_casc M3                          lna_casc M4          Ld 8 nH tanks
                         |                                      |
                    out_buf M5                           out_buf M6           sinks from ibias
                         |                                      |
                       outp                                   outn            0.3 pF each
```

## Results

The table below gives the worst value of each row of the specification over the four sign-off corners (tt 1.80 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V 0 C, ff_cold 1.89 V 0 C). Every value is from the schematic with junction areas and estimated wire loads, because no block is drawn yet. The run is `signoff run signoff/ugaro.toml` (SIGNOFF OPEN) unless the table says otherwise.

| Figure | Limit | Worst value | At | From | Run |
|---|---|---|---|---|---|
| noise figure from the pad, antenna state | at most 6.5 dB | 5.68 dB | ss_hot | schematic | signoff run |
| noise figure at typical (stretch) | at most 5.0 dB | 4.00 dB | tt | schematic | signoff run |
| differential voltage gain into 0.3 pF per side | at least 10 dB | 20.9 dB | ss_hot | schematic | signoff run |
| S11 at the pad, antenna state | at most -8 dB | -8.97 dB | ss_hot | schematic | signoff run |
| imbalance after trim, 20 mismatch samples | at most 0.1 dB | 0.030 dB | ff_cold | schematic | signoff run |
| imbalance before trim (code 8), 20 samples | reported | 0.031 dB | tt | schematic | signoff run |
| mixed-mode K, antenna state, 10 MHz to 10 GHz | at least 1 | 34.7 | ff_cold | schematic | signoff run |
| mixed-mode K, reference state | at least 1 | 3745 | ff_cold | schematic | signoff run |
| pad voltage under 1 A, 150 ns | at most 4.0 V | 2.91 V | ss 0 C | schematic | tests/test_esd_corners.py (kit process sections, typical passives) |
| power at typical | at most 22 mW | 18.6 mW | tt | schematic | signoff run |
| tone gain in the antenna half-periods | at least 10 dB | 24.7 dB | tt | schematic | signoff run |
| tone contrast between states | at least 10 dB | 27.0 dB | ss_hot | schematic | signoff run |
| isolation in the reference state (stretch) | at least 25 dB | 26.7 dB | ss_hot | schematic | signoff run |
| model gain against transistors | within 0.5 dB | not built | | model | pending |

The open items (the drawn core, the Verilog-A model, the planted faults and the esd row's sign-off) are listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`.

## Use

Two commands do everything, each building the netlists it needs from the schematics and installing the Python packages it imports:

```
make sim                      # ac, noise, stability and Dicke transient at tt, 27 C, 1.8 V
make test                     # unit and bench tests, then signoff run on each configuration
```

`make sim CORNER=ss TEMP=85 VDD=1.71` runs the same benches at another corner in plain ngspice, with the kit's process section and typical resistors and capacitors. `make trim DATA=tester.csv` runs the production trim tool (`python -m ugaro.trim`), which prints `code = N` and the signed `imbalance_db`. `make trimbench` runs the trim search on the whole macro at one corner. `make layout` and `make model` are not built yet and stop with a message.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failed item is on the pending list. matplotlib is needed only for `python -m ugaro.plots`, which redraws the datasheet curves.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells: esd_pad, dicke_sw, ref_trim, lna_pair, lna_casc, out_buf |
| spice/ | ugaro.spice (top level and wire loads), lna.spice, passives.spice, leaves.spice |
| benches/ | ngspice testbenches: ac, noise, stability, esd, tran |
| ugaro/ | trim tool, trim search testbench, measurements, bench post-processing, plots |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest suite, with its inputs in tests/cases/ |
| doc/ | datasheet, design review table, design notes, figures |
