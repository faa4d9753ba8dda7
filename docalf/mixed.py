"""Design copies with n+ diffusion moved against res_high_po, for the mixed-resistor cases that no corner sets."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Kit corner spreads of the two sheets (combined library, parameters_res_high and _low)
HIGH_PO_HIGH = 45.0 / 325.0
HIGH_PO_LOW = -48.0 / 325.0
DIFFUSION_HIGH = 12.0 / 120.0
DIFFUSION_LOW = -12.0 / 120.0

# gm tracks res_high_po through the tuning loop, so only the diffusion's conductance against gm moves. A
# diffusion resistor's conductance goes as 1/L, so its length takes the whole ratio.
CASES = {
    "diffusion_low": (1 + DIFFUSION_LOW) / (1 + HIGH_PO_HIGH),
    "diffusion_high": (1 + DIFFUSION_HIGH) / (1 + HIGH_PO_LOW),
}

DIFFUSION = re.compile(r"(sky130_fd_pr__res_generic_nd\s+w=[0-9.]+\s+l=)([0-9.]+)")
SCHEMATIC_KEY = re.compile(r"^schematic = .*$", re.MULTILINE)
EXTRACTED_KEY = re.compile(r'^extracted = ".*"$', re.MULTILINE)


def scale_lengths(text, factor):
    """Every n+ diffusion resistor's length times factor; the count of resistors changed."""
    count = 0

    def scaled(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}{float(match.group(2)) * factor:.4g}"

    return DIFFUSION.sub(scaled, text), count


def configuration(text, folder):
    """signoff/docalf.toml pointed at the copies, without its planted faults."""
    text = text.split("\n[[fault]]")[0].rstrip() + "\n"
    schematic = f'schematic = ["{folder}/{{cell}}.sp", "{folder}/nauta.sp", "{folder}/capbank.sp"]'
    extracted = f'extracted = "{folder}/biquad2.spice"'
    for pattern, line in ((SCHEMATIC_KEY, schematic), (EXTRACTED_KEY, extracted)):
        text, found = pattern.subn(line, text)
        if found != 1:
            raise ValueError(f"signoff/docalf.toml has {found} lines for {line.split()[0]}")
    return text


def write_case(name, factor, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    changed = 0
    for source in sorted((ROOT / "spice").glob("*.sp")):
        text, count = scale_lengths(source.read_text(), factor)
        (folder / source.name).write_text(text)
        changed += count
    extraction = ROOT / "build" / "extracted_sim" / "biquad2.spice"
    if not extraction.is_file():
        raise FileNotFoundError(f"{extraction} is missing; run make extracted first")
    text, drawn = scale_lengths(extraction.read_text(), factor)
    if changed == 0 or drawn == 0:
        raise ValueError("no n+ diffusion resistor found to scale")
    (folder / "biquad2.spice").write_text(text)
    relative = folder.resolve().relative_to(ROOT)
    (folder / "docalf.toml").write_text(configuration((ROOT / "signoff" / "docalf.toml").read_text(), relative))
    return folder / "docalf.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mixed")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_args(argv)
    for name in arguments.cases:
        if name not in CASES:
            parser.error(f"unknown case {name}; the cases are {', '.join(CASES)}")
        path = write_case(name, CASES[name], arguments.out.resolve())
        print(f"{name}: diffusion lengths times {CASES[name]:.4f}, {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
