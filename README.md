# Docalf

Docalf is the transmit reconstruction filter of one I-path of a multiband OFDM ultra-wideband radio, on SKY130. It
takes the DAC's differential output and drives the up-mixer's V2I stage. The response is a fifth-order 0.5 dB
Chebyshev low-pass with a 264 MHz ripple band, or 132 MHz for the half-bandwidth band plan, built as a passive RC
pole followed by two gm-C biquads. Every transconductor is a fully differential Nauta cell of six inverters, so the
signal path has no tail source and no common-mode feedback amplifier. The inverters run from a rail `vddf` that a
replica loop tunes until a replica inverter's gm tracks the conductance of a res_high_po reference, and a local rail
amplifier holds that rail against the cells' current steps. All five poles then move with R·C, and a 6-bit capacitor
word trims what is left. Most of each biquad's damping is an n+ diffusion resistor across n1, whose conductance
falls against gm where the inverters' output conductance rises, so Q moves less over the corners than a fixed
Q-enhancement ratio allows.

```
                 R (res_high_po)        biquad 1                    biquad 2
 DAC ──50 ohm──/\/\──┬──[gm1]──> n1 ──[gm3]──> n2 ──[gm1]──> n1 ──[gm3]──> n2 ──> V2I
 inp/inn             │    ^ [gm2]│  <──[gm4]───┘      ^ [gm2]│  <──[gm4]───┘    outp/outn
                   C_rc   every pole node: C = C_fixed + capbank(trim5..trim0)
 narrow ──> modebuf ──> en, en_b to half B of every cell and to the R bypass
 gmtune (replica inverters, R reference, error amplifier, rail amplifier, pass device) ──> vddf, vcm
```

## Results

