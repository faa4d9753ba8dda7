# Crossing corners

The sign-off corners put slow transistors with high passives at 1.71 V and 0 C, and fast transistors with low
passives at 1.89 V and 85 C. The specification's ranges also allow the crossings below, where transistors and
passives pull the other way, or where temperature and supply do. They are kept out of CI and run by `make crossings`
(each block's shortest bench and the trim search, one `signoff sim` at each crossing) from `signoff/crossings.toml`,
which includes `signoff/docalf.toml` and adds these corners.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | 0 | low |
| ss_hot_low | ss | 1.71 | 85 | low |
| ff_hot_lowv | ff | 1.71 | 85 | low |
| ff_cold_high | ff | 1.89 | 0 | high |

## Results

The figures below are from the schematic netlists in the tree at the time of the run, with the gm tuning loop of
`doc/mismatch.md` and the biquads as they stood then, so the biquad rows will move as the biquads are retuned. Where
a run gives a figure in each mode, both are shown. The trim rows are at each mode's best word.

| Figure | Limit | ss_cold_low | ss_hot_low | ff_hot_lowv | ff_cold_high |
|---|---|---|---|---|---|
| vddf at word 32, wide and narrow (V) | at most 1.5 with ss and passives low | 1.497, 1.498 | 1.410, 1.412 | 1.202, 1.205 | 1.195, 1.195 |
| gm loop phase margin (deg) | at least 45 | 77.0, 83.4 | 80.6, 85.1 | 82.2, 84.4 | 76.4, 79.5 |
| gm loop error after start-up (%) | -5 to 5 | 0.09, 0.37 | 0.18, 0.45 | 0.85, 1.23 | 1.19, 1.44 |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | 0 |
| Least node conductance (uS) | at least 0 | 15.6 | 33.7 | 85.1 | 27.4 |
| Common-mode ringing (%) | at most 10 | 9.0 | 7.1 | 6.4 | **13.3** |
| Best word, wide and narrow | 0 to 63 | 56, 56 | 51, 52 | 51, 52 | 20, 19 |
| Cutoff, wide (MHz) | 265.62 to 293.58 | 279.6 | 279.7 | 281.6 | 281.1 |
| Cutoff, narrow (MHz) | 132.81 to 146.79 | 140.4 | 140.1 | 140.8 | 141.2 |
| Ripple, wide (dB) | at most 1.0 | **1.75** | **1.73** | 0.87 | 0.82 |
| Ripple, narrow (dB) | at most 1.0 | **1.03** | **1.11** | 0.85 | 0.58 |
| Attenuation, wide (dB) | at least 40 | 49.1 | 49.2 | 47.7 | 48.1 |
| Attenuation, narrow (dB) | at least 40 | 48.4 | 48.7 | 47.5 | 47.7 |
| Q of biquad 2, wide and narrow (design 4.545) | | 5.45, 4.92 | 5.50, 5.05 | 4.42, 4.34 | 4.69, 4.64 |
| Passive pole over biquad 1's f0, wide and narrow (pole set 0.525) | | 0.512, 0.529 | 0.512, 0.530 | 0.505, 0.515 | 0.518, 0.551 |

The first circuit held vddf at 1.50, 1.41, 1.20 and 1.19 V at these crossings, so the larger replica leaves the lock
where it was. At ss_cold_low the rail is within 3 mV of its 1.5 V budget, with the pass gate still at about 0.47 V.

## What misses

- Wide-mode ripple at both ss crossings, and narrow-mode ripple just over the limit there. Biquad 2's Q rises to 5.45
  and 5.50 in wide mode against 4.545, which alone accounts for most of it.
- The passive pole against biquad 1 is off by -3.7% to +4.9% at the crossings, and by different amounts in the two
  modes at the same rail (-1.2% wide and +4.9% narrow at ff_cold_high). The gm loop sets both modes alike, and its
  lock moves by at most 0.8% against tt over these conditions (`doc/mismatch.md`), so most of this follows the RC
  pole's mode switch. It has not yet cost a ripple row at the ff crossings.
- Common-mode ringing at ff_cold_high, 13.3% on n1 of biquad 1 in wide mode (10.7% in narrow mode). The same bench
  at tt on the same schematic gives 12.6% with this gm loop and 13.4% with the first circuit's loop in its place, so
  the larger replica did not raise it.

The gm loop meets its own rows at all four crossings.

## How the figures were made

`make crossings JOBS=2` runs 20 `signoff sim` runs of `signoff/crossings.toml`, one output folder each under
`build/sim/crossings/`, two at a time. The runs at ss_cold_low and ss_hot_low were made before the target passed
`--samples 0`, and their trim runs went on into the trim bench's 10 mismatch samples. Those runs were stopped there,
and their trim figures come from the completed run without mismatch (`command.log` of the trim bench). The common-mode
run at ff_cold_high stopped the target on its missed row, and its log was kept by hand, as the target now does. Every
other figure is the summary line of its own run.
