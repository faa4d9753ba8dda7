import math

import pytest

from docalf import moscap
from docalf.benches import bench
from docalf.measure import MeasurementError


# CHANNEL LOSS

def closed_form(frequency_hz, resistance, capacitance):
    """Re of jwC tanh(t)/t written out in sinh and sin, with t = (1 + j) a."""
    omega = 2 * math.pi * frequency_hz
    a = math.sqrt(omega * resistance * capacitance / 8)
    return omega * capacitance * (math.sinh(2 * a) - math.sin(2 * a)) / \
        (2 * a * (math.cosh(2 * a) + math.cos(2 * a)))


@pytest.mark.parametrize("frequency_hz, resistance, capacitance",
                         [(279.6e6, 389.2, 357e-15), (139.8e6, 83.8, 638e-15), (1e6, 1e3, 1e-12)])
def test_small_wrc_loss_is_w_c_squared_r_over_12(frequency_hz, resistance, capacitance):
    omega = 2 * math.pi * frequency_hz
    assert omega * resistance * capacitance < 0.3
    expected = (omega * capacitance) ** 2 * resistance / 12
    assert moscap.channel_loss(frequency_hz, resistance, capacitance) == pytest.approx(expected, rel=0.01)


def test_large_wrc_loss_follows_the_closed_form():
    frequency_hz, resistance, capacitance = 268.7e6, 49029.0, 253.5e-15
    assert 2 * math.pi * frequency_hz * resistance * capacitance > 20
    loss = moscap.channel_loss(frequency_hz, resistance, capacitance)
    assert loss == pytest.approx(closed_form(frequency_hz, resistance, capacitance), rel=1e-9)
    assert loss == pytest.approx(143.9e-6, rel=0.002)
    # a fifth of the small-wRC figure, which no longer holds
    omega = 2 * math.pi * frequency_hz
    assert loss < 0.25 * (omega * capacitance) ** 2 * resistance / 12


def test_many_ideal_sections_converge_on_the_line():
    frequency_hz, resistance, capacitance = 279.6e6, 4586.0, 2.2e-12
    line = moscap.channel_loss(frequency_hz, resistance, capacitance)
    assert moscap.ladder_loss(frequency_hz, resistance, capacitance, 400) == pytest.approx(line, rel=1e-4)
    assert moscap.ladder_loss(frequency_hz, resistance, capacitance, 8) == pytest.approx(0.958 * line, rel=0.01)


def test_one_section_with_its_ends_grounded_loses_nothing():
    assert moscap.ladder_loss(279.6e6, 400.0, 300e-15, 1) == pytest.approx(0.0, abs=1e-15)


def test_loss_rises_as_length_squared_at_equal_capacitance():
    sheet, area = 2000.0, 8e-15   # ohm per square, F per um2

    def loss(width, length):
        return moscap.channel_loss(279.6e6, sheet * length / width, area * width * length)

    ratio = loss(100.0, 1.0) / loss(200.0, 0.5)
    assert ratio == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("resistance, capacitance", [(-100.0, 300e-15), (0.0, 300e-15), (math.nan, 300e-15),
                                                     (100.0, -300e-15), (100.0, 0.0), (100.0, math.nan)])
def test_loss_refuses_a_bad_resistance_or_capacitance(resistance, capacitance):
    with pytest.raises(ValueError):
        moscap.channel_loss(279.6e6, resistance, capacitance)
    with pytest.raises(ValueError):
        moscap.ladder_loss(279.6e6, resistance, capacitance, 8)


# WORST OF CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_share_in_either_order(order):
    entries = [{"corner": "tt", "share": 0.0031}, {"corner": "fast_hot", "share": 0.0052},
               {"corner": "slow_cold", "share": 0.0044}][::order]
    assert moscap.worst(entries, key=lambda entry: entry["share"])["corner"] == "fast_hot"


def test_worst_of_nothing_or_of_nan_fails():
    with pytest.raises(ValueError):
        moscap.worst([], key=lambda entry: entry)
    with pytest.raises(ValueError):
        moscap.worst([1.0, math.nan], key=lambda entry: entry)


# NGSPICE OUTPUT

OUTPUT = "No. of Data Rows : 1\nresistance 0 372.7\nresistance 1 389.2\ncapacitance 0 1.43e-13\n" \
    "capacitance 1 3.57E-13\n"


def test_figures_are_read_from_echo_lines():
    figures = moscap.read_figures(OUTPUT, {"resistance": [0, 1], "capacitance": [0, 1]})
    assert figures["resistance"] == {0: 372.7, 1: 389.2}
    assert figures["capacitance"][1] == pytest.approx(357e-15)


@pytest.mark.parametrize("output", [
    OUTPUT.replace("resistance 1 389.2\n", ""),
    OUTPUT.replace("389.2", "3.8.9"),
    OUTPUT.replace("389.2", "389.2 ohm"),
    OUTPUT.replace("389.2", "-389.2"),
    OUTPUT.replace("389.2", "nan"),
    OUTPUT + "capacitance 1 3.57E-13\n",
])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(bench.SimulationError):
        moscap.read_figures(output, {"resistance": [0, 1], "capacitance": [0, 1]})


def test_signed_figures_may_be_negative():
    figures = moscap.read_figures("conductance along -1.2e-9\n", {"conductance": ["along"]}, signed=("conductance",))
    assert figures["conductance"]["along"] == pytest.approx(-1.2e-9)


LEVELS = "level wide vcm 0.658\nlevel wide xdut.vddf 1.302\nlevel narrow vcm 0.658\nlevel narrow xdut.vddf 1.301\n"