Figures from `signoff run signoff/docalf.toml` in `.ci/run` on a clean clone of commit cf1f34f (22 minutes on 8
cores), with biquad 2 from its C-only extraction and the other blocks from their schematics, at tt (1.8 V, 27 C),
slow_cold (ss, 1.71 V, 0 C, passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows that use the best
trim word take it from the 64-word search at each corner. Offset comes from 30 fixed-seed mismatch samples at tt,
and the mismatch ripple rows from 10.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| -3 dB cutoff, wide (MHz) | 265.62 to 293.58 | 281.9 | 282.4 | 279.8 | met |
| -3 dB cutoff, narrow (MHz) | 132.81 to 146.79 | 140.4 | 140.2 | 140.2 | met |
| Ripple to 264 MHz, wide (dB) | at most 1.0 | 0.79 | **1.13** | 0.90 | missed at slow_cold |
| Ripple to 132 MHz, narrow (dB) | at most 1.0 | 0.93 | 0.63 | 0.87 | met |
| Ripple, wide, 10 mismatch samples (dB) | every one at most 1.0 | 0.56 to 0.96 | | | met |
| Ripple, narrow, 10 mismatch samples (dB) | every one at most 1.0 | 0.58 to 1.20 | | | missed (4 of 10) |
| Best word, wide | 0 to 63 | 21 | 7 | 44 | |
| Q of biquad 2, wide (design 4.545, printed only) | | 4.88 | 4.64 | 4.47 | |
| Attenuation at 600 MHz, wide (dB) | at least 40 | 48.1 | 47.7 | 48.0 | met |
| Attenuation at 300 MHz, narrow (dB) | at least 40 | 48.1 | 47.8 | 47.7 | met |
| IM3, two 150 mVpp tones at 80 and 100 MHz (dBc) | at most -35 (stretch -45 at tt) | -45.7 | -43.2 | -47.7 | met, stretch met |
| Output noise, 1 to 264 MHz (uVrms) | at most 500 (stretch 350) | 342 | 319 | 338 | met, stretch met |
| Offset, wide, mean and 3 sigma (mV) | within 15 | -8.1 to 13.5 | | | met |
| Offset, narrow, mean and 3 sigma (mV) | within 15 | -21.8 to 21.0 | | | missed |
| Power, wide (mW) | at most 20 | 14.2 | | | met |
| First DAC image at 478.5 MHz, word 32 (dBc) | at most -40 | -61.9 | | | met |
| Gain of the 49.5 MHz tone, word 32 (dB) | -1 to 1 | -0.65 | -0.65 | -0.74 | met |
| Least net node conductance (uS) | at least 0 | 24.5 | 8.9 | 83.7 | met |
| Common-mode ringing (%) | at most 10 | 0.50 | 0.84 | 0.17 | met |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | met |
| gm tuning loop error (%) | -5 to 5 | 0.09 | -0.61 | 1.22 | met |
| gm tuning loop phase margin (deg) | at least 45 | 76.2 | 73.4 | 80.2 | met |
| Model cutoff against transistors (%) | -3 to 3 | | | | model not built |

Biquad 2 drawn, `signoff run signoff/biquad2.toml` (extracted):

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Least net node conductance of biquad 2 (uS) | at least 0 | 24.5 | 8.0 | 86.4 | met |

![Frequency response at tt](doc/response_tt.png)

The plot compares the response of the transistor-level filter at tt, on the word that the trim search picks in each
mode, with the ideal 0.5 dB Chebyshev response (`make plots`, which runs the trim bench at tt on the schematic and
`docalf/plot.py`; the PNG is generated and committed).

Biquad 2 is drawn by `layout/biquad2.py` and signed off in its own configuration, `signoff run
signoff/biquad2.toml`: zero DRC errors in Magic and KLayout, an LVS match in netgen, and its node conductance row
on the C-only extraction (table above). The script's own report gives 0.055 to 0.090 ohm in each integrating node's
capacitor path against 0.1 ohm, and at most 0.50 mV of drop on vddf and 0.72 mV on vss at wide-mode current against
1 mV. The whole-filter rows simulate biquad 2 from that extraction (`make extracted`: Magic's C-only netlist with
each device's drawn fingers merged into one and couplings under 1 fF moved to vss, which keeps every net's total),
and gmtune, the mode buffer, the RC pole and biquad 1 from their schematics. The drawn wiring and the arrays'
bottom-plate parasitics add about a fifth to each of biquad 2's nodes at the tt word, so every pole's array keeps a
fixed part of 72 word steps (C(63)/C(32) = 1.30), and biquad 1 and the RC pole, which are not drawn, carry the same
share as estimated wiring in their netlists (`doc/failures.md`, Layout of biquad 2).

![Biquad 2 layout](doc/layout_biquad2.png)

Runs outside CI are recorded with their commands: the four crossing corners in `doc/crossings.md` (`make crossings`),
the gm loop's 30-sample mismatch run and the biquads' section fits on 10 samples in `doc/mismatch.md` (`make
tune-mismatch`), and the V2I load at 225 and 275 fF below. The crossings and the V2I load runs were made on the
schematic before the arrays were resized for biquad 2's drawn wiring and have not been repeated (listed in
`signoff/pending`). The trade study behind the damping is in `doc/design_review.rst` (Q of the biquads over the
corners).

| V2I load per side (fF) | Ripple wide (dB) | Ripple narrow (dB) | Q2 wide | Cutoff wide (MHz) |
|---|---|---|---|---|
| 225 | 0.73 | 0.79 | 4.90 | 282.6 |
| 275 | 0.83 | 0.93 | 4.84 | 281.0 |

These come from `make v2i-load` (the trim bench at tt on the schematic, word 31 in both cases), run before the arrays
were resized for biquad 2's drawn wiring and not run since.

Where a row is judged in both modes, the worse mode is shown. Every open item, with its reason, is listed in
`signoff/pending`, and the design failures met so far are kept in `doc/failures.md`.

## Running it

