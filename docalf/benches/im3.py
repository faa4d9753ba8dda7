from docalf import measure
from docalf.benches import bench, search

TONE_LOW_HZ = 80e6
TONE_HIGH_HZ = 100e6
COMMON_HZ = 20e6
TONE_AMPLITUDE = 0.0375  # per side, so each tone is 150 mVpp differential
RAMP = 50e-9
SETTLE = 0.7e-6
CYCLES = 2
RECORD = CYCLES / COMMON_HZ
STOP = SETTLE + RECORD
SAVE_FROM = SETTLE - 50e-9
STEP = 80e-12  # 40 ps gives the same IM3 within 0.01 dB at tt and runs several times longer at fast_hot
RAIL_DRIFT = 5e-3


def measure_corner(environment):
    result = search.search(environment, modes=("wide",))["wide"]
    figures = search.word_figures(result)

    dac = [
        f"vlowp tonep vcm sin(0 {TONE_AMPLITUDE} {TONE_LOW_HZ:g})",
        f"vhighp dacp tonep sin(0 {TONE_AMPLITUDE} {TONE_HIGH_HZ:g})",
        f"vlown tonen vcm sin(0 {-TONE_AMPLITUDE} {TONE_LOW_HZ:g})",
        f"vhighn dacn tonen sin(0 {-TONE_AMPLITUDE} {TONE_HIGH_HZ:g})",
    ]
    text = bench.circuit(environment, dac, supply=f"pwl(0 0 {RAMP:g} {{vdd}})", word=result.choice.word)
    lines = [
        f"tran {STEP:g} {STOP:g} {SAVE_FROM:g} {STEP:g} uic",
        "let opvddf = v(xdut.vddf)[length(v(xdut.vddf)) - 1]",
        "let opvcm = v(vcm)[length(v(vcm)) - 1]",
        'echo "op im3 $&opvddf $&opvcm"',
        "let out = v(outp) - v(outn)",
        "let vddf = v(xdut.vddf)",
        "wrdata im3.txt out vddf",
    ]
    deck = "* Docalf two-tone IM3\n" + text + \
        "\n.save v(outp) v(outn) v(xdut.vddf) v(vcm)\n" + bench.control(lines) + ".end\n"
    output = bench.run(environment, "im3", deck)

    points = bench.operating_points(output)
    if "im3" not in points:
        raise bench.SimulationError("no settled rail printed for the IM3 run")
    bench.check_operating_point("im3 end", *points["im3"])
    time, value, vddf = bench.read_columns(environment, "im3.txt", ["time", "out", "vddf"])

    # a rail still moving in the record leaves the tones unsettled
    cycle = 1 / COMMON_HZ
    first = vddf[(time >= STOP - RECORD) & (time <= STOP - RECORD + cycle)].mean()
    last = vddf[time >= STOP - cycle].mean()
    if abs(last - first) > RAIL_DRIFT:
        raise bench.SimulationError(f"vddf moves {abs(last - first) * 1e3:.1f} mV during the IM3 record")
    two_tone = measure.two_tone(time, value, TONE_LOW_HZ, TONE_HIGH_HZ, COMMON_HZ, cycles=CYCLES)
    figures["tone_mv"] = min(two_tone.tone_low, two_tone.tone_high) * 1e3
    figures["im3_dbc"] = two_tone.im3_dbc
    return figures


if __name__ == "__main__":
    bench.main(measure_corner)