def test_levels_are_read_in_both_modes():
    levels = moscap.read_levels(LEVELS, ["vcm", "xdut.vddf"])
    assert levels["narrow"]["xdut.vddf"] == pytest.approx(1.301)


@pytest.mark.parametrize("output", [LEVELS.replace("level narrow vcm 0.658\n", ""),
                                    LEVELS.replace("1.301", "1,301"),
                                    LEVELS.replace("level wide vcm", "level wide")])
def test_missing_or_garbled_level_fails(output):
    with pytest.raises(bench.SimulationError):
        moscap.read_levels(output, ["vcm", "xdut.vddf"])


# NETLIST READER

def test_instance_sizes_are_read_with_expressions():
    text = ".param v2i_ff=250\n" \
        "xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250}\n" \
        "+ as=30.45 pd=210.6 ps=210.6   $ 250 fF\n"
    instance = moscap.read_instance(text, "xloadp")
    assert instance.size == ("sky130_fd_pr__nfet_01v8", 200.0, 0.15, 20.0)
    assert instance.nodes == ("0", "outp", "0", "0")
    assert instance.parameters["ps"] == pytest.approx(210.6)


@pytest.mark.parametrize("line", [
    "xm vss n1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 ad=15.4 as=15.4 pd=106.6 ps=106.6",
    "xm vss n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=53 ad=15.4 as=15.4 pd=106.6 ps=106.6",
    "xm vss n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=5x3 l=0.5",
    "xm vss n1p vss vss sky130_fd_pr__nfet_01v8_lvt w={53*width} l=0.5",
    "xm vss n1p vss sky130_fd_pr__nfet_01v8_lvt w=53 l=0.5",
])
def test_device_line_without_a_readable_size_fails(line):
    with pytest.raises(moscap.NetlistError):
        moscap.parse_instance(line)


def test_missing_instance_or_subcircuit_fails():
    text = ".subckt cell a b\nxm1 b a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n"
    assert moscap.read_instance(text, "xm1", "cell").size[1] == 1.0
    with pytest.raises(moscap.NetlistError):
        moscap.read_instance(text, "xm2", "cell")
    with pytest.raises(moscap.NetlistError):
        moscap.read_instance(text, "xm1", "other")
    with pytest.raises(moscap.NetlistError):
        moscap.read_instance(text, "xm1")


def test_sides_of_unequal_size_fail(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.sp").write_text(
        ".subckt cell np nn vss\n"
        "xap vss np vss vss sky130_fd_pr__nfet_01v8_lvt w=53 l=0.5\n"
        "xan vss nn vss vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5\n.ends cell\n")
    monkeypatch.setattr(moscap, "ROOT", tmp_path)
    capacitor = moscap.Capacitor("n1", "biquad1", "nMOS load", "spice/cell.sp", "cell", (), ("xap", "xan"))
    with pytest.raises(moscap.NetlistError):
        moscap.read_capacitor(capacitor)


def test_bench_deck_with_another_load_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "deck.sp").write_text(
        "* deck\nxloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=7.4\n"
        "xloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20\n")
    monkeypatch.setattr(moscap, "ROOT", tmp_path)
    monkeypatch.setattr(moscap, "BENCH_LOADS", {"bench/deck.sp": ("xloadn",)})
    reference = moscap.parse_instance("xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20")
    moscap.check_bench_loads(reference)
    monkeypatch.setattr(moscap, "BENCH_LOADS", {"bench/deck.sp": ("xloadp", "xloadn")})
    with pytest.raises(moscap.NetlistError):
        moscap.check_bench_loads(reference)


# THE DESIGN'S OWN NETLISTS

def test_design_capacitors_are_read_with_their_nets():
    instances, nets = moscap.read_design(moscap.CAPACITORS)
    by_name = {(capacitor.node, capacitor.device): capacitor for capacitor in moscap.CAPACITORS}
    replica = by_name[("biquad 2 n1", "V2I gate replica")]
    load = by_name[("biquad 2 n2 (output)", "V2I input gate")]
    assert instances[replica][0].size == instances[load][0].size == ("sky130_fd_pr__nfet_01v8", 200.0, 0.15, 20.0)
    assert nets[(replica, "xl1p")] == ("xdut.vss2", "xdut.q2n1p", "xdut.vss2", "xdut.vss2")
    assert nets[(load, "xloadn")] == ("0", "outn", "0", "0")
    pmos = by_name[("biquad 1 n1", "pMOS load")]
    assert nets[(pmos, "xmplp")] == ("xdut.vddf1", "xdut.xbq1.n1p", "xdut.vddf1", "xdut.vddf1")
    gate = by_name[("RC pole", "narrow-mode gate")]
    assert nets[(gate, "xbn")] == ("xdut.en", "xdut.rcn", "xdut.en", "0")


def test_damping_follows_the_pole_set():
    assert moscap.DAMPING["biquad2"]["wide"] == pytest.approx(9.7e-3 / 4.545, rel=1e-3)
    assert moscap.DAMPING["biquad1"]["wide"] == pytest.approx(5.4e-3 / 1.178, rel=1e-3)
    for stage in ("biquad1", "biquad2"):
        assert moscap.DAMPING[stage]["narrow"] == pytest.approx(moscap.DAMPING[stage]["wide"] / 2)


def test_header_includes_each_corner_like_signoff():
    slow = next(corner for corner in moscap.corners() if corner["name"] == "slow_cold")
    text = moscap.header(slow)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp 0" in text and ".param vdd=1.71" in text
    typical = next(corner for corner in moscap.corners() if corner["name"] == "tt")
    assert "parameters_res_nom.spice" in moscap.header(typical)
    assert "res_typical__cap_typical.spice" in moscap.header(typical)
