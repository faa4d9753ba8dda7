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

The mode and the word are static. The word is chosen once for each part and band plan, from the calibration table
below or by measuring the -3 dB edge, as the word whose edge is nearest at or above 279.6 MHz (139.8 MHz in narrow
mode). That rule keeps every pole at or above its target, so the trim step adds cutoff error (at most 2.1%) rather
than ripple.

## Performance

Unless noted, the figures come from the clean-clone CI run of commit 6d66ff2 (`signoff run signoff/docalf.toml`,
empty HOME, 8 cores). Transistor figures are simulated with biquad 2 from its C-only extraction and the RC pole,
biquad 1, gmtune and the mode buffer from their schematics. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C,
passives high) and fast_hot (ff, 1.89 V, 85 C, passives low). Rows that use the best word take it from the 64-word
search at each corner.

| Parameter | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| -3 dB cutoff, wide (MHz) | 265.62 to 293.58 | 281.9 | 282.4 | 279.8 | transistors, trim bench |
| -3 dB cutoff, narrow (MHz) | 132.81 to 146.79 | 140.4 | 140.2 | 140.2 | transistors, trim bench |
| Best word, wide and narrow | | 21, 21 | 7, 6 | 44, 44 | transistors, trim bench |
| Ripple to 264 MHz, wide (dB) | at most 1.0 | 0.79 | **1.13** | 0.90 | transistors, trim bench |
| Ripple to 132 MHz, narrow (dB) | at most 1.0 | 0.93 | 0.63 | 0.87 | transistors, trim bench |
| Ripple, wide, 10 mismatch samples (dB) | every one at most 1.0 | 0.56 to 0.96 | | | transistors, trim bench, 10 mismatch samples at tt |
| Ripple, narrow, 10 mismatch samples (dB) | every one at most 1.0 | 0.58 to **1.20** | | | transistors, trim bench, 10 mismatch samples at tt |
| Attenuation at 600 MHz, wide (dB) | at least 40 | 48.1 | 47.7 | 48.0 | transistors, trim bench |
| Attenuation at 300 MHz, narrow (dB) | at least 40 | 48.1 | 47.8 | 47.7 | transistors, trim bench |
| IM3, two 150 mVpp tones at 80 and 100 MHz (dBc) | at most -35 | -45.7 | -43.2 | -47.7 | transistors, im3 bench |
| Output noise, 1 to 264 MHz, wide (uVrms) | at most 500 | 342 | 319 | 338 | transistors, .noise |
| Output offset, wide, mean and 3 sigma (mV) | within 15 | -8.1 to 13.5 | | | transistors, 30 mismatch samples at tt |
| Output offset, narrow, mean and 3 sigma (mV) | within 15 | **-21.8 to 21.0** | | | transistors, 30 mismatch samples at tt |
| Supply power, wide, word 32 (mW) | at most 20 | 14.2 | | | transistors, power bench |
| First DAC image at 478.5 MHz, word 32 (dBc) | at most -40 | -61.9 | | | transistors, function bench |
| Gain of a 49.5 MHz full-scale tone, word 32 (dB) | -1 to 1 | -0.65 | -0.65 | -0.74 | transistors, function bench |
| Least net node conductance (uS) | at least 0 | 24.5 | 8.9 | 83.7 | transistors, node_conductance bench |
| Common-mode step ringing (%) | at most 10 | 0.50 | 0.84 | 0.17 | transistors, cm_step bench |
| Biquad 2 output after a kick (mV) | at most 20 | 0 | 0 | 0 | transistors, startup bench |
| gm loop error (%) | -5 to 5 | 0.09 | -0.61 | 1.22 | transistors, startup bench |
| gm loop phase margin (deg) | at least 45 | 76.2 | 73.4 | 80.2 | transistors, tune_loop bench |

Figures in bold miss the specification and are listed as open items in `signoff/pending`.

## Model against transistors

The model of errors and noise (`docalf/model.py`) builds the filter from block figures that the model bench
simulates at the same corner: vddf and vcm, every cell's y-parameters and output current noise at its own node
voltages in both modes, every integrating node's admittance with its neighbours held (at both directions of every
bit in wide mode, and at words 0 and 63 in narrow mode, whose arrays are the same), and the RC pole's conductance.
It sweeps all 64 words in both modes, picks the word by the same rule as the trim search, and the bench then runs
the transistors on that word. The same CI run gives:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model word, wide and narrow | 22, 21 | 7, 6 | 44, 44 |
| Cutoff, wide, model and transistors (MHz) | 280.1, 279.4 | 281.8, 282.4 | 280.2, 279.8 |
| Cutoff, wide, model against transistors (%) | +0.26 | -0.23 | +0.14 |
| Cutoff, narrow, model against transistors (%) | +0.30 | -0.16 | +0.21 |
| Ripple, wide, model and transistors (dB) | 0.73, 0.71 | 0.98, 1.13 | 0.87, 0.90 |
| Ripple, narrow, model and transistors (dB) | 0.92, 0.93 | 0.59, 0.63 | 0.80, 0.87 |
| Output noise, wide, model and transistors (uVrms) | 344, 345 | 324, 319 | 339, 338 |
| Smallest array step against the mean step (%) | 66.6 | 69.6 | 63.3 |

