from docalf import measure
from docalf.benches import bench, search


def measure_corner(environment):
    figures = {}
    for mode, result in search.search(environment).items():
        settings = search.MODES[mode]
        figures[f"cutoff_{mode}_mhz"] = result.choice.edge / 1e6
        figures[f"ripple_{mode}_db"] = measure.ripple(result.frequency, result.gain, settings["band"])
        figures[f"atten_{mode}_db"] = measure.attenuation(result.frequency, result.gain, settings["stopband"])
        figures.update(search.word_figures(result))
        figures.update(search.section_figures(result))
    return figures


if __name__ == "__main__":
    bench.main(measure_corner)
