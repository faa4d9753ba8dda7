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

RESULTS_TABLE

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `nauta`, `capbank`, `biquad1`, `biquad2`, `rcpole`, `gmtune`, `modebuf`, and the top level `docalf` |
| `bench/` | plain ngspice testbenches, one for each row of the limits file |
| `docalf/` | measurement code, the pole set, the gm/ID sweep, and the command benches (trim search, noise, IM3) |
| `tests/` | pytest cases; `tests/cases/` holds the inputs that the tests write |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | design review, design failures |
