# Mismatch

## gm tuning loop

The loop sets vddf until gm of a replica inverter pair times a res_high_po reference equals its design ratio. Each
side of the replica is 32 unit inverters drawn as fingers of the unit's width, and its input sits about 57 mV
above (refp) or below (refn) its own trip point. Each output drives two reference resistors in series back to its
input, and each reference resistor is 16 parallel instances of the signal resistors' width (121 ohm). The
error amplifier compares the two midpoints. At lock the cells carry 0.275 mS per unit at tt and vddf sits at
1.304 V in the tune_loop bench, as it did before the replica grew.

Mismatch moves the lock through three terms:

- The trip offset between the two replica sides is read against the 114 mV between refp and refn. One unit's trip
  offset is about 5 mV at one sigma, so 32 units a side leave about 1.1% of gm.
- The error amplifier's input offset is read against the same 114 mV. The W 320 / L 4 pair and the W 64 / L 3 mirror
  leave about 0.35% of gm, most of it from the mirror, whose area is held down by its pole.
- The reference resistors, 16 instances in each of four places, leave less than 0.1%.

The first circuit had two units a side and a smaller amplifier, and 8 fixed-seed samples at tt spread vddf from
1.277 to 1.331 V, about 5% of gm at one sigma.

### Why the drive stays at 57 mV

A larger drive would cut the first two terms in proportion, but the unit's nMOS runs in moderate inversion, with
77 to 175 mV of overdrive over the corners and crossings. Its large-signal gm then departs from the small-signal gm
that sets the filter's poles, by an amount that changes from corner to corner. The table gives the large-signal gm
of eight units at each condition's lock rail, with each output held where the reference resistors put it, against
its small-signal value and relative to tt (`python3 -m docalf.gmid drive`, after `make gmid`; transistor DC sweeps
on the rails from the gm/ID tables).

| Condition | 57 mV (%) | 80 mV (%) | 100 mV (%) | 150 mV (%) |
|---|---|---|---|---|
| tt | +0.00 | +0.00 | +0.00 | +0.00 |
| slow_cold | +0.63 | +1.22 | +1.87 | +3.93 |
| fast_hot | -0.72 | -1.45 | -2.29 | -5.21 |
| ss_cold_low | -0.24 | -0.45 | -0.66 | -1.13 |
| ss_hot_low | -0.50 | -1.01 | -1.61 | -3.60 |
| ff_hot_lowv | -0.72 | -1.45 | -2.29 | -5.21 |
| ff_cold_high | +0.81 | +1.54 | +2.30 | +4.41 |

At 57 mV the lock already moves by -0.7% to +0.8% against tt, which the first circuit had too. At 100 mV it would
move by up to 2.3%, more than the whole loop allocation, so the drive was kept and the replica made larger. The
rails at fast_hot and ff_hot_lowv are the same, because the tables do not depend on vdd.

### Results

Thirty fixed-seed mismatch samples at tt on the schematic, made by the commands of `make tune-mismatch JOBS=2`,
which runs the startup
bench and the tune_loop bench with `--samples 30`, the tune_loop bench once without mismatch, and
`python3 -m docalf.mismatch`, which printed the table below. The filter on vddf was the schematic in the tree at
the time of the run (word 32 in the tune_loop bench).

