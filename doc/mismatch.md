# Mismatch

## gm tuning loop

The loop sets vddf until gm of a replica inverter pair times a res_high_po reference equals its design ratio. Each
side of the replica is 32 unit inverters drawn as fingers of the unit's width, and its input sits about 57 mV
above (refp) or below (refn) its own trip point. Each output drives two reference resistors in series back to its
input, and each reference resistor is 16 parallel instances of the signal resistors' width (121 ohm). The
error amplifier compares the two midpoints. At lock the cells carry 0.275 mS per unit at tt and vddf sits at
1.302 V in the tune_loop bench. The amplifier's output sets the reference of a local rail loop, which holds half of
vddf at it (see the gmtune netlist).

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

Thirty fixed-seed mismatch samples at tt on commit 3e978a8, made by the commands of `make tune-mismatch JOBS=8`,
which runs the startup bench and the tune_loop bench with `--samples 30`, the tune_loop bench once without
mismatch, and `python3 -m docalf.mismatch`, which printed the table below. The filter on vddf is biquad 2 from its
C-only extraction and the other blocks from their schematics (word 32 in the tune_loop bench).

| Sample | loop error wide (%) | vddf wide (V) | gm error wide (%) | loop error narrow (%) | vddf narrow (V) | gm error narrow (%) |
|---|---|---|---|---|---|---|
| 1 | +0.21 | 1.2995 | -0.62 | -0.18 | 1.2996 | -0.62 |
| 2 | -0.34 | 1.3048 | +1.07 | +0.34 | 1.3050 | +1.07 |
| 3 | -0.11 | 1.3017 | +0.07 | +0.03 | 1.3018 | +0.07 |
| 4 | +0.28 | 1.3025 | +0.34 | +0.40 | 1.3026 | +0.34 |
| 5 | -0.04 | 1.2999 | -0.49 | -0.39 | 1.3000 | -0.49 |
| 6 | +0.05 | 1.3058 | +1.36 | +0.19 | 1.3059 | +1.36 |
| 7 | +0.40 | 1.2979 | -1.12 | -0.38 | 1.2980 | -1.12 |
| 8 | -0.14 | 1.3061 | +1.47 | +0.12 | 1.3062 | +1.47 |
| 9 | +0.12 | 1.3001 | -0.43 | -0.04 | 1.3002 | -0.43 |
| 10 | -0.15 | 1.3011 | -0.11 | -0.69 | 1.3012 | -0.11 |
| 11 | -0.48 | 1.3026 | +0.36 | -0.27 | 1.3027 | +0.36 |
| 12 | +0.17 | 1.3024 | +0.29 | +0.01 | 1.3025 | +0.28 |
| 13 | +0.55 | 1.2992 | -0.72 | +0.19 | 1.2993 | -0.72 |
| 14 | -0.64 | 1.2990 | -0.76 | -0.27 | 1.2991 | -0.77 |
| 15 | -0.27 | 1.2981 | -1.06 | +0.58 | 1.2982 | -1.06 |
| 16 | +0.16 | 1.3047 | +1.02 | -0.36 | 1.3048 | +1.02 |
| 17 | -0.18 | 1.3015 | +0.03 | +0.09 | 1.3017 | +0.03 |
| 18 | +0.27 | 1.3063 | +1.52 | +0.05 | 1.3064 | +1.52 |
| 19 | +0.73 | 1.2981 | -1.05 | -0.12 | 1.2982 | -1.05 |
| 20 | +0.07 | 1.3034 | +0.62 | -0.28 | 1.3035 | +0.62 |
| 21 | -0.06 | 1.2957 | -1.80 | +0.07 | 1.2958 | -1.81 |
| 22 | +0.03 | 1.2987 | -0.86 | -0.26 | 1.2988 | -0.86 |
| 23 | +0.64 | 1.3079 | +2.05 | +0.54 | 1.3081 | +2.04 |
| 24 | +0.61 | 1.2992 | -0.71 | -0.32 | 1.2993 | -0.71 |
| 25 | -0.23 | 1.3041 | +0.84 | +0.16 | 1.3042 | +0.84 |
| 26 | -0.64 | 1.3039 | +0.76 | +0.34 | 1.3040 | +0.76 |
| 27 | +0.02 | 1.2997 | -0.54 | -0.14 | 1.2998 | -0.54 |
| 28 | +0.15 | 1.3067 | +1.66 | +0.07 | 1.3069 | +1.66 |
| 29 | +0.00 | 1.2975 | -1.23 | -0.40 | 1.2976 | -1.24 |
| 30 | -0.35 | 1.2964 | -1.58 | +0.10 | 1.2965 | -1.59 |
| mean | +0.03 | 1.3015 | +0.01 | -0.03 | 1.3016 | +0.01 |
| sigma | +0.35 | 0.0033 | +1.04 | +0.30 | 0.0033 | +1.05 |
| mean - 3 sigma | -1.02 | 1.2915 | -3.12 | -0.94 | 1.2916 | -3.13 |
| mean + 3 sigma | +1.07 | 1.3114 | +3.15 | +0.88 | 1.3116 | +3.15 |

