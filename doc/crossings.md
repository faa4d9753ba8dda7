# Crossing corners

The sign-off corners put slow transistors with high passives at 1.71 V and 0 C, and fast transistors with low
passives at 1.89 V and 85 C. The specification's ranges also allow the crossings below, where transistors and
passives pull the other way, or where temperature and supply do. They are kept out of CI and run by `make crossings`
(each block's shortest bench and the trim search, one `signoff sim` at each crossing) from `crossings.toml`, which
includes `signoff/docalf.toml` and adds these corners. It sits outside `signoff/`, because CI runs every
configuration there whole.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | 0 | low |
| ss_hot_low | ss | 1.71 | 85 | low |
| ff_hot_lowv | ff | 1.71 | 85 | low |
| ff_cold_high | ff | 1.89 | 0 | high |

## Results

The figures below come from `make crossings JOBS=2` on commit 3e978a8 (20 `signoff sim` runs of `crossings.toml`
with `--samples 0`), with biquad 2 from its C-only extraction (fingers merged) and the other blocks from their
schematics. Where a run gives a figure in each mode, both are shown. The trim rows are at each mode's best word.

| Figure | Limit | ss_cold_low | ss_hot_low | ff_hot_lowv | ff_cold_high |
|---|---|---|---|---|---|
| vddf, wide (V) | at most 1.5 with ss and passives low | 1.494 | 1.409 | 1.200 | 1.193 |
| gm loop phase margin, wide and narrow (deg) | at least 45 | 76.8, 75.8 | 81.3, 80.8 | 83.6, 83.1 | 79.6, 79.0 |
| Rail loop phase margin, wide and narrow (deg) | at least 45 (project row) | 102.1, 77.0 | 96.0, 73.1 | 91.1, 77.2 | 86.5, 74.4 |
| gm loop error after start-up (%) | -5 to 5 | -0.88 to -0.85 | -0.33 to -0.29 | 0.22 to 0.28 | 0.49 to 0.54 |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | 0 |
| Least node conductance (uS) | at least 0 | 95.5 | 108.2 | 159.1 | 88.7 |
| Common-mode ringing, DAC common mode following vcm (%) | at most 10 | 6.05 | 4.09 | 3.12 | 7.22 |
| Best word, wide and narrow | 0 to 63 | 47, 47 | 42, 42 | 43, 42 | 11, 9 |
| Cutoff, wide (MHz) | 265.62 to 293.58 | 281.2 | 280.3 | 279.9 | 279.8 |
| Cutoff, narrow (MHz) | 132.81 to 146.79 | 140.0 | 140.0 | 140.4 | 141.7 |
| Ripple, wide (dB) | at most 1.0 | 0.79 | 0.81 | 0.90 | 0.74 |
| Ripple, narrow (dB) | at most 1.0 | 0.96 | 0.93 | 0.89 | 0.49 |
| Attenuation, wide (dB) | at least 40 | 47.9 | 48.2 | 47.3 | 47.5 |
| Attenuation, narrow (dB) | at least 40 | 48.0 | 48.1 | 47.0 | 46.8 |
| Q of biquad 2, wide and narrow (design 4.545) |  | 4.91, 5.02 | 4.99, 5.04 | 4.33, 4.31 | 4.57, 4.57 |
| Q of biquad 1, wide and narrow (design 1.178) |  | 1.142, 1.110 | 1.158, 1.126 | 1.127, 1.100 | 1.148, 1.110 |

At the same commit the trim bench gives Q2 of 4.79, 4.61 and 4.34 (wide) at tt, slow_cold and fast_hot. Over the
three corners and the four crossings Q2 therefore spans -9.7% to +4.1% of its tt value (wide), against the 2%
allocation, and Q1 stays within -2.1% and +0.5% of its tt value (1.152).

## What misses

Every figure holds at all four crossings, and the rail stays within its 1.5 V budget at ss_cold_low. The slow
crossings with passives low still hold Q2 near 5.0 and the fast and hot ones near 4.3, so the narrow-mode ripple at
ss_cold_low (0.96 dB) and ss_hot_low (0.93 dB) and the wide-mode ripple at ff_hot_lowv (0.90 dB) have the least
margin. On commit b77e042 ss_cold_low read 1.05 dB in
narrow mode. The RC pole 3% higher and Q1 lower, placed on the placement draw and the corners (Design failures,
Ripple under mismatch, attempt 5), brought it within the limit.

## Mixed resistor layers

Biquad 2's Q rests partly on the ratio of n+ diffusion to res_high_po, which the kit draws on independent variables
and signoff's res corner moves together. `make mixed-resistors` writes design copies of the netlists and of biquad
2's extraction with every diffusion length scaled by the two sheets' corner ratio (0.790 for diffusion low against
res_high_po high, 1.291 for the reverse) and runs the trim search at tt on each. On commit 3e978a8:

| Case | Q2, wide and narrow | Q1, wide and narrow | Ripple, wide and narrow (dB) | Word, wide and narrow |
|---|---|---|---|---|
| Diffusion low, res_high_po high | 3.94, 3.95 | 1.087, 1.055 | **1.37**, **1.38** | 19, 18 |
| Diffusion high, res_high_po low | 5.89, 5.95 | 1.213, 1.175 | **2.30**, **2.19** | 24, 23 |

Both cases miss the ripple limit. The three attempts at damping on one layer are in the design failure log (Rows
missed by the first cut), and the case stays open in `signoff/pending`.

## V2I load

`make v2i-load` runs the trim bench at tt with the V2I gate on each output at 225 and 275 fF (its width scaled at
L 0.15 um), while n1's replica stays at 250 fF (commit 3e978a8, biquad 2 extracted):

| V2I load per side (fF) | Ripple, wide and narrow (dB) | Q2, wide | Cutoff, wide (MHz) | Word, wide |
|---|---|---|---|---|
| 225 | 0.63, 0.71 | 4.80 | 279.7 | 23 |
| 275 | 0.71, 0.70 | 4.78 | 281.6 | 22 |
