# Docalf

Docalf is the transmit reconstruction filter of one I-path of a multiband OFDM ultra-wideband radio, on SKY130. It
takes the DAC's differential output and drives the up-mixer's V2I stage. The response is a fifth-order 0.5 dB
Chebyshev low-pass with a 264 MHz ripple band, or 132 MHz for the half-bandwidth band plan, built as a passive RC pole
followed by two gm-C biquads. Every transconductor is a fully differential Nauta cell of six inverters, so the signal
path has no tail source and no common-mode feedback amplifier. The inverters run from a rail `vddf` that a replica loop
tunes until a replica inverter's gm tracks the conductance of a res_high_po reference. All five poles then move with
R·C, and a 6-bit capacitor word trims what is left.

```
                 R (res_high_po)        biquad 1                    biquad 2
 DAC ──50 ohm──/\/\──┬──[gm1]──> n1 ──[gm3]──> n2 ──[gm1]──> n1 ──[gm3]──> n2 ──> V2I
 inp/inn             │    ^ [gm2]│  <──[gm4]───┘      ^ [gm2]│  <──[gm4]───┘    outp/outn
                   C_rc   every pole node: C = C_fixed + capbank(trim5..trim0)
 narrow ──> modebuf ──> en, en_b to half B of every cell and to the R bypass
 gmtune (replica inverters, R reference, error amplifier, pass device) ──> vddf, vcm
```

## Results

Figures from `signoff run signoff/docalf.toml` on the schematic netlists (no layout is extracted yet), at tt
(1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C, passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows that
use the best trim word take it from the 64-word search at each corner. Offset comes from 30 fixed-seed mismatch
samples at tt.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| -3 dB cutoff, wide (MHz) | 265.62 to 293.58 | 282.1 | 283.8 | 280.8 | met |
| -3 dB cutoff, narrow (MHz) | 132.81 to 146.79 | 140.9 | 141.8 | 140.8 | met |
| Ripple to 264 MHz, wide (dB) | at most 1.0 | 0.64 | 0.99 | 1.68 | missed at fast_hot |
| Ripple to 132 MHz, narrow (dB) | at most 1.0 | 0.59 | 0.85 | 1.96 | missed at fast_hot |
| Attenuation at 600 MHz, wide (dB) | at least 40 | 47.7 | 48.0 | 46.0 | met |
| Attenuation at 300 MHz, narrow (dB) | at least 40 | 47.8 | 47.9 | 45.4 | met |
| IM3, two 150 mVpp tones at 80 and 100 MHz (dBc) | at most -35 (stretch -45 at tt) | -42.2 | -41.2 | -45.4 | met, stretch missed |
| Output noise, 1 to 264 MHz (uVrms) | at most 500 (stretch 350) | 439 | 447 | 397 | met, stretch missed |
| Offset, wide, mean and 3 sigma (mV) | within 15 | -23.9 to 23.0 | | | missed |
| Offset, narrow, mean and 3 sigma (mV) | within 15 | -25.6 to 28.7 | | | missed |
| Power, wide (mW) | at most 20 | 7.61 | | | met |
| First DAC image at 478.5 MHz, word 32 (dBc) | at most -40 | -54.9 | | | met |
| Gain of the 49.5 MHz tone, word 32 (dB) | -1 to 1 | -0.33 | -0.38 | -0.56 | met |
| Least net node conductance (uS) | at least 0 | 21.2 | 10.7 | 58.0 | met |
| Common-mode ringing (%) | at most 10 | 8.6 | 11.9 | 4.9 | missed at slow_cold |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | met |
| gm tuning loop error (%) | -5 to 5 | 1.16 | 0.68 | 1.82 | met |
| gm tuning loop phase margin (deg) | at least 45 | 81.9 | 79.6 | 86.3 | met |
| Model cutoff against transistors (%) | -3 to 3 | | | | model not built |

![Frequency response at tt](doc/response_tt.png)

The plot compares the response of the transistor-level filter at tt, on the word that the trim search picks in each
mode, with the ideal 0.5 dB Chebyshev response (`make plots`, which runs the trim bench at tt on the schematic and
`docalf/plot.py`; the PNG is generated and committed).

Where a row is judged in both modes, the worse mode is shown. Every open item, with its reason, is listed in
`signoff/pending`, and the design failures met so far are kept in `doc/failures.md`.

## Running it

Two commands set up a fresh machine (Debian with ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`) and run
the work:

| What | Command |
|---|---|
| Main job: gm/ID tables, then the sign-off run at all three corners | `make setup all` |
| Tests: measurement code and pole set (pytest) | `make setup test` |

`.ci/run` does both, prints the unit inverter's table and ends by printing `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at tt, slow_cold and
fast_hot, with 30 fixed-seed mismatch samples for the offset rows, and holds every figure to the specification's
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While designing, one bench at one corner
runs with `signoff sim signoff/docalf.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `nauta`, `capbank`, `biquad1`, `biquad2`, `rcpole`, `gmtune`, `modebuf`, and the top level `docalf` |
| `bench/` | plain ngspice testbenches: function, power, offset, node_conductance, cm_step, startup, tune_loop |
| `docalf/` | measurement code, the pole set, the gm/ID sweep, and the command benches (trim search, noise, IM3) |
| `tests/` | pytest cases; `tests/cases/` holds the inputs that the tests write |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | design review, design failures, the response plot |

## Notes on the benches

- Every transient starts from a 50 ns supply ramp with `uic`, because an operating point can hide a start-up fault.
  The DAC is a source between `vcm` and a 50 ohm resistor on each side, and each output carries a 250 fF
  cap_mim_m3_1.
- The sign-off netlist brings `nauta` and `capbank` in once for every cell that uses them. ngspice keeps the first
  copy and warns of the rest, and it refuses repeated subcircuits that hold `.param` lines, so the cells write
  their sizes inline.
- `tune_loop` opens the gm tuning loop at the error amplifier's inputs. A deck cannot reach inside a `gmtune`
  instance, so the bench builds the loop from `gmtune_sense` and `gmtune_regulator`, the two subcircuits that
  `gmtune` is made of, with the real filter cells on `vddf`.
- `node_conductance` builds each integrating node from `biquad1_n1`, `biquad1_n2`, `biquad2_n1` and `biquad2_n2`, the
  halves that the biquads are made of, and holds the inputs of every cell on the node, gm2's included.
- `trim`, `noise` and `im3` are Python commands (`docalf/benches/`) that write their own decks around
  `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Each searches all 64 words and takes the one whose -3 dB edge is nearest
  at or above 279.6 MHz (139.8 MHz in narrow mode).
- Noise comes from `.noise`. IM3 comes from a coherent two-tone transient of two cycles of 20 MHz.