Nominal vddf 1.3014 V (wide), 1.3016 V (narrow); gm against vddf 0.315 %/mV.

The gm error is 1.05% at one sigma in both modes, so its 3 sigma is 3.1% (the first circuit's was about 15%), and
the largest sample is 2.1%. The start-up rows hold on every sample: the loop error stays between -0.69% and +0.73%,
and biquad 2's output after the kick stays at or below 15.1 mV (limit 20 mV). The gm loop's phase margin spreads
from 78.2 to 79.5 degrees over the samples and the rail loop's from 64.9 to 80.8 degrees. The run before the rail
loop was sped up to 60 MHz gave the same gm error to 0.01%. The run before the rail amplifier went in, with the pass gate driven by the error
amplifier itself, gave 1.21% at one sigma (3.6% at 3 sigma), a loop error from -0.13% to +1.71% and up to 15.6 mV
after the kick. The replica and the error amplifier are the same in both. The mean loop error fell because the
amplifier's output now sits at half of vddf, nearer its mirror's level than the pass gate was, and the cause of the
smaller spread was not traced.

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
gives 14.2 mW in wide mode, against 11.8 mW with the first circuit's loop in the same filter (`signoff sim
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

### Pole placement against Q2

Q2 runs from 4.35 (fast_hot, narrow mode) to 5.14 (sample 3, narrow mode), a wider window than the ripple limit
allows around one pole set. The RC pole and biquad 1 can take up part of it. Each trim sample keeps every section's
response at every word, so a shift of a section can be tried on the stored responses with the bench's word rule
before it is simulated. Against the pole set of the table above, a placement with the RC pole 7.9% higher and biquad 1 2.6%
lower in wide mode, and 0.4% higher and 1.2% lower in narrow mode, with Q1 3.4% higher there. The same 10 samples
then read as follows (`signoff sim` of the trim bench with `--samples 10` at tt on that biquad 1 and RC pole,
schematic):

| Sample | Word | Ripple (dB) | RC pole (MHz) | f0 biquad 1 (MHz) | Q1 | f0 biquad 2 (MHz) | Q2 | Ripple narrow (dB) | Q2 narrow |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 30 | 0.83 | 104.3 | 177.5 | 1.195 | 269.3 | 4.69 | 0.86 | 4.75 |
| 2 | 31 | 0.80 | 102.5 | 179.0 | 1.153 | 270.5 | 4.69 | 0.83 | 4.99 |
| 3 | 31 | 0.93 | 102.6 | 178.7 | 1.167 | 269.6 | 5.06 | 1.17 | 5.14 |
| 4 | 31 | 0.76 | 102.9 | 179.5 | 1.176 | 271.0 | 4.75 | 0.81 | 4.71 |
| 5 | 30 | 0.83 | 103.8 | 178.7 | 1.177 | 271.5 | 4.82 | 0.86 | 4.51 |
| 6 | 33 | 0.87 | 100.1 | 176.3 | 1.188 | 268.8 | 5.00 | 0.78 | 5.02 |
| 7 | 31 | 0.74 | 102.9 | 177.7 | 1.190 | 268.7 | 4.90 | 0.88 | 4.89 |
| 8 | 32 | 0.80 | 101.5 | 177.6 | 1.196 | 269.1 | 4.84 | 0.73 | 4.81 |
| 9 | 32 | 0.88 | 101.8 | 177.4 | 1.168 | 268.5 | 5.03 | 0.97 | 5.12 |
| 10 | 31 | 0.96 | 102.6 | 179.0 | 1.199 | 267.4 | 4.95 | 0.86 | 4.77 |

Every wide sample is within 1.0 dB. In narrow mode sample 3 is not, because a placement that lowers it raises
fast_hot by as much, and fast_hot already reads 0.93 dB in narrow mode and 0.96 dB in wide mode. Biquad 2's columns
are the same as before, because nothing in it changed, and its Q spread (2.8% at one sigma in wide mode, 4.0% in
narrow mode) is what the narrow row still needs reduced.

This placement was made with biquad 2's schematic and is not kept. With biquad 2 from its extraction and every
array resized for its drawn wiring, it read 0.98 dB at tt, 1.53 dB at slow_cold and 1.04 dB at fast_hot in wide
mode, so biquad 1 and the RC pole keep the pole set of the first table. On that pole set, with biquad 2 extracted,
the whole run's 10 samples read 0.56 to 0.96 dB in wide mode and 0.58 to 1.20 dB in narrow mode (four samples above
1.0 dB), at words 20 to 22 (`signoff run signoff/docalf.toml`).