The specification asks for the model's wide cutoff within 3% of the transistors' at every corner. The model's word
is the transistors' own best word at slow_cold and fast_hot. At tt the model puts word 22 at 280.1 MHz, where the
transistors give 279.4 MHz, just under the target, so the trim search on the transistors takes word 21. The model's
ripple follows the transistors' within 0.16 dB and lies below it at five of six points. The worst wide-mode ripple
(1.13 dB at slow_cold) is predicted as 0.98 dB. The error budget (`doc/error_budget.md`, `make budget` on commit
e78b05b) breaks these figures down by term and block. There, biquad 2's w0 against biquad 1 takes 0.29 dB of the
slow_cold ripple, and the cells of biquad 1 and biquad 2 give about 55% and 40% of the output noise power at every
corner.

The smallest step row shows that every array stays monotonic in both modes. Biquad 2's drawn array adds more per
bit when the other bits are off, so its steps range from about 0.6 to 2.0 word steps, the largest at the carry into
trim5. The RC pole's and biquad 1's arrays, not drawn, step within 2% of their mean.

## Trim calibration

The model gives the word for each process corner over temperature, with each corner's own supply and passives
(`make calibration`, which runs the model bench at the three corners and 0, 27, 55 and 85 C on commit e78b05b and
writes `doc/calibration.md` with `docalf/budget.py`). The words below are copied from there, wide / narrow.

| Corner | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V) | 23 / 22 | 22 / 21 | 20 / 20 | 19 / 19 |
| ss, 1.71 V, passives high | 7 / 6 | 6 / 5 | 6 / 4 | 5 / 3 |
| ff, 1.89 V, passives low | 49 / 50 | 48 / 48 | 46 / 47 | 44 / 44 |

From 0 to 85 C the word falls by 4 at tt, by 2 to 3 with slow transistors and passives high, and by 5 to 6 with
fast transistors and passives low. On the transistors, each of these words puts the cutoff within 0.1% below to
1.7% above its target. The same runs give the output noise over temperature (transistors on the model's word, wide mode,
1 to 264 MHz; the model is within 1.6%):

| Corner | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V), uVrms | 320 | 345 | 364 | 383 |
| ss, 1.71 V, passives high, uVrms | 319 | 344 | 377 | 407 |
| ff, 1.89 V, passives low, uVrms | 300 | 319 | 329 | 338 |

The specification's 500 uVrms holds in every one of these runs. The plan's 350 uVrms is exceeded from about 30 C
up at tt and with slow transistors, and it is listed as an open item.

## Open items

The filter is not signed off. Three rows of the specification are missed, each after three recorded attempts
(`doc/failures.md`):
- ripple in wide mode at slow_cold, 1.13 dB against 1.0 dB, where the search lands on word 7 and biquad 2's w0 sits
  1.3% above biquad 1's in the model,
- ripple in narrow mode over the 10 mismatch samples, 1.20 dB at worst, from the spread of biquad 2's Q,
- the narrow-mode offset, -21.8 to 21.0 mV at 3 sigma against 15 mV.

The project's own budgets that are not met, the crossing corners not yet repeated on this design, and the reasons
for each are listed in `signoff/pending`.

## Plots

![Response in both modes at the three corners](response.png)

![-3 dB edge against the trim word, transistors and model](cutoff_word.png)

![Output noise density at tt](noise.png)

![Two-tone spectrum at tt](im3.png)

![Biquad 2 layout](layout_biquad2.png)

The plots are generated by `docalf/plot.py` from the bench folders of the CI run named above (`make plots
RUN=...`), and the layout picture by `layout/biquad2.py`.

## Biquad 2 layout

Biquad 2 and its capacitor arrays are drawn by `layout/biquad2.py` and signed off in their own configuration
(`signoff run signoff/biquad2.toml`): zero DRC errors in Magic and KLayout, an LVS match in netgen, and the node
conductance row on the C-only extraction (24.5, 8.0 and 86.4 uS at tt, slow_cold and fast_hot). The drawn block is
132,439 um². The script reports 0.055 to 0.090 ohm in each integrating node's capacitor path against 0.1 ohm, and at
most 0.50 mV of drop on vddf and 0.72 mV on vss at wide-mode current.
