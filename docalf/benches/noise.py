from docalf import measure
from docalf.benches import bench, search

LOW_HZ = 1e6
HIGH_HZ = measure.WIDE_BAND_HZ
POINTS = 527  # 0.5 MHz apart


def measure_corner(environment):
    result = search.search(environment, modes=("wide",))["wide"]
    figures = search.word_figures(result)

    # Keep the default solver here, because KLU gives wrong .noise results.
    lines = bench.operating_point_lines("noise") + [
        f"noise v(outp,outn) vdacp lin {POINTS} {LOW_HZ:g} {HIGH_HZ:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
    ]
    deck = "* Docalf output noise\n" + \
        bench.circuit(environment, bench.AC_DAC, word=result.choice.word) + \
        bench.control(lines) + ".end\n"
    output = bench.run(environment, "noise", deck)

    points = bench.operating_points(output)
    if "noise" not in points:
        raise bench.SimulationError("no operating point printed for the noise run")
    bench.check_operating_point("noise", *points["noise"])
    frequency, density = bench.read_columns(environment, "noise.txt", ["frequency", "onoise_spectrum"])
    figures["noise_uvrms"] = measure.integrated_noise(frequency, density, LOW_HZ, HIGH_HZ)
    return figures


if __name__ == "__main__":
    bench.main(measure_corner)