## Output offset

### One draw for both modes

The offset bench holds one filter and reads both modes on its devices in one transient: wide mode from the start,
read at 1.3 to 1.5 us, then the narrow pin raised at 1.5 us and narrow mode read at 2.8 to 3.0 us. Both rows
therefore come from the same 30 draws. Reads 0.3 us earlier in each mode differ by at most 0.2 uV, so both are
settled. An earlier bench held one filter a mode, so its two rows read different devices (design review, finding
24); its narrow row read -23.6 to 24.1 mV on the second filter's draw.

Runs of the offset bench at tt, 30 fixed-seed samples, biquad 2 extracted (`signoff sim signoff/docalf.toml offset
--corner tt --samples 30`, and the same with `--seed 7` for the second draw):

| Draw | Wide, mean and 3 sigma (mV) | Narrow, mean and 3 sigma (mV) | Wide sigma | Narrow sigma |
|---|---|---|---|---|
| Configuration's | -10.2 to 11.1 | -14.0 to 15.2 | 3.54 | 4.88 |
| Second, `--seed 7` | -11.9 to 13.7 | -18.0 to 19.2 | 4.27 | 6.21 |

On the same devices narrow mode gives 1.38 and 1.45 times the wide sigma, as the half of each cell that stays on
predicts, with a correlation of 0.7 between the modes.

These runs were on commit 280090e, whose merged extraction listed biquad 2's devices in Magic's order. With the MOS
capacitors shortened, biquad 2 redrawn and its devices listed in the order of their nets (so that a redraw of the
same circuit keeps each device's draw), the same seeds deal other values to biquad 2's devices, and the offset reads
(commit 7026ef3, the whole run `signoff run signoff/docalf.toml` for the configuration's draw and the command above
with `--seed 7`):

| Draw | Wide, mean and 3 sigma (mV) | Narrow, mean and 3 sigma (mV) | Wide sigma | Narrow sigma | Samples beyond 15 mV |
|---|---|---|---|---|---|
| Configuration's | -13.4 to 12.9 | **-15.1** to 14.9 | 4.39 | 5.00 | none |
| Second, `--seed 7` | -10.4 to 11.7 | -14.6 to 14.2 | 3.69 | 4.80 | none |

The wide row holds on both draws and the narrow row holds on the second draw only. Commit 3e978a8, with the rail loop
at 60 MHz, reads the same figures to 0.01 mV on both draws.

### Each cell's part

A design copy of the netlists gives every nauta instance a mismatch scale: mult = 1e8 on one cell's devices removes
its draw and leaves every other device's draw in place. The output offset is linear in the draws, so one run a cell,
subtracted sample by sample from the run with every draw in place, gives that cell's part of each sample. The table
is from such runs of a copy of the offset bench that also reads biquad 1's output (schematic throughout, so that
biquad 2's cells can take the scale; 30 samples at tt, configuration's draw; the copies are not kept). Sigma in mV:

| Part | Wide | Narrow |
|---|---|---|
| Biquad 1, gm1 | 1.93 | 2.70 |
| Biquad 1, gm2 (damping) | 1.62 | 2.65 |
| Biquad 1, gm3 | 1.67 | 1.96 |
| Biquad 1, gm4 | 1.81 | 2.46 |
| Biquad 2, gm1 | 1.36 | 2.12 |
| Biquad 2, gm2 (damping) | 0.17 | 0.30 |
| Biquad 2, gm3 | 0.42 | 0.46 |
| Biquad 2, gm4 | 1.21 | 2.15 |
| Everything else (RC pole, gm loop, mode buffer, switches, loads) | 0.10 | 0.24 |
| Biquad 1's output | 3.28 | 4.24 |
| Biquad 2's own part (output less biquad 1's) | 1.62 | 2.92 |
| Filter output | 3.28 | 4.84 |