| Sample | loop error wide (%) | vddf wide (V) | gm error wide (%) | loop error narrow (%) | vddf narrow (V) | gm error narrow (%) |
|---|---|---|---|---|---|---|
| 1 | +0.40 | 1.2997 | -1.23 | +0.89 | 1.3006 | -1.24 |
| 2 | +0.95 | 1.3038 | +0.04 | +1.51 | 1.3047 | +0.04 |
| 3 | +0.68 | 1.3047 | +0.35 | +1.59 | 1.3057 | +0.35 |
| 4 | +0.30 | 1.3045 | +0.29 | +1.10 | 1.3055 | +0.29 |
| 5 | +0.61 | 1.3003 | -1.04 | +1.05 | 1.3012 | -1.05 |
| 6 | +0.52 | 1.3089 | +1.67 | +0.87 | 1.3099 | +1.68 |
| 7 | +0.22 | 1.3007 | -0.92 | +1.71 | 1.3016 | -0.93 |
| 8 | +0.76 | 1.3077 | +1.29 | +0.98 | 1.3087 | +1.30 |
| 9 | +0.43 | 1.3056 | +0.62 | +1.00 | 1.3065 | +0.62 |
| 10 | +0.72 | 1.3025 | -0.36 | +0.76 | 1.3034 | -0.36 |
| 11 | +1.07 | 1.3057 | +0.67 | +0.62 | 1.3067 | +0.67 |
| 12 | +0.41 | 1.3041 | +0.15 | +0.92 | 1.3050 | +0.15 |
| 13 | +0.03 | 1.2978 | -1.83 | +1.01 | 1.2987 | -1.84 |
| 14 | +1.19 | 1.2994 | -1.34 | +0.06 | 1.3003 | -1.35 |
| 15 | +0.82 | 1.3022 | -0.46 | +0.74 | 1.3031 | -0.46 |
| 16 | +0.44 | 1.3099 | +1.98 | +0.89 | 1.3109 | +1.99 |
| 17 | +0.76 | 1.3044 | +0.23 | +1.30 | 1.3053 | +0.24 |
| 18 | +0.31 | 1.3111 | +2.36 | +1.14 | 1.3121 | +2.38 |
| 19 | -0.13 | 1.3019 | -0.54 | +0.35 | 1.3028 | -0.55 |
| 20 | +0.51 | 1.3044 | +0.26 | +1.39 | 1.3054 | +0.26 |
| 21 | +0.62 | 1.2986 | -1.59 | +1.00 | 1.2994 | -1.60 |
| 22 | +0.55 | 1.2976 | -1.91 | +0.88 | 1.2984 | -1.92 |
| 23 | -0.05 | 1.3095 | +1.85 | +0.92 | 1.3104 | +1.86 |
| 24 | -0.03 | 1.3046 | +0.32 | +0.40 | 1.3056 | +0.32 |
| 25 | +0.86 | 1.3025 | -0.36 | +0.93 | 1.3034 | -0.36 |
| 26 | +1.26 | 1.3056 | +0.62 | +1.09 | 1.3065 | +0.63 |
| 27 | +0.58 | 1.3022 | -0.43 | +1.03 | 1.3031 | -0.44 |
| 28 | +0.38 | 1.3089 | +1.65 | +1.06 | 1.3098 | +1.66 |
| 29 | +0.54 | 1.3035 | -0.03 | +0.74 | 1.3045 | -0.03 |
| 30 | +0.95 | 1.2966 | -2.22 | +0.96 | 1.2975 | -2.23 |
| mean | +0.56 | 1.3036 | +0.00 | +0.96 | 1.3045 | +0.00 |
| sigma | +0.35 | 0.0038 | +1.21 | +0.34 | 0.0039 | +1.22 |
| mean - 3 sigma | -0.50 | 1.2921 | -3.62 | -0.07 | 1.2930 | -3.65 |
| mean + 3 sigma | +1.61 | 1.3151 | +3.63 | +2.00 | 1.3161 | +3.65 |

Nominal vddf 1.3036 V (wide), 1.3045 V (narrow); gm against vddf 0.315 %/mV.

The gm error is 1.21% at one sigma in wide mode and 1.22% in narrow mode, so its 3 sigma is 3.6% (the first
circuit's was about 15%), and the largest sample is 2.4%. The start-up rows hold on every sample: the loop error
stays between -0.13% and +1.71%, and biquad 2's output after the kick stays at or below 15.6 mV (limit 20 mV). The
phase margin spread from 75.1 to 79.9 degrees over the samples.

### What the figures mean

The startup bench's loop error, (sensep - sensen)/(refp - refn), is what the loop itself nulls, so under mismatch
it shows only the amplifier's offset and its finite gain. The replica's trip offsets and the reference's mismatch
shift the lock without showing there. The gm error is therefore taken from vddf at word 32 in the tune_loop bench,
against the same bench without mismatch, through gm's slope against vddf at tt (0.315 %/mV in the unit inverter's
table from `make inverter`). It is the error of the filter's cells, whose own mismatch averages over many units,
against the reference.