Two commands set up a fresh machine (Debian with ngspice, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`
and `signoff`) and run the work:

| What | Command |
|---|---|
| Main job: gm/ID tables, the drawn biquad 2, then the sign-off runs of both configurations | `make setup all` |
| Tests: measurement code, pole set, gm/ID tables, layout report (pytest) | `make setup test` |

`.ci/run` installs make, runs the tests and both sign-off configurations whole (`make ci`, the two runs side by
side), and ends by printing `signoff/pending`. The gm/ID sweep and the unit inverter's table belong to the main job.

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at tt, slow_cold and
fast_hot, with fixed-seed mismatch samples for the offset rows (30) and the mismatch ripple rows (10), and holds
every figure to the specification's limits. For biquad 2 it also runs DRC, LVS and extraction. Its last line is the
verdict, and only SIGNOFF PASS is signed off. CI runs `signoff/docalf.toml` and `signoff/biquad2.toml` whole.
`signoff/crossings.toml` adds the four crossing corners to the first, and serves `make crossings` outside CI. While
designing, one bench at one corner runs with `signoff sim signoff/docalf.toml BENCH --corner tt --samples 0` (without
`--samples 0` the trim bench also runs its 10 mismatch samples).

| Target | What it runs (outside CI) | Recorded in |
|---|---|---|
| `make crossings` | each block's shortest bench and the trim search at the four crossing corners | `doc/crossings.md` |
| `make tune-mismatch` | 30 fixed-seed samples of the gm loop at tt, then `docalf/mismatch.py` | `doc/mismatch.md` |
| `make v2i-load` | the trim search at tt with the V2I gate at 225 and 275 fF | this page |
| `make plots` | the response plot at tt and the layout picture | `doc/*.png` |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `nauta`, `capbank`, `biquad1`, `biquad2`, `rcpole`, `gmtune`, `modebuf`, and the top level `docalf` |
| `bench/` | plain ngspice testbenches: function, power, offset, node_conductance, cm_step, startup, tune_loop, and biquad 2's own node conductance |
| `layout/` | `biquad2.py`, the gdstk script that draws biquad 2 and reports its wire resistance and rail drop, and `merge_fingers.py`, which folds its extraction for the whole-filter benches |
| `docalf/` | measurement code, the pole set, the gm/ID sweep, the mismatch tables and the command benches (trim search, noise, IM3) with their post scripts |
| `tests/` | pytest cases; `tests/cases/` holds the inputs that the tests write, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the list of open items |
| `doc/` | design review, design failures, crossings, mismatch, the response and layout plots |

## Notes on the benches

- Every transient starts from a 50 ns supply ramp with `uic`, because an operating point can hide a start-up fault.
  The DAC is a source between `vcm` and a res_high_po of 50 ohm on each side (the DAC sits on the same die, so its
  resistance tracks the RC pole's). Each output carries the V2I input, an nfet_01v8 gate of 250 fF at vcm (W 5 um,
  L 7.4 um), and n1 of biquad 2 carries the same gate.
- The sign-off netlist brings `nauta` and `capbank` in once for every cell that uses them. ngspice keeps the first
  copy and warns of the rest, and it refuses repeated subcircuits that hold `.param` lines, so the cells write
  their sizes inline.
- `tune_loop` opens the gm tuning loop at the error amplifier's inputs. A deck cannot reach inside a `gmtune`
  instance, so the bench builds the loop from `gmtune_sense` and `gmtune_regulator`, the two subcircuits that
  `gmtune` is made of, with the real filter cells on `vddf`. It repeats the top level's composition, which must be
  kept in step with `spice/docalf.sp` by hand.
- `node_conductance` builds biquad 1's nodes from its halves `biquad1_n1` and `biquad1_n2`, and biquad 2's from its
  own ports, which bring out n1 and gm2's inputs apart. It holds the inputs of every cell on the node, gm2's
  included.
- `trim`, `noise` and `im3` are Python commands (`docalf/benches/`) that write their own decks around
  `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Each searches all 64 words and takes the one whose -3 dB edge is nearest
  at or above 279.6 MHz (139.8 MHz in narrow mode). The trim bench also fits each section's own response at that
  word (one zero and three poles, since each cell's Cgd feeds its input forward) and prints its pole frequency and
  Q (`f0_rc_wide_mhz`, `q1_wide`, `f0_2_wide_mhz`, `q2_wide` and the narrow ones).
- Noise comes from `.noise`. IM3 comes from a coherent two-tone transient of two cycles of 20 MHz.
- `cm_step` writes the common mode of the eight integrating nodes, and its post script reads each node's overshoot
  against its own final value. A node that does not move, or settles more than 300 mV from vcm, gives no figure.
