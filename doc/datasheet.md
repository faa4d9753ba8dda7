# Docalf datasheet

Docalf is the transmit reconstruction filter of one I-path of a multiband OFDM ultra-wideband radio, on SKY130. It
takes the DAC's differential output and drives the up-mixer's V2I stage with a fifth-order 0.5 dB Chebyshev
low-pass response. The ripple band is 264 MHz for the full band plan (wide mode) or 132 MHz for the half-bandwidth
plan (narrow mode). A passive RC pole is followed by two gm-C biquads, the high-Q one last. Every transconductor is
a fully differential Nauta cell of six inverters on a tuned rail `vddf`, which a replica loop sets so that gm tracks
the conductance of a res_high_po reference. All five poles therefore move with R·C, and a 6-bit capacitor word on
every pole node trims the spread of the kit's R·C.

```
                 R (res_high_po)        biquad 1                    biquad 2
 DAC ──50 ohm──/\/\──┬──[gm1]──> n1 ──[gm3]──> n2 ──[gm1]──> n1 ──[gm3]──> n2 ──> V2I
 inp/inn             │    ^ [gm2]│  <──[gm4]───┘      ^ [gm2]│  <──[gm4]───┘    outp/outn
                   C_rc   every pole node: C = C_fixed + capbank(trim5..trim0)
 narrow ──> modebuf ──> en, en_b to half B of every cell and to the R bypass
 gmtune (replica inverters, R reference, error amplifier, rail amplifier, pass device) ──> vddf, vcm
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | DAC output, 300 mVpp differential full scale, common mode at vcm. The DAC's 50 ohm per side is a res_high_po on the same die |
| outp, outn | output | to the V2I stage, a MOS gate of 250 fF per side at vcm |
| vcm | output | the inverters' trip point, the common-mode reference for the DAC. High-impedance loads only |
| narrow | input | 0 selects the 264 MHz band plan, 1 the 132 MHz plan. Static CMOS level |
| trim5 .. trim0 | input | capacitor word, trim5 is the MSB. A higher word adds capacitance and lowers every pole. Static CMOS levels |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| Input, differential | | | 300 | mVpp |
| Source resistance per side (res_high_po on die) | | 50 | | ohm |
| V2I load per side | 225 | 250 | 275 | fF |

The mode is static. The word must follow the die temperature. It is taken from the calibration table below for the
present temperature, or found again by measuring the -3 dB edge, as the word whose edge is nearest at or above
279.6 MHz (139.8 MHz in narrow mode). That rule keeps every pole at or above its target, so the trim step adds cutoff
error (at most 2.1%). Where that word reads more than 1.0 dB of ripple, the next lower word is used. A word chosen at
one end of 0 to 85 C and held fails the ripple or cutoff limit at the other.

## Performance

Unless noted, the figures come from `signoff run signoff/docalf.toml` on commit 3e978a8, the netlists, benches and
layout of this version. Transistor figures are simulated with biquad 2 from its C-only extraction and the RC pole,
biquad 1, gmtune and the mode buffer from their schematics. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C,
passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows that use the best word take it from the 64-word
search at each corner. Each mismatch row is given on the configuration's draw, which CI judges, and on a second draw
(`signoff sim` of the same bench with `--seed 7`), with the samples over the limit.

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| -3 dB cutoff, wide (MHz) | 265.62 to 293.58 | 282.0 | 280.6 | 279.8 | transistors, trim bench |
| -3 dB cutoff, narrow (MHz) | 132.81 to 146.79 | 141.2 | 139.9 | 140.4 | transistors, trim bench |
| Best word, wide and narrow | | 22, 21 | 8, 7 | 44, 43 | transistors, trim bench |
| Ripple to 264 MHz, wide (dB) | at most 1.0 | 0.67 | 0.59 | 0.88 | transistors, trim bench |
| Ripple to 132 MHz, narrow (dB) | at most 1.0 | 0.71 | 0.66 | 0.88 | transistors, trim bench |
| Ripple, wide, 10 mismatch samples, configuration's draw (dB) | every one at most 1.0 | 0.52 to 0.89, none over | | | transistors, trim bench, 10 mismatch samples at tt |
| Ripple, wide, 10 mismatch samples, second draw (dB) | every one at most 1.0 | 0.53 to **1.17**, 1 of 10 over | | | transistors, trim bench, 10 mismatch samples at tt |
| Ripple, narrow, 10 mismatch samples, configuration's draw (dB) | every one at most 1.0 | 0.61 to **1.32**, 1 of 10 over | | | transistors, trim bench, 10 mismatch samples at tt |
| Ripple, narrow, 10 mismatch samples, second draw (dB) | every one at most 1.0 | 0.59 to **1.03**, 1 of 10 over | | | transistors, trim bench, 10 mismatch samples at tt |
| Attenuation at 600 MHz, wide (dB) | at least 40 | 47.5 | 47.4 | 47.4 | transistors, trim bench |
| Attenuation at 300 MHz, narrow (dB) | at least 40 | 47.4 | 47.5 | 47.0 | transistors, trim bench |
| IM3, two 150 mVpp tones at 80 and 100 MHz (dBc) | at most -35 | -49.6 | -51.4 | -47.8 | transistors, im3 bench |
| Output noise, 1 to 264 MHz, wide (uVrms) | at most 500 | 292 | 287 | 291 | transistors, .noise |
| Output offset, wide, mean and 3 sigma, configuration's draw (mV) | within 15 | -13.4 to 12.9 | | | transistors, 30 mismatch samples at tt |
| Output offset, wide, mean and 3 sigma, second draw (mV) | within 15 | -10.4 to 11.7 | | | transistors, 30 mismatch samples at tt |
| Output offset, narrow, mean and 3 sigma, configuration's draw (mV) | within 15 | **-15.1** to 14.9 | | | transistors, 30 mismatch samples at tt |
| Output offset, narrow, mean and 3 sigma, second draw (mV) | within 15 | -14.6 to 14.2 | | | transistors, 30 mismatch samples at tt |
| Supply power, wide, word 32 (mW) | at most 20 | 18.5 | | | transistors, power bench |
| First DAC image at 478.5 MHz, word 32 (dBc) | at most -40 | -61.0 | | | transistors, function bench |
| Gain of a 49.5 MHz full-scale tone, word 32 (dB) | -1 to 1 | -0.73 | -0.73 | -0.79 | transistors, function bench |
| Least net node conductance (uS) | at least 0 | 92.6 | 69.1 | 160.4 | transistors, node_conductance bench |
| Common-mode step ringing, DAC common mode following vcm (%) | at most 10 | 5.28 | 7.09 | 2.98 | transistors, cm_step bench |
| Biquad 2 output after a kick (mV) | at most 20 | 0 | 0 | 0 | transistors, startup bench |
| gm loop error (%) | -5 to 5 | -0.03 | -0.69 | 1.06 | transistors, startup bench |
| gm loop phase margin (deg) | at least 45 | 78.7 | 76.1 | 82.8 | transistors, tune_loop bench |
| Rail loop phase margin (deg) | at least 45 (project row) | 66.2 | 62.5 | 75.7 | transistors, tune_loop bench |

The common-mode row steps both DAC outputs by 50 mV with a 100 ps edge at word 32, with the DAC's common mode
following vcm through a high-impedance input, and reads each biquad node's common-mode overshoot past its final value.
Figures in bold miss the specification and are listed as open items in `signoff/pending`. No offset sample of either
draw lies beyond 15 mV. The IM3 stretch goal of -45 dBc at tt and the noise stretch goal of 350 uVrms at every
corner are met.

Outside CI, the four crossing corners hold every figure (`doc/crossings.md`), and a third draw of the 10 ripple
samples, on which the RC pole and biquad 1 were placed and which judges no row (`--seed 11`), reads 0.48 to 0.87 dB
(wide) and 0.60 to 1.09 dB (narrow, one over) (`doc/mismatch.md`).

Every MOS gate used as a capacitor on a signal node loses at most 0.39% of its node's damping through its channel at
the band edge, which the kit's quasi-static models do not show (`doc/mos_capacitors.md`, `make moscaps`).

## Model against transistors

The model of errors and noise (`docalf/model.py`) builds the filter from block figures that the model bench
simulates at the same corner: vddf and vcm, every cell's y-parameters and output current noise at its own node
voltages in both modes, every integrating node's admittance with its neighbours held (at both directions of every
bit in wide mode, and at words 0 and 63 in narrow mode, whose arrays are the same), and the RC pole's conductance.
It sweeps all 64 words in both modes, picks the word by the same rule as the trim search, and the bench then runs
the transistors on that word. The same run gives:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model word, wide and narrow | 23, 22 | 8, 7 | 44, 43 |
| Cutoff, wide, model and transistors (MHz) | 279.9, 279.2 | 280.9, 280.6 | 280.5, 279.8 |
| Cutoff, wide, model against transistors (%) | +0.24 | +0.09 | +0.26 |
| Cutoff, narrow, model against transistors (%) | +0.23 | +0.04 | +0.29 |
| Ripple, wide, model and transistors (dB) | 0.70, 0.69 | 0.65, 0.59 | 0.78, 0.88 |
| Ripple, narrow, model and transistors (dB) | 0.79, 0.71 | 0.65, 0.66 | 0.79, 0.89 |
| Output noise, wide, model and transistors (uVrms) | 296, 295 | 289, 287 | 291, 291 |
| Smallest array step against the mean step (%) | 85.5 | 86.7 | 84.2 |

The specification asks for the model's wide cutoff within 3% of the transistors' at every corner. The model's word
is the transistors' own best word at slow_cold and fast_hot. At tt the model puts word 23 at 279.9 MHz, where the
transistors give 279.2 MHz, just under the target, so the trim search on the transistors takes word 22. The model's
ripple follows the transistors' within 0.1 dB. Each cell is simulated on its biquad's own vddf and vss at the ends of
their spines, as in the filter. The error budget (`doc/error_budget.md`, `make budget`) breaks these figures down by
term and block.

The smallest step row shows that every array stays monotonic in both modes, with no step under 84% of the mean. Biquad
2's drawn arrays give bits 5 and 4 rows of their own and share two mirrored rows among the other bits, which keeps a
floating bottom plate off its neighbours. The RC pole's and biquad 1's arrays, not drawn, step within 2% of their
mean.

## Trim calibration

The model gives the word for each process corner over temperature, with each corner's own supply and passives
(`make calibration`, which runs the model bench at the three corners and 0, 27, 55 and 85 C on the netlists of commit
3e978a8 and writes `doc/calibration.md` with `docalf/budget.py`). The words below are copied from there, wide /
narrow.

| Corner | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V) | 23 / 23 | 23 / 22 | 21 / 21 | 20 / 19 |
| ss, 1.71 V, passives high | 8 / 7 | 7 / 6 | 6 / 5 | 5 / 4 |
| ff, 1.89 V, passives low | 49 / 49 | 48 / 48 | 46 / 46 | 44 / 43 |

From 0 to 85 C the word falls by 3 to 4 at tt, by 3 with slow transistors and passives high, and by 5 to 6 with
fast transistors and passives low. On the transistors, each of these words puts the cutoff within 0.23% below and
1.1% above its target. The same runs give the output noise over temperature (transistors on the model's word, wide
mode, 1 to 264 MHz; the model is within 1%):

| Corner | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V), uVrms | 271 | 295 | 312 | 331 |
| ss, 1.71 V, passives high, uVrms | 287 | 307 | 331 | 353 |
| ff, 1.89 V, passives low, uVrms | 255 | 272 | 283 | 291 |

The specification's 500 uVrms holds in every one of these runs. The plan's 350 uVrms is exceeded only with slow
transistors at 85 C, and that is listed as an open item.

## Open items

The filter is not signed off. Two rows of the specification are missed on the configuration's draw. The narrow-mode
offset reads -15.1 to 14.9 mV at 3 sigma against 15 mV (-14.6 to 14.2 mV on a second draw), after eight recorded
attempts, and the cells' parts put its expected figure at 17.4 mV. One of the 10 narrow-mode ripple samples reads
1.32 dB (one of 10 at 1.03 dB on the second draw), after five recorded attempts (`doc/failures.md`), because Q2
spreads by 3.4 to 5.3% at one sigma in narrow mode. On the second draw one wide-mode sample reads 1.17 dB. Outside
CI, the two cases with n+ diffusion and res_high_po at opposite corners miss the ripple limit (up to 2.30 dB), and
Q2 moves by -9.7% to +4.1% over the corners and crossings. These, the project's own budgets that are not met, and the
reasons for each are listed in `signoff/pending`.

## Plots

![Response in both modes at the three corners](response.png)

![-3 dB edge against the trim word, transistors and model](cutoff_word.png)

![Output noise density at tt](noise.png)

![Two-tone spectrum at tt](im3.png)

![Biquad 2 layout](layout_biquad2.png)

The plots are generated by `docalf/plot.py` from the bench folders of the run named above (`make plots RUN=...`),
and the layout picture by `layout/biquad2.py`.

## Biquad 2 layout

Biquad 2 and its capacitor arrays are drawn by `layout/biquad2.py` and signed off in their own configuration
(`signoff run signoff/biquad2.toml`): zero DRC errors in Magic and KLayout, an LVS match in netgen, and the node
conductance row on the C-only extraction (117.6, 81.5 and 237.1 uS at tt, slow_cold and fast_hot, `signoff run
signoff/biquad2.toml` on commit 3e978a8). Biquad 2 carries 1.8 times the current of its first drawing, for its Q spread under mismatch. The drawn
block is 171,934 um2. The script reports 0.012 to 0.025 ohm in each integrating node's capacitor path against
0.035 ohm, and at most 0.84 mV of drop on vddf and 0.85 mV on vss at fast_hot's wide-mode current.
