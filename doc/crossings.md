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

The figures below are from the schematic netlists of the design before biquad 2 was simulated from its extraction
and before the gm loop took its rail amplifier. Since then every pole's capacitor array has been resized for the drawn
wiring (the tt word moved from 31 to 22) and the whole set has not been run again; only the common-mode ringing and
the start-up rows were rerun with the rail amplifier, and those figures are given below the table. Where a run
gives a figure in each mode, both are shown. The trim rows are at each mode's best word.

| Figure | Limit | ss_cold_low | ss_hot_low | ff_hot_lowv | ff_cold_high |
|---|---|---|---|---|---|
| vddf at word 32, wide and narrow (V) | at most 1.5 with ss and passives low | 1.497, 1.498 | 1.410, 1.412 | 1.202, 1.205 | 1.195, 1.195 |
| gm loop phase margin (deg) | at least 45 | 83.5, 77.0 | 85.1, 80.6 | 84.4, 82.2 | 79.5, 76.4 |
| gm loop error after start-up (%) | -5 to 5 | 0.09, 0.37 | 0.18, 0.45 | 0.85, 1.23 | 1.19, 1.44 |
| Biquad 2 output after the kick (mV) | at most 20 | 0 | 0 | 0 | 0 |
| Least node conductance (uS) | at least 0 | 15.7 | 33.8 | 85.1 | 27.4 |
| Common-mode ringing (%) | at most 10 | 8.9 | 7.1 | 6.4 | **13.3** |
| Best word, wide and narrow | 0 to 63 | 55, 56 | 50, 51 | 51, 52 | 20, 19 |
| Cutoff, wide (MHz) | 265.62 to 293.58 | 279.7 | 280.2 | 281.6 | 281.1 |
| Cutoff, narrow (MHz) | 132.81 to 146.79 | 140.2 | 141.0 | 140.8 | 141.2 |
| Ripple, wide (dB) | at most 1.0 | **1.11** | **1.15** | 0.87 | 0.82 |
| Ripple, narrow (dB) | at most 1.0 | **1.27** | **1.25** | 0.85 | 0.58 |
| Attenuation, wide (dB) | at least 40 | 48.7 | 48.7 | 47.7 | 48.1 |
| Attenuation, narrow (dB) | at least 40 | 48.5 | 48.3 | 47.5 | 47.7 |
| Q of biquad 2, wide and narrow (design 4.545) | | 4.97, 5.01 | 5.07, 5.05 | 4.42, 4.34 | 4.69, 4.64 |
| Passive pole over biquad 1's f0, wide and narrow (pole set 0.525) | | 0.512, 0.529 | 0.512, 0.530 | 0.505, 0.515 | 0.518, 0.551 |

The first circuit held vddf at 1.50, 1.41, 1.20 and 1.19 V at these crossings, so the larger replica leaves the lock
where it was. At ss_cold_low the rail is within 3 mV of its 1.5 V budget, with the pass gate still at about 0.47 V.

## What misses

- Ripple at both ss crossings with passives low, 1.11 and 1.15 dB in wide mode and 1.27 and 1.25 dB in narrow mode.
  Biquad 2's Q sits at 4.97 to 5.07 there against 4.87 at tt and 4.545 by design, and the passive pole sits 2.5%
  low against biquad 1 in wide mode. The damping's drift against the drains leaves these two conditions high (design
  review, Q of the biquads over the corners).
- The passive pole against biquad 1 differs between the modes at the same rail (-1.3% wide and +5.0% narrow against
  the pole set at ff_cold_high). The gm loop sets both modes alike, and its lock moves by at most 0.8% against tt
  over these conditions (see the mismatch notes), so this follows the RC pole's mode switch. It has not cost a
  ripple row at the ff crossings.
- Common-mode ringing at ff_cold_high, 13.3% on n1 of biquad 1 in wide mode (10.7% in narrow mode), as at tt and
  slow_cold, where vddf's answer to the change of cell current gives the overshoot. With the rail amplifier in the
  gm loop it reads 0.68% (`signoff sim signoff/crossings.toml cm_step --corner ff_cold_high --samples 0`, schematic),
  and start-up reads 0 mV of kick with a loop error of -0.79% at ss_cold_low and +0.65% at ff_cold_high.

The gm loop meets its own rows at all four crossings, and biquad 2 starts cleanly at each.

## How the figures were made

`make crossings JOBS=3` runs 20 `signoff sim` runs of `signoff/crossings.toml` with `--samples 0`, one output folder
each under `build/sim/crossings/`, three at a time, and prints each run's summary line. The target keeps going past
a missed row (the common-mode run at ff_cold_high) and keeps its log. Biquad 2's own node conductance at the
crossings, on its extraction, was run from a configuration outside the project that includes
`signoff/biquad2.toml` and adds these corners: 16.2, 34.3, 86.4 and 26.6 uS.