The cells' variances add to 15.9 mV² (wide) and 33.6 mV² (narrow). Independent draws add so on average, so the
expected sigma of the design is 4.0 mV (wide) and 5.8 mV (narrow), and 3 sigma is 12.0 and 17.4 mV. This draw's own
sums, 3.28 and 4.84 mV, are lower because its cells' parts happen to partly cancel; the second draw (6.21 mV) lies
on the other side. The narrow row is therefore missed by the design, not by one draw: it misses on both draws (15.2
and 19.2 mV), and the expected figure is 17.4 mV. Biquad 1's four cells carry 24.2 of the 33.6 mV² in narrow mode.

### Bound

Every cell is built from the gm loop's replica unit (nMOS W 2 L 0.35, pMOS W 4 L 0.5, low VT). At the trip point,
with the tuned rail at tt, one unit has 0.277 mS, 13.2 fF of gate load and 5.02 mV of input offset sigma (kit
matching constants 5.46 and 10.89 mV um for the low-VT nMOS and pMOS). A cell of n units has 5.02/sqrt(n) mV, so at
this unit a cell's offset variance falls only as the inverse of its units, which is its gate area and its current
alike. The filter draws about 0.093 mW a unit (from the change of supply power when biquad 1's gm2 went from 12.7 to
4.7 units in a design copy, 0.74 mW).

- Area at the same gm needs a longer channel. A unit of nMOS W 2.6 L 0.5 and pMOS W 9.4 L 0.7 trips at the replica's
  point at tt and halves the variance at equal gm, for 2.23 times the gate load. It does not track the replica over
  the corners: its trip moves -6 mV at slow_cold and +12 mV at fast_hot against the replica's, and its gm +0.6% and
  +1.1%. Biquad 1's nodes multiply a trip error into common mode, and biquad 2 multiplies it again, so with gm1 and
  gm4 on such a unit the output common mode moved by 94 mV at fast_hot and Q2 fell to 3.6. Of the units tried (nMOS L
  0.35 to 0.7, pMOS L 0.4 to 1.0), those that keep the nMOS at L 0.35 and lengthen only the pMOS hold their trip
  within 1 mV over the corners while it sits 10 to 25 mV below the replica's; widened to trip with the replica, they
  move by 4 to 7 mV, and their gm moves 2 to 4.5% against the replica's. Longer units also move more capacitance over
  the corners (gate load -15% and +15% at slow_cold and fast_hot, against -11% and +9% for the replica's unit and +14%
  and -13% for MIM), so a node must keep its share of MIM. Runs and figures: design failure log, offset attempts 4 to
  6.
- Damping without offset removes only what the common-mode loop does not need. gm2 of biquad 1 is also n1's
  common-mode load: with none, n1's common-mode resistance rises from 100 to 370 ohm, and with 4.7 units it is 190
  ohm and the common-mode step rings by 15.3% at slow_cold against 10%. It needs about 8 of its 12.7 units for
  that (8.5%), so res_high_po can take its differential part while its 7.0 mV² in narrow mode falls only to about
  4.4, and 2.6 of the 33.6 mV² leave. Design failure log, offset attempt 7.
- Impedance scaling is the remaining lever. The specification's 20 mW leaves 1.74 mW over the present 18.26 mW,
  which scales biquad 1 (6.1 mW) by 1.29: narrow mode's expected variance becomes 24.2/1.29 + 9.4 = 28.2 mV², or
  15.9 mV at 3 sigma, and with gm2's differential part on res_high_po as above about 15.4 mV. The plan's 12 mV needs
  16 mV², which biquad 2's 9.4 mV² and biquad 1's 24.2 reach only with both biquads scaled by about 2.1, some 16 mW
  more.

The narrow row's 15 mV therefore lies just beyond what 20 mW holds with the replica's unit, and the plan's 12 mV
budget is out of reach within the specification's power; both stay pending with these figures. The wide row is met
on both draws, and its expected 3 sigma is 12.0 mV. The bound covers the cells alone: a DC loop around the filter,
whose own offset would replace theirs, would take away the unity DC gain that the specification sets for the
biquads, is not one of the plan's means for the offset budget (damping without offset, device area and impedance
scaling), and has not been tried.

## Q of biquad 2 under mismatch