The target of 1.5% at 3 sigma is not met. At 57 mV of drive it needs the replica term near 0.4% and the amplifier's
below 0.3%, which takes about 250 units a side. Every unit added to each side costs about 45 uA from vddf at tt (two
units' current and the drive through the string). The 32 units a side already cost 2.4 mW: the power bench at tt
gives 14.1 mW in wide mode, against 11.8 mW with the first circuit's loop in the same filter (`signoff sim
signoff/docalf.toml power --corner tt`, schematic, and the same bench with the first loop's netlist swapped in).

## Biquads

Q of each biquad is set by the difference of its damping and the net conductance of its nodes. The diode and
cross-coupled inverters carry 0.37 and 0.40 of gm per cell and cancel each other and the drains to within about 1%
of gm, so their random mismatch moves Q directly, while the RC pole moves with the gm loop and its own resistor and
capacitor. Each sample's section fit keeps the two apart.

The figures below come from one run of the trim bench on 10 fixed-seed mismatch samples at tt, on the schematic
(`signoff sim signoff/docalf.toml trim --corner tt --samples 10 -j 3`). At the time of that run the bench's own
section fit refused biquad 2 on four samples, because the fit's far third pole landed in the right half-plane, so the
table applies the bench's word rule to each sample's stored responses and fits each section's response with a
second-order fit (two poles and two zeros, real coefficients) from half to one and a half times its nominal f0. The
bench's fit has since been mended, and the whole sign-off run (`signoff run signoff/docalf.toml`) gave the same
ripple on the same 10 samples: 0.59 to 1.22 dB in wide mode and 0.78 to 1.29 dB in narrow mode.

| Sample | Word | Ripple (dB) | RC pole (MHz) | f0 biquad 1 (MHz) | Q1 | f0 biquad 2 (MHz) | Q2 | Ripple narrow (dB) | Q2 narrow |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 30 | 0.59 | 96.7 | 182.3 | 1.204 | 269.3 | 4.69 | 0.95 | 4.75 |
| 2 | 31 | 0.77 | 95.0 | 183.8 | 1.160 | 270.4 | 4.69 | 0.95 | 4.99 |
| 3 | 31 | 1.02 | 95.1 | 183.5 | 1.174 | 269.6 | 5.06 | 1.29 | 5.14 |
| 4 | 31 | 0.63 | 95.3 | 184.4 | 1.184 | 271.0 | 4.75 | 0.78 | 4.71 |
| 5 | 30 | 0.67 | 96.2 | 183.6 | 1.185 | 271.5 | 4.82 | 0.81 | 4.51 |
| 6 | 33 | 0.82 | 92.8 | 181.0 | 1.195 | 268.8 | 5.00 | 0.90 | 5.02 |
| 7 | 31 | 0.87 | 95.4 | 182.5 | 1.199 | 268.8 | 4.90 | 0.98 | 4.88 |
| 8 | 32 | 0.70 | 94.0 | 182.4 | 1.204 | 269.1 | 4.84 | 0.81 | 4.81 |
| 9 | 32 | 0.93 | 94.3 | 182.1 | 1.176 | 268.5 | 5.03 | 1.10 | 5.12 |
| 10 | 31 | 1.22 | 95.1 | 183.8 | 1.208 | 267.4 | 4.95 | 0.96 | 4.77 |

Over the 10 samples (wide mode, one sigma):

- Q2 4.87 with a spread of 2.8% (4.0% in narrow mode, where half of every cell is off), Q1 1.19 with 1.3%,
- the RC pole against biquad 1 1.0%, and biquad 2 against biquad 1 0.5%,
- the best word 30 to 33 in both modes.

Q2 is the term that matters. Its spread is larger than the 2% allowed for Q over the corners, and samples 3 and 10
(wide) and 3 and 9 (narrow) exceed 1.0 dB of ripple, with 1.22 and 1.29 dB at worst. Q2 sits 7% above design at tt
so that fast_hot meets the ripple limit, and the samples with the highest Q2 are the ones that fail. An earlier
netlist with Q2 at 4.78 (narrower mode switches in biquad 2) gave one wide sample of 1.05 dB and none in narrow
mode. The control inverters are the short
unit, for the node capacitance reasons given in the design review (Q of the biquads over the corners), so the route
to a smaller spread is more gate area in those inverters at the same gm, which costs node capacitance, or fewer of
them, which raises the common-mode loop gain.
