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
Q-enhancement ratio allows. That damping rests on the ratio of two resistor layers that the kit varies apart, and
with the layers at opposite corners the ripple limit is missed (`doc/crossings.md`, `signoff/pending`).

```
                 R (res_high_po)        biquad 1                    biquad 2
 DAC ──50 ohm──/\/\──┬──[gm1]──> n1 ──[gm3]──> n2 ──[gm1]──> n1 ──[gm3]──> n2 ──> V2I
 inp/inn             │    ^ [gm2]│  <──[gm4]───┘      ^ [gm2]│  <──[gm4]───┘    outp/outn
                   C_rc   every pole node: C = C_fixed + capbank(trim5..trim0)
 narrow ──> modebuf ──> en, en_b to half B of every cell and to the R bypass
 gmtune (replica inverters, R reference, error amplifier, rail amplifier, pass device) ──> vddf, vcm
```

## Results

The datasheet is `doc/datasheet.md`, and the error budget and the trim calibration table are in
`doc/error_budget.md` and `doc/calibration.md`.

Figures from `signoff run signoff/docalf.toml` and `signoff run signoff/biquad2.toml` on commit 3e978a8, the
netlists, benches and layout of this version, with biquad 2 from its C-only extraction and the other blocks from
their schematics, at tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C, passives high) and fast_hot (ff, 1.89 V, 85 C,
passives low). signoff's own table says "on the schematic" for every row, because gmtune, the mode buffer, the RC
pole and biquad 1 are not drawn. Rows that use the best trim word take it from the 64-word search at each corner.
Offset comes from 30 fixed-seed mismatch samples at tt, both modes read on the same filter in one transient, and the
mismatch ripple rows from 10. Each mismatch row is given on the configuration's draw, which CI judges, and on a
second draw (`--seed 7`, `signoff sim` of the same bench). The last two rows come from the model bench. `.ci/run` on
a clean clone of commit cd3c42c beside the locked limits (10.1 minutes on 8 cores, empty HOME) gave the same
figures, value for value, with LOCK PASS in both configurations.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| -3 dB cutoff, wide (MHz) | 265.62 to 293.58 | 282.0 | 280.6 | 279.8 | met |
| -3 dB cutoff, narrow (MHz) | 132.81 to 146.79 | 141.2 | 139.9 | 140.4 | met |
| Ripple to 264 MHz, wide (dB) | at most 1.0 | 0.67 | 0.59 | 0.88 | met |
| Ripple to 132 MHz, narrow (dB) | at most 1.0 | 0.71 | 0.66 | 0.88 | met |
| Ripple, wide, 10 mismatch samples, configuration's draw (dB) | every one at most 1.0 | 0.52 to 0.89, none over | | | met |
| Ripple, wide, 10 mismatch samples, second draw (dB) | every one at most 1.0 | 0.53 to **1.17**, 1 of 10 over | | | missed |
| Ripple, narrow, 10 mismatch samples, configuration's draw (dB) | every one at most 1.0 | 0.61 to **1.32**, 1 of 10 over | | | missed |
| Ripple, narrow, 10 mismatch samples, second draw (dB) | every one at most 1.0 | 0.59 to **1.03**, 1 of 10 over | | | missed |
| Best word, wide and narrow | 0 to 63 | 22, 21 | 8, 7 | 44, 43 | |
| Q of biquad 2, wide (design 4.545, printed only) | | 4.79 | 4.61 | 4.34 | |
| Attenuation at 600 MHz, wide (dB) | at least 40 | 47.5 | 47.4 | 47.4 | met |
| Attenuation at 300 MHz, narrow (dB) | at least 40 | 47.4 | 47.5 | 47.0 | met |
| IM3, two 150 mVpp tones at 80 and 100 MHz (dBc) | at most -35 (stretch -45 at tt) | -49.6 | -51.4 | -47.8 | met, stretch met |
| Output noise, 1 to 264 MHz (uVrms) | at most 500 (stretch 350) | 292 | 287 | 291 | met, stretch met |
| Offset, wide, mean and 3 sigma, configuration's draw (mV) | within 15 | -13.4 to 12.9 | | | met |
| Offset, wide, mean and 3 sigma, second draw (mV) | within 15 | -10.4 to 11.7 | | | met |
| Offset, narrow, mean and 3 sigma, configuration's draw (mV) | within 15 | **-15.1** to 14.9 | | | missed |
| Offset, narrow, mean and 3 sigma, second draw (mV) | within 15 | -14.6 to 14.2 | | | met |
| Power, wide (mW) | at most 20 | 18.5 | | | met |
| First DAC image at 478.5 MHz, word 32 (dBc) | at most -40 | -61.0 | | | met |
| Gain of the 49.5 MHz tone, word 32 (dB) | -1 to 1 | -0.73 | -0.73 | -0.79 | met |
| Least net node conductance (uS) | at least 0 | 92.6 | 69.1 | 160.4 | met |
| Common-mode ringing, DAC common mode following vcm (%) | at most 10 | 5.28 | 7.09 | 2.98 | met |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | met |
| gm tuning loop error (%) | -5 to 5 | -0.03 | -0.69 | 1.06 | met |
| gm tuning loop phase margin (deg) | at least 45 | 78.7 | 76.1 | 82.8 | met |
| Rail loop phase margin (deg) | at least 45 (project row) | 66.2 | 62.5 | 75.7 | met |
| Model cutoff against transistors, wide (%) | -3 to 3 | +0.24 | +0.09 | +0.26 | met |
| Smallest array step against the mean step, model (%) | at least 0 (project row) | 85.5 | 86.7 | 84.2 | met |