Q2 is set by the small net conductance of n1 and n2, which is the damping less the difference between each cell's diode
and cross-coupled inverters (the control inverters), plus the drains. A threshold shift in one control device moves that
difference by a share of a unit's gm, which is large against the net. We split the spread by device group with a light
bench that runs the whole filter as the trim bench builds it, at word 21 in both modes (the tt words), and fits
biquad 2's section with the trim bench's own fit. On three samples of the configuration's draw (`signoff sim
signoff/docalf.toml trim --corner tt --samples 3 -j 3`) it gives the trim bench's Q2 exactly where the best word is 21,
and within 0.3% where it is 20 or 22.

A group is kept alone by setting `mult=1e8` on every other device, in design copies of the extracted biquad 2, of the
other blocks' schematics and of the bench's DAC resistors and V2I loads. In the kit `mult` enters only the mismatch
terms of the MOSFETs, res_high_po and the MIM capacitor, so the circuit and the order of the draws are unchanged. n+
diffusion draws no mismatch. With every device set this way, Q2 moved by 0.003%. The extracted devices are mapped to
groups by their drawn nets. A device whose source or drain is a cell's inner rail (`xn1_xgm1_vssa` and the like) belongs
to that cell, every device on `xn1_xgm2_*` belongs to gm2, and in gm1, gm3 and gm4 a device is a control inverter when
its gate is on the cell's own output pair and a main inverter when its gate is on the cell's input pair. Headers,
footers and dummies (drain, gate and source on one net) go with the switches.

| Devices that draw | Devices | Wide, default | Narrow, default | Wide, seed 7 | Narrow, seed 7 |
|---|---|---|---|---|---|
| All | | 3.36 | 4.68 | 4.61 | 6.13 |
| Control inverters of gm1, gm3, gm4 | 48 | 3.31 | 4.53 | 4.55 | 6.31 |
| Main inverters of gm1, gm3, gm4 | 24 | 0.29 | 0.38 | 0.38 | 0.42 |
| gm2, every device | 36 | 0.45 | 0.69 | 0.35 | 0.50 |
| Switches, damping resistors, arrays, mode bits, V2I replica, headers, footers, dummies | 116 | 0.06 | 0.01 | 0.05 | 0.01 |
| Everything outside biquad 2 | | 1.03 | 0.88 | 1.14 | 1.00 |
| Root sum of the five groups | | 3.51 | 4.68 | 4.72 | 6.42 |

Figures are sigma of Q2 in % of its mean, on 30 samples at tt with biquad 2 extracted (C only, fingers merged) from the
layout of commit 77597cd, each from `signoff sim CONFIG q2 --corner tt --samples 30 -j 3`, on the configuration's draw
and with `--seed 7`, where CONFIG is a design copy of `signoff/docalf.toml` that adds the bench and points biquad 2 at
the group's copy of the extraction. Q2 at the tt words is 4.881 (wide) and 4.811 (narrow) without mismatch, and its mean
over the samples is 4.915 and 4.897 on the default draw and 4.893 and 4.782 on seed 7. The root sum of the groups is
within 5% of the whole.

The control inverters carry 89 to 97% of the summed variance in both modes and both draws. The part outside biquad 2,
about 1%, most likely comes through vddf (3.3 mV of spread), which moves gm against the resistive damping. The two draws
differ by 1.4 times in the control term, which is within what 30 samples allow (an F ratio of 1.9 against 2.1 at 5%), so
the bound below uses the 60 samples pooled (control 3.95% wide and 5.56% narrow, the rest 1.20% and 1.19%). Each MIM bit
draws one unit's mismatch for its whole area, since `mf` does not enter the kit's term, and this overstated figure is
still too small to see.

### Bound

The control term scales as the inverse square root of the control inverters' gate area at the same gm, and of biquad 2's
scale factor k (every cell and capacitor of biquad 2 times k at the same Q and w0). With `mult=2.35` on the control
devices alone, which is the long unit's gate area, the default draw gave 2.15% (wide) and 2.95% (narrow) against 2.16%
and 2.95% from the law. So

sigma(Q2)/Q2 = sqrt(C^2/(k·a) + M^2/k + E^2)

where a is the control inverters' area against the short unit, C the control term, M the main inverters, gm2 and
switches together, and E the part outside biquad 2. Pooled, C is 3.95% and 5.56%, M is 0.53% and 0.73%, and E is 1.08%
and 0.94% (wide and narrow). Meeting 2% (wide) and 2.8% (narrow) at one sigma then needs:

| Route | Wide needs | Narrow needs | Power at tt (mW) | Control gates added per side |
|---|---|---|---|---|
| Area alone (k = 1) | a = 6.1 | a = 4.8 | 14.2 | 2.0 pF on n1, 1.0 pF on n2 (a = 6.1) |
| Scale alone (a = 1) | k = 5.6 | k = 4.5 | 37.5 | none |
| Scale to the 19 mW budget, then area | k = 1.95, a = 3.0 | k = 1.95, a = 2.4 | 19.0 | 1.5 pF on n1, 0.74 pF on n2 |

On either draw alone the area needed lies between 4.1 (default) and 8.5 (seed 7) in wide mode. The long unit alone
(a = 2.35) leaves 2.4% (wide) on the default draw. Power is 14.18 mW from the power bench and grows by 5.08 mW for each
unit of k, since biquad 2's cells draw 2.82 mA in wide mode from the 1.8 V supply (operating point at tt, the current in
the vddf2 spine, from ngspice on the bench's deck with mismatch off). The gate capacitance is 4.7 fF per um2 of control
gate area, about 13 fF per short unit, from the same operating point. The control inverters already put 394 fF on each
side of n1 (gm1 and gm4) and 194 fF on n2 (gm3), against about 3.9 pF per side at the tt word (93 word steps of 42 fF).
n1 holds only 59 fF of fixed MIM that could be given back, so the added gates must come out of the trim range. At
a = 6.1 the array's fixed part grows from 72 to about 120 word steps and C(63)/C(32) falls from 1.30 to 1.20. At
k = 1.95 and a = 3.0 it grows to about 90 steps, with C(63)/C(32) of 1.25. The part outside biquad 2 (about 1.1%) does
not scale with either, and takes 29% of the wide-mode allowance.

### Biquad 2 scaled by 1.8

Biquad 2 now draws 1.8 times its first current (18.2 mW at tt against the 19 mW budget), which the bound puts at
3.0% (wide) and 4.2% (narrow) of Q2 at one sigma. The RC pole, biquad 1 and Q2 were then placed on the corners and on
two draws of 10 samples (Design failures, ripple at slow_cold and under mismatch, attempt 4). The trim bench at tt
with biquad 2 extracted gives, for each sample, the best word, the ripple and Q2 in each mode:

| Sample | Word | Ripple (dB) | Q2 | Word narrow | Ripple narrow (dB) | Q2 narrow |
|---|---|---|---|---|---|---|
| 1 | 22 | 0.60 | 4.83 | 21 | 0.86 | 4.95 |
| 2 | 24 | 0.95 | 5.04 | 23 | 0.77 | 4.93 |
| 3 | 22 | 0.60 | 4.63 | 21 | 0.58 | 4.65 |
| 4 | 23 | 0.62 | 4.79 | 22 | 0.87 | 4.69 |
| 5 | 22 | 0.55 | 4.77 | 21 | 0.72 | 4.64 |
| 6 | 24 | 0.62 | 4.84 | 23 | 0.69 | 4.95 |
| 7 | 21 | 0.66 | 4.69 | 20 | 0.69 | 4.80 |
| 8 | 23 | 0.59 | 4.76 | 23 | 0.66 | 4.72 |
| 9 | 22 | 0.57 | 4.70 | 22 | 0.86 | 4.93 |
| 10 | 23 | 0.63 | 4.90 | 22 | 0.86 | 5.03 |
| 70001 | 23 | 0.93 | 4.90 | 22 | 1.01 | 4.81 |
| 70002 | 24 | 0.66 | 4.76 | 24 | 1.05 | 4.92 |
| 70003 | 22 | 0.52 | 4.66 | 20 | 0.51 | 4.41 |
| 70004 | 22 | 0.53 | 4.70 | 21 | 0.93 | 4.90 |
| 70005 | 19 | 0.68 | 4.60 | 19 | 0.91 | 4.64 |
| 70006 | 22 | 0.72 | 4.87 | 22 | 0.92 | 5.09 |
| 70007 | 21 | 0.60 | 4.69 | 20 | 0.63 | 4.68 |
| 70008 | 20 | 0.75 | 4.77 | 19 | 0.62 | 4.67 |
| 70009 | 23 | 0.61 | 4.68 | 22 | 0.76 | 4.74 |
| 70010 | 21 | 0.83 | 4.76 | 21 | 1.45 | 5.06 |

Samples 1 to 10 are the configuration's draw (`signoff sim signoff/docalf.toml trim --corner tt --samples 10`) and
70001 to 70010 the second draw (the same with `--seed 7`). Every wide-mode sample of both draws is within 1.0 dB, and
so is every narrow-mode sample of the configuration's draw. Three narrow-mode samples of the second draw are not,
with 1.45 dB at worst, where Q2 (5.06) and a low f0 of biquad 2 (132.3 MHz) meet. Q2 spreads by 2.4% (wide) and
3.0% (narrow) at one sigma on the first draw and 2.0% and 4.3% on the second, against the 2% and 2.8% aimed for.
The narrow-mode row therefore holds on the configuration's draw but not by construction. These samples were dealt in the device order of that
drawing's extraction, and the present ones are under Ripple on three draws.

### Ripple on three draws

Every sample's mismatch draw follows the order of the devices in the netlist, and biquad 2's merged extraction now
lists its devices in the order of their nets, so the draws below hold for any redraw of the same circuit. They come
from commit 3e978a8, with the RC pole and biquad 1 placed as below and the rail loop at 60 MHz. Samples
1 to 10 are the configuration's draw (the whole run, `signoff run signoff/docalf.toml`), 70001 to 70010 the second
draw (`signoff sim signoff/docalf.toml trim --corner tt --samples 10 --seed 7`) and 110001 to 110010 the placement
draw (the same with `--seed 11`), which judges no row. Figures over the 1.0 dB limit are in bold.

| Sample | Word | Ripple (dB) | Q2 | Word narrow | Ripple narrow (dB) | Q2 narrow |
|---|---|---|---|---|---|---|
| 1 | 22 | 0.71 | 4.93 | 21 | 0.88 | 5.03 |
| 2 | 23 | 0.71 | 4.82 | 22 | 0.88 | 4.93 |
| 3 | 22 | 0.72 | 4.54 | 21 | 0.67 | 4.47 |
| 4 | 23 | 0.85 | 4.97 | 23 | **1.317** | 5.22 |
| 5 | 21 | 0.52 | 4.59 | 20 | 0.74 | 4.45 |
| 6 | 23 | 0.81 | 4.93 | 23 | 0.76 | 4.92 |
| 7 | 21 | 0.89 | 4.90 | 20 | 0.86 | 5.00 |
| 8 | 23 | 0.54 | 4.57 | 23 | 0.61 | 4.70 |
| 9 | 22 | 0.66 | 4.60 | 21 | 0.80 | 4.60 |
| 10 | 22 | 0.64 | 4.69 | 21 | 0.74 | 4.89 |
| 70001 | 23 | 0.69 | 4.85 | 22 | 0.85 | 4.93 |
| 70002 | 24 | 0.68 | 4.78 | 23 | 0.69 | 4.81 |
| 70003 | 22 | 0.53 | 4.60 | 21 | 0.68 | 4.66 |
| 70004 | 22 | 0.67 | 4.76 | 21 | 0.66 | 4.69 |
| 70005 | 19 | 0.65 | 4.57 | 19 | 0.94 | 4.60 |
| 70006 | 21 | 0.55 | 4.67 | 21 | 0.97 | 5.00 |
| 70007 | 22 | 0.69 | 4.86 | 20 | 0.74 | 4.87 |
| 70008 | 20 | 0.59 | 4.62 | 19 | 0.76 | 4.79 |
| 70009 | 23 | **1.168** | 5.12 | 23 | **1.035** | 5.14 |
| 70010 | 21 | 0.63 | 4.58 | 20 | 0.59 | 4.64 |
| 110001 | 22 | 0.87 | 4.87 | 22 | **1.089** | 5.04 |
| 110002 | 22 | 0.48 | 4.56 | 22 | 0.66 | 4.66 |
| 110003 | 22 | 0.69 | 4.78 | 22 | 0.65 | 4.71 |
| 110004 | 21 | 0.55 | 4.67 | 20 | 0.60 | 4.52 |
| 110005 | 23 | 0.59 | 4.77 | 22 | 0.67 | 4.69 |
| 110006 | 24 | 0.57 | 4.72 | 23 | 0.63 | 4.69 |
| 110007 | 20 | 0.83 | 4.65 | 19 | 0.94 | 4.75 |
| 110008 | 21 | 0.73 | 4.77 | 21 | 0.73 | 4.81 |
| 110009 | 23 | 0.62 | 4.77 | 22 | 0.65 | 4.76 |
| 110010 | 23 | 0.80 | 4.92 | 23 | 0.91 | 5.04 |

| Draw | Ripple, wide (dB) | Over 1.0 dB | Q2 sigma, wide | Ripple, narrow (dB) | Over 1.0 dB | Q2 sigma, narrow |
|---|---|---|---|---|---|---|
| Configuration's | 0.52 to 0.89 | 0 of 10 | 3.6% | 0.61 to **1.32** | 1 of 10 | 5.3% |
| Second, `--seed 7` | 0.53 to **1.17** | 1 of 10 | 3.6% | 0.59 to **1.03** | 1 of 10 | 3.6% |
| Placement, `--seed 11` | 0.48 to 0.87 | 0 of 10 | 2.2% | 0.60 to **1.09** | 1 of 10 | 3.4% |

The wide row holds on the configuration's draw and misses on the second, and the narrow row misses on both. Every
miss is a sample whose Q2 sits 4.5 to 8.3% above its tt value. The placement of the RC pole and biquad 1 was chosen on
the placement draw and the three corners alone: in each mode, the shift of the stored responses that gives the least
worst ripple over the placement draw's samples and the corners, with each corner taken at the worst edge position
within one word step (Design failures, Ripple under mismatch, attempt 5). On commit 7026ef3 it moved the placement
draw from 0.54 to 1.28 dB (narrow, three over) to 0.60 to 1.09 dB (one over) and the corners' worst from 0.93 to 0.86
dB.

### Node conductance at slow_cold

The node conductance rows are judged without mismatch. On 10 fixed-seed samples at slow_cold, n1 never falls below
445 uS, but n2 of both biquads goes negative in most samples. The least figure of each sample, in uS:

| Sample | Whole filter (`node_conductance`) | Node | Biquad 2 drawn (`biquad2.toml`) | Node |
|---|---|---|---|---|
| Nominal | 8.9 | biquad 1 n2, narrow | 8.0 | n2, narrow |
| 1 | -29.3 | biquad 1 n2, wide | -24.6 | n2, narrow |
| 2 | -25.1 | biquad 1 n2, wide | -31.3 | n2, wide |
| 3 | 6.5 | biquad 2 n2, narrow | 0.4 | n2, wide |
| 4 | -20.0 | biquad 1 n2, wide | 27.3 | n2, narrow |
| 5 | 0.8 | biquad 2 n2, wide | 3.4 | n2, narrow |
| 6 | -13.5 | biquad 2 n2, wide | -0.1 | n2, narrow |
| 7 | -12.7 | biquad 2 n2, narrow | -13.1 | n2, narrow |
| 8 | -37.1 | biquad 1 n2, wide | -15.8 | n2, narrow |
| 9 | -31.8 | biquad 2 n2, wide | -30.4 | n2, wide |
| 10 | 3.8 | biquad 2 n2, wide | -22.2 | n2, wide |

Seven of 10 samples of the whole-filter bench and 6 of 10 of biquad 2's own bench have a negative node, down to -37 uS.
Each n2 is nominally within 18 uS of zero, and its sigma at slow_cold is 14 to 33 uS, so the sign of n2 alone is not
held under mismatch. Q stays positive because the damping of each biquad is the sum over n1 and n2, and n1 holds about
1 mS (wide) and 0.5 mS (narrow). The runs were `signoff sim signoff/docalf.toml node_conductance --corner slow_cold
--samples 10 -j 3` and `signoff sim signoff/biquad2.toml node_conductance --corner slow_cold --samples 10 -j 3`,
biquad 2 extracted in both and the other blocks from their schematics. signoff accepted samples at that corner.

After gm3 of each biquad gave up cross-coupling to gm4 (0.022 of gm in biquad 1 and 0.014 of gm in biquad 2), and with
biquad 2 scaled, the same whole-filter bench on the same 10 samples reads a least figure of 49.9 to 87.0 uS per
sample. Every node of every sample is positive. n2 of biquad 1 spans 111 to 167 uS (wide) and 50 to 125 uS
(narrow), and n2 of biquad 2 spans 70 to 200 uS and 62 to 138 uS (`signoff sim signoff/docalf.toml node_conductance
--corner slow_cold --samples 10 -j 1` on the netlists of commit b77e042, biquad 2 extracted). Biquad 2's own bench was
not rerun on samples.

Not run: the long unit drawn into the control inverters (a design copy of the extraction with the long unit's sizes is
refused, because it no longer matches biquad 2's schematic), any corner but tt for the group split, and the node
conductance samples at fast_hot.