No offset sample of either draw lies beyond 15 mV. The narrow offset row misses because its mean less 3 sigma is
-15.1 mV. CI judges the configuration's draw only, so both narrow rows stand in `signoff/pending` and docalf reads
SIGNOFF OPEN. The second draw's wide ripple sample is listed there too.

Biquad 2 drawn, `signoff run signoff/biquad2.toml` on the same commit (extracted): SIGNOFF PASS.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Least net node conductance of biquad 2 (uS) | at least 0 | 117.6 | 81.5 | 237.1 | met |

Both planted faults of the whole filter and the layout fault of biquad 2 were caught in those runs.

![Frequency response at the three corners](doc/response.png)

The plot compares the transistor-level response at the three corners, on the word that the trim search picks in each
mode, with the ideal 0.5 dB Chebyshev response. It and the datasheet's other plots are generated by `docalf/plot.py`
from the bench folders of the CI run named above (`make plots RUN=folder`) and committed.

Biquad 2 draws 1.8 times the current of its first drawing, for its Q spread under mismatch (about 90% of that spread
comes from its cells' diode and cross-coupled inverters, `doc/mismatch.md`). It is drawn by `layout/biquad2.py` and
signed off in its own configuration, `signoff run signoff/biquad2.toml`: zero DRC errors in Magic and KLayout, an LVS
match in netgen, and its node conductance row on the C-only extraction. The block is 171,934 um2. The script's own
report gives 0.012 to 0.025 ohm in each integrating node's capacitor path against 0.035 ohm (0.1 ohm for a 2 pF node,
scaled to biquad 2's 5.75 pF), and at most 0.84 mV of drop on vddf and 0.85 mV on vss at fast_hot's wide-mode
current against 1 mV. Bits 5 and 4 of each array fill rows of their
own, and the other bits share two mirrored rows with short bottom-plate buses, so every word step is at least 84% of
the mean step. The whole-filter rows simulate biquad 2 from that extraction (`make extracted`: Magic's C-only netlist
with each device's drawn fingers merged into one and couplings under 1 fF moved to vss, which keeps every net's
total), and gmtune, the mode buffer, the RC pole and biquad 1 from their schematics. The drawn wiring and the arrays'
bottom-plate parasitics add about a fifth to each of biquad 2's nodes at the tt word, so every pole's array keeps a
fixed part of 72 word steps (C(63)/C(32) = 1.30), and biquad 1 and the RC pole, which are not drawn, carry the same
share as estimated wiring in their netlists (`doc/failures.md`, Layout of biquad 2).

![Biquad 2 layout](doc/layout_biquad2.png)

Every MOS gate used as a capacitor on a signal node is at most 0.5 um long (the V2I gate and its replica on biquad
2's n1 are nfet_01v8 W 200 L 0.15 on 20 fingers), because the kit's models are quasi-static and never show a long
channel's loss. `doc/mos_capacitors.md` (`make moscaps`) gives each one's channel resistance, capacitance and loss
at the band edge at the three corners, from the kit's models device by device: at most 0.39% of its node's damping,
against 0.5%. The top level estimates both rails' spines, vddf and the vss return, to each biquad.

Runs outside CI are recorded with their commands in `doc/crossings.md` (the four crossing corners, the two cases with
n+ diffusion and res_high_po at opposite corners, and the V2I load at 225 and 275 fF) and in `doc/mismatch.md` (the
gm loop's 30-sample run, the split of biquad 2's Q spread by device group, the ripple and offset on the second and
placement draws, and n2's conductance under mismatch at slow_cold). On commit 3e978a8 every crossing figure holds
(narrow-mode ripple at ss_cold_low, 0.96 dB, is the closest), and both mixed-resistor cases miss the ripple limit
(up to 2.30 dB). The placement of the RC pole and biquad 1 was chosen on a third draw that judges no row (`--seed 11`,
the placement draw) and the three corners. The trade study behind the damping is in `doc/design_review.rst` (Q of the
biquads over the corners).

Where a row is judged in both modes, the worse mode is shown. Every open item, with its reason, is listed in
`signoff/pending`, and the design failures met so far are kept in `doc/failures.md`.

## Running it

Two commands set up a fresh machine (Debian with ngspice, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`
and `signoff`) and run the work:

| What | Command |
|---|---|
| Main job: gm/ID tables, the drawn biquad 2, then the sign-off runs of both configurations | `make setup all` |
| Tests: measurement code, pole set, model, error budget, plots, gm/ID tables, layout report (pytest) | `make setup test` |

`.ci/run` installs make, runs the tests and both sign-off configurations whole (`make ci`, the two runs side by
side), and ends by printing `signoff/pending`. The gm/ID sweep and the unit inverter's table belong to the main job.

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at tt, slow_cold and
fast_hot, with fixed-seed mismatch samples for the offset rows (30) and the mismatch ripple rows (10), and holds
every figure to the specification's limits. For biquad 2 it also runs DRC, LVS and extraction. Its last line is the
verdict, and only SIGNOFF PASS is signed off. CI runs `signoff/docalf.toml` and `signoff/biquad2.toml` whole.
`crossings.toml`, outside `signoff/`, adds the four crossing corners to the first and serves `make crossings`. While
designing, one bench at one corner runs with `signoff sim signoff/docalf.toml BENCH --corner tt --samples 0` (without
`--samples 0` the trim bench also runs its 10 mismatch samples).

Each configuration plants its own faults in a copy and must see the named row fail:

| Fault | Patch | Row that catches it |
|---|---|---|
| biquad 1's gm4 with diodes of 1 unit, so the cross-coupled pair outgrows them | `tests/faults/cross_outgrows_diode.patch` | node_conductance |
| trim4 and trim3 exchanged on biquad 1's n1 array, so the word is not monotonic there | `tests/faults/trim_bits_exchanged.patch` | trim_monotonic (model bench) |
| biquad 2's gm4 drawn without its output crossing | `tests/faults/uncrossed_gm4.patch` | LVS of biquad 2 |

The specification has no logic, since mode and trim are static pins, so there is no logic flow or logic fault.

The release check (`signoff run CONFIG --release`, which allows no open item) was last run on commit e78b05b,
before biquad 2 was scaled, and has not been repeated. With offset_narrow and ripple_narrow_mismatch open in
`signoff/pending`, the whole filter cannot pass it.

| Target | What it runs (outside CI) | Recorded in |
|---|---|---|
| `make crossings` | each block's shortest bench and the trim search at the four crossing corners | `doc/crossings.md` |
| `make tune-mismatch` | 30 fixed-seed samples of the gm loop at tt, then `docalf/mismatch.py` | `doc/mismatch.md` |
| `make v2i-load` | the trim search at tt with the V2I gate at 225 and 275 fF | `doc/crossings.md` |
| `make mixed-resistors` | the trim search at tt on design copies with n+ diffusion and res_high_po at opposite corners | `doc/crossings.md` |
| `make plots` | the datasheet plots from the bench folders of a whole run, and the layout picture | `doc/*.png` |
| `make calibration` | the model bench at the three corners and 0, 27, 55 and 85 C, then the calibration table | `doc/calibration.md` |
| `make budget` | the model bench at the three corners, then the error budget's tables | `doc/error_budget.md` |
| `make moscaps` | each MOS gate used as a capacitor on a signal node, alone at its bias at the three corners, and the segmented-channel check | `doc/mos_capacitors.md` |

## Repository

| Folder or file | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `nauta`, `capbank`, `biquad1`, `biquad2`, `rcpole`, `gmtune`, `modebuf`, and the top level `docalf` |
| `bench/` | plain ngspice testbenches: function, power, offset, node_conductance, cm_step, startup, tune_loop, and biquad 2's own node conductance |
| `layout/` | `biquad2.py`, the gdstk script that draws biquad 2 and reports its wire resistance and rail drop, `cell_current.py`, which measures the cells' rail currents that the report uses, and `merge_fingers.py`, which folds its extraction for the whole-filter benches |
| `docalf/` | measurement code, the pole set, the model of errors and noise, the error budget, the gm/ID sweep, the mismatch tables, the mixed-resistor design copies, the MOS capacitor table, the plots and the command benches (trim search, noise, IM3, model) with their post scripts |
| `tests/` | pytest cases; `tests/cases/` holds the inputs that the tests write, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the list of open items |
| `crossings.toml` | the configuration of the crossing runs outside CI |
| `doc/` | datasheet, error budget, calibration table, design review, design failures, crossings, mismatch, MOS capacitors, and the plots |

## Notes on the benches

- Every transient starts from a 50 ns supply ramp with `uic`, because an operating point can hide a start-up fault.
  The DAC is a source behind a res_high_po of 50 ohm on each side (the DAC sits on the same die, so its resistance
  tracks the RC pole's), with its common mode at `vcm`. In `cm_step` the DAC senses `vcm` through a unity
  voltage-controlled source, as a DAC input of high impedance does, and the step is added after it, so the step's
  current does not pull on `vcm`. The other benches drive the DAC differentially and hang the sources from `vcm`
  itself. Each output carries the V2I input, an nfet_01v8 gate of 250 fF at vcm (W 200 um,
  L 0.15 um on 20 fingers), and n1 of biquad 2 carries the same gate.
- The sign-off netlist brings `nauta` and `capbank` in once for every cell that uses them. ngspice keeps the first
  copy and warns of the rest, and it refuses repeated subcircuits that hold `.param` lines, so the cells write
  their sizes inline.
- `tune_loop` opens the gm tuning loop at the error amplifier's inputs, and then the rail amplifier's loop between
  `vddf` and the divider's sense port, `railsense`, which `gmtune` ties to `vddf`. A deck cannot reach inside a
  `gmtune` instance, so the bench builds the loop from `gmtune_sense` and `gmtune_regulator`, the two subcircuits
  that `gmtune` is made of, with the real filter cells on `vddf`. It repeats the top level's composition, which must be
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
- `model` is a Python command too. It reads the filter's operating point, then simulates every cell alone at the
  voltages of its own input and output nodes and of its biquad's vddf and vss at the ends of their spines
  (y-parameters in both modes, output current noise in wide mode), then
  the whole filter once for each integrating node, with a test current into that node and every other node held by
  1 F. Wide mode takes word 0, word 63 and each bit alone on and alone off. Narrow mode, whose arrays are the same,
  takes words 0 and 63. `docalf/model.py` builds the filter from these figures, and the bench then runs the
  transistors on the model's word and prints both. The holds reach nodes inside the top level by their flattened
  names (`xdut.xbq1.n1p`), which ngspice accepts in a top-level element.
- `cm_step` writes the common mode of the eight integrating nodes, and its post script reads each node's overshoot
  against its own final value. A node that does not move, or settles more than 300 mV from vcm, gives no figure.
