import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import flips
import spice
from wrasp import devices, integration, mosfet, netlist, offset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
KIT_MODELS = Path(spice.environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LATCH_PAIRS = ("M1/M2", "M5/M6", "M7/M8")


def netlist_for(folder, sizes):
    """The schematic of a sizes file, written and netlisted as the flow does."""
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    subprocess.run([sys.executable, "-m", "wrasp.cli", "schematic", "--sizes", str(sizes), "--out", str(folder)],
                   cwd=ROOT, check=True, timeout=60, env=environment)
    subprocess.run([str(ROOT / "scripts" / "netlist.sh"), str(folder / "comparator.sch"), str(folder)],
                   cwd=ROOT, check=True, timeout=120, capture_output=True)
    return netlist.read(folder / "comparator.spice")


def resized(folder, group, w, ng):
    data = tomllib.loads((ROOT / "design" / "comparator" / "sizes.toml").read_text())
    data[group].update(w=w, ng=ng)
    lines = []
    for key, value in data.items():
        lines.append(f"[{key}]")
        for name, entry in value.items():
            if isinstance(entry, dict):
                lines.append(f"{name} = {{ " + ", ".join(f"{k} = {v}" for k, v in entry.items()) + " }")
            else:
                lines.append(f"{name} = {entry}")
    path = folder / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def schematic(comparator_netlist):
    return netlist.read(comparator_netlist)


@pytest.fixture(scope="module")
def at_reset(schematic):
    return offset.predict(schematic, "tt", "reset")


# hand calculation

def test_input_pair_threshold_term_by_hand(at_reset):
    # delvto of sg13_lv_pmos read from the kit's file here, not through wrasp.kit
    text = (KIT_MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    coefficient = float(re.search(r"sg13g2_lv_pmos_delvto_mm\s*=\s*(\S+)", text)[1])
    sizes = tomllib.loads((ROOT / "design" / "comparator" / "sizes.toml").read_text())["input_pair"]
    # one device of w x l um2 carries delvto / sqrt(w l) V, and the pair is two such devices at G = 1
    by_hand = 1000 * math.sqrt(2) * coefficient / math.sqrt(sizes["w"] * sizes["l"])
    assert at_reset.terms["M3/M4"]["threshold"] == pytest.approx(by_hand, rel=0.01)
    assert abs(at_reset.referral["M3/M4"]) == pytest.approx(1, rel=1e-3)


# pairs found in the netlist

def test_pairs_are_found_in_the_schematic(schematic):
    found, alone = offset.pairs(schematic)
    names = {pair.name for pair in found}
    assert {"M1/M2", "M3/M4", "M5/M6", "M7/M8", "M9/M10", "M14/M15"} <= names
    # M11 and M12 share vl and M13 joins sp to sn, so each is its own mirror and no pair
    assert {"XM11", "XM12"} in [set(group) for group in alone]
    assert ("XM13",) in alone


def test_pairs_are_found_in_the_extracted_netlist():
    found, _ = offset.pairs(netlist.read(FIXTURES / "comparator_extracted.spice"))
    pairs = {pair.name: pair for pair in found}
    # four fingers a side of the input pair, two of each switch
    assert len(pairs["M3/M4"].left) == len(pairs["M3/M4"].right) == 4
    assert len(pairs["M14/M15"].left) == len(pairs["M9/M10"].right) == 2


def test_unequal_halves_still_pair(schematic):
    halved = netlist.Netlist(schematic.path, schematic.cell, schematic.ports, list(schematic.devices),
                             list(schematic.capacitors))
    halved.devices = [device if device.name != "XM3" else type(device)(**{**device.__dict__, "w": device.w / 2})
                      for device in halved.devices]
    found, _ = offset.pairs(halved)
    assert "M3/M4" in {pair.name for pair in found}


# the referral factor against the input pair's width

@pytest.fixture(scope="module")
def by_input_width(tmp_path_factory, at_reset):
    found = {"base": at_reset}
    for name, (w, ng) in {"doubled": (8.0, 8), "halved": (2.0, 2)}.items():
        folder = tmp_path_factory.mktemp(name)
        found[name] = offset.predict(netlist_for(folder, resized(folder, "input_pair", w, ng)), "tt", "reset")
    return found


@pytest.mark.parametrize("pair", LATCH_PAIRS)
def test_latch_referral_falls_as_the_input_pair_widens(by_input_width, pair):
    # a wider input pair integrates more charge ahead of regeneration, so every latch pair refers less
    base = abs(by_input_width["base"].referral[pair])
    assert abs(by_input_width["doubled"].referral[pair]) < base


@pytest.mark.parametrize("pair", LATCH_PAIRS)
def test_latch_referral_rises_as_the_input_pair_narrows(by_input_width, pair):
    base = abs(by_input_width["base"].referral[pair])
    assert abs(by_input_width["halved"].referral[pair]) > base


# fingers of an extracted netlist

@pytest.fixture(scope="module")
def extracted_at_reset():
    return offset.predict(netlist.read(FIXTURES / "comparator_extracted.spice"), "tt", "reset")


def test_fingers_keep_the_threshold_term_of_their_area(at_reset, extracted_at_reset):
    # each finger draws its own delvto over a quarter of the area, which sums to the device's
    assert extracted_at_reset.terms["M3/M4"]["threshold"] == pytest.approx(at_reset.terms["M3/M4"]["threshold"], rel=0.01)


def test_fingers_raise_the_width_term_and_lower_the_length_term(at_reset, extracted_at_reset):
    # dw is absolute on each finger's width, so four fingers give twice the relative spread of one device;
    # dl is drawn once a finger and averages over four
    assert extracted_at_reset.terms["M3/M4"]["width"] > 1.5 * at_reset.terms["M3/M4"]["width"]
    assert extracted_at_reset.terms["M3/M4"]["length"] < 0.7 * at_reset.terms["M3/M4"]["length"]


def test_node_capacitance_term_is_zero_on_the_schematic(at_reset):
    assert at_reset.offset_mv == 0
    assert at_reset.capacitance["von_minus_vop_af"] == 0


def test_extracted_capacitances_of_the_latch_nodes(extracted_at_reset):
    totals = netlist.read(FIXTURES / "comparator_extracted.spice").capacitance()
    assert extracted_at_reset.capacitance["von_ff"] == pytest.approx(totals["von"] * 1e15)
    assert extracted_at_reset.capacitance["von_minus_vop_af"] == pytest.approx(1e18 * (totals["von"] - totals["vop"]))


def test_sigma_is_the_root_sum_of_the_terms(at_reset):
    squares = sum(value ** 2 for terms in at_reset.terms.values() for value in terms.values())
    assert at_reset.sigma_mv == pytest.approx(math.sqrt(squares + at_reset.unpaired_mv ** 2))


# the range the model serves

def test_smallest_size_point_is_predicted(tmp_path):
    prediction = offset.predict(netlist_for(tmp_path, CASES / "sizes_smallest.toml"), "tt", "reset")
    assert 0 < prediction.sigma_mv < 100
    assert abs(prediction.referral["M3/M4"]) == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("case", ["sizes_largest", "sizes_mixed"])
def test_latch_enabled_ahead_of_integration_is_refused(tmp_path, case):
    # at these size points the input pair or the evaluation switches are so slow that clk2 enables the latch
    # PMOS while the latch nodes are still near ground (checked in ngspice at the largest point: von at -8 mV
    # when clk2 crosses half supply), so the latch PMOS decide and the model does not serve them
    with pytest.raises(integration.ModelError, match="outside the range of the model"):
        offset.predict(netlist_for(tmp_path, CASES / f"{case}.toml"), "tt", "reset")


@pytest.mark.parametrize("length, refused", [("1.0u", False), ("1.005u", True), ("0.13u", False)])
def test_lengths_outside_the_tables_are_refused(tmp_path, comparator_netlist, length, refused):
    text = re.sub(r"(?m)^(XM1 .* l=)\S+", rf"\g<1>{length}", Path(comparator_netlist).read_text())
    text = re.sub(r"(?m)^(XM2 .* l=)\S+", rf"\g<1>{length}", text)
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    if refused:
        with pytest.raises(mosfet.FitError, match="outside the tables"):
            integration.Circuit(netlist.read(path), "tt")
    else:
        circuit = integration.Circuit(netlist.read(path), "tt")
        assert circuit.size > 0


def test_hv_devices_are_refused(tmp_path, comparator_netlist):
    text = re.sub(r"(?m)^(XM7 .*)sg13_lv_nmos", r"\1sg13_hv_nmos", Path(comparator_netlist).read_text())
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    with pytest.raises(integration.ModelError, match="sg13_hv_nmos"):
        integration.Circuit(netlist.read(path), "tt")


def test_other_ports_are_refused(tmp_path, comparator_netlist):
    text = Path(comparator_netlist).read_text().replace("outp outn rdy", "outn outp rdy", 1)
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    with pytest.raises(integration.ModelError, match="ports"):
        integration.Circuit(netlist.read(path), "tt")


def test_unknown_scenario_is_refused(schematic):
    with pytest.raises(integration.ModelError, match="scenario"):
        integration.trajectory(integration.Circuit(schematic, "tt"), "nokit")


# the device expression against the tables and a fresh simulation

@pytest.mark.parametrize("model", mosfet.MODELS)
def test_fitted_current_follows_the_table(model):
    device = mosfet.Mosfet(model, "tt")
    table = {name: np.array(values) for name, values in devices.load(model, "tt").columns.items()}
    strong = (table["vgs"] >= 0.6) & (table["vds"] >= 0.4)
    vgs, vds, vsb, length = (table[name][strong] for name in ("vgs", "vds", "vsb", "l_um"))
    current = np.abs(device.current(vds + vsb, vgs + vsb, vsb, 0 * vsb, np.ones_like(vgs), length)
                     if model.endswith("nmos") else
                     device.current(-(vds + vsb), -(vgs + vsb), -vsb, 0 * vsb, np.ones_like(vgs), length))
    error = current / table["id"][strong] - 1
    assert np.sqrt(np.mean(error ** 2)) < 0.08
    assert np.max(np.abs(error)) < 0.25


@pytest.mark.parametrize("model", mosfet.MODELS)
def test_fitted_noise_follows_the_table(model):
    device = mosfet.Mosfet(model, "tt")
    table = {name: np.array(values) for name, values in devices.load(model, "tt").columns.items()}
    strong = (table["vgs"] >= 0.6) & (table["vds"] >= 0.2) & (table["l_um"] <= 0.5)
    vgs, vds, vsb, length = (table[name][strong] for name in ("vgs", "vds", "vsb", "l_um"))
    sign = 1 if model.endswith("nmos") else -1
    found = device.noise(sign * (vds + vsb), sign * (vgs + vsb), sign * vsb, 0 * vsb, np.ones_like(vgs), length)
    error = found * 4 * mosfet.CHARGE * device.thermal / table["sid"][strong] - 1
    assert np.sqrt(np.mean(error ** 2)) < 0.12
    assert np.max(np.abs(error)) < 0.35


def test_noise_fit_error_just_past_its_limit_is_refused(monkeypatch):
    # the largest error of the pmos fits at tt, with the limit lifted, then the limit set on either side of it
    monkeypatch.setattr(mosfet, "NOISE_ERROR", 10.0)
    largest = max(mosfet.Mosfet("sg13_lv_pmos", "tt").noise_errors)
    assert 0.01 < largest < 0.25
    monkeypatch.setattr(mosfet, "NOISE_ERROR", largest + 1e-6)
    mosfet.Mosfet("sg13_lv_pmos", "tt")
    monkeypatch.setattr(mosfet, "NOISE_ERROR", largest - 1e-6)
    with pytest.raises(mosfet.FitError, match="the noise fit at l = .* over the limit"):
        mosfet.Mosfet("sg13_lv_pmos", "tt")


def test_noise_fit_without_noise_points_is_refused(tmp_path):
    name = "sg13_lv_nmos_tt.csv"
    lines = (devices.FOLDER / name).read_text().splitlines()
    header = lines[1].split(",")
    column = header.index("sid")
    rows = [",".join("0" if number == column else value for number, value in enumerate(line.split(",")))
            for line in lines[2:]]
    (tmp_path / name).write_text("\n".join(lines[:2] + rows) + "\n")
    (tmp_path / "sg13_lv_nmos_junction.csv").write_text((devices.FOLDER / "sg13_lv_nmos_junction.csv").read_text())
    with pytest.raises(mosfet.FitError, match="0 noise points"):
        mosfet.Mosfet("sg13_lv_nmos", "tt", folder=tmp_path)


@pytest.mark.parametrize("model, polarity", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_current_between_tabulated_lengths(tmp_path, model, polarity):
    # l = 0.2 um lies between the table's 0.18 and 0.25 um, and is simulated afresh here; the fit leaves up to
    # 15 % in moderate inversion at the short lengths
    deck = "\n".join(["current between lengths", f"Vg g 0 {polarity * 0.9}", f"Vd d 0 {polarity * 0.6}",
                      f"X1 d g 0 0 {model} w=2u l=0.2u ng=1", ".control", "op",
                      f"let id = abs(@n.x1.n{model}[ids])", "print id", ".endc"])
    fresh = spice.values(spice.run(tmp_path, deck))["id"][0]
    device = mosfet.Mosfet(model, "tt")
    found = abs(device.current(polarity * 0.6, polarity * 0.9, 0.0, 0.0, np.array([2.0]), np.array([0.2]))[0])
    assert found == pytest.approx(fresh, rel=0.15)


def test_bench_stimulus_matches_the_offset_bench():
    text = (ROOT / "benches" / "comparator" / "offset.sp").read_text()
    parameters = dict(re.findall(r"(\w+)=([\d.]+[a-z]?)\b", " ".join(re.findall(r"(?m)^\.param (.*)$", text))))
    assert netlist.value(parameters["vcm"]) == integration.COMMON_MODE
    assert netlist.value(parameters["large"]) == integration.LARGE
    assert netlist.value(parameters["treset"]) == integration.RESET
    clock = re.search(r"(?m)^Vclock .*pulse\(0 \{vdd\} \{treset\} (\S+) (\S+)", text)
    assert netlist.value(clock[1]) == netlist.value(clock[2]) == integration.EDGE
    for name, (w, l) in (("Xclockp", integration.CLOCK_PMOS), ("Xclockn", integration.CLOCK_NMOS)):
        card = re.search(rf"(?m)^{name} .* w=(\S+) l=(\S+)", text)
        assert (netlist.value(card[1]) * 1e6, netlist.value(card[2]) * 1e6) == pytest.approx((w, l))


# second simulations

SOURCE_MV = 10.0
# one bisection step of flips.flip_point (+-50 mV in 14 steps) and of the offset bench (+-300 mV in 14 steps), in mV
FLIP_STEP_MV = 100 / 2 ** 14
BENCH_STEP_MV = 600 / 2 ** 14


def agrees(model, simulated, step_mv, within=0.2):
    """Within a share of the simulated referral, plus the two bisection steps that a difference of flips carries."""
    return abs(model - simulated) <= within * abs(simulated) + 2 * step_mv / SOURCE_MV


@pytest.fixture(scope="module")
def series_flips(tmp_path_factory, comparator_netlist, at_reset):
    """Flip points of the schematic with 10 mV in series with the gate of the first device of each pair, and none."""
    folder = tmp_path_factory.mktemp("series")
    text = Path(comparator_netlist).read_text()
    jobs = {"none": text}
    for pair in at_reset.pairs:
        jobs[pair.name] = flips.gate_source(text, pair.left[0], SOURCE_MV / 1000)
    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(jobs, pool.map(lambda item: flips.flip_point(folder / item[0].replace("/", "_"), None,
                                                                       text=item[1]), jobs.items())))
    return {name: (value - found["none"]) / SOURCE_MV for name, value in found.items() if name != "none"}


def test_every_pair_is_simulated(series_flips, at_reset):
    assert set(series_flips) == set(at_reset.referral) and len(series_flips) >= 6


@pytest.mark.parametrize("pair", ["M1/M2", "M3/M4", "M5/M6", "M7/M8", "M9/M10", "M14/M15", "M26/M28", "M27/M29",
                                  "M30/M31", "M32/M36", "M33/M37"])
def test_referral_against_a_series_gate_source(series_flips, at_reset, pair):
    # design review L1 and C2: the shift of the flip point over the source is G, with its sign
    assert agrees(at_reset.referral[pair], series_flips[pair], FLIP_STEP_MV), (at_reset.referral[pair], series_flips[pair])


@pytest.fixture(scope="module")
def at_offset_bench(schematic):
    return offset.predict(schematic, "tt", "offset")


@pytest.fixture(scope="module")
def plain_offset_bench(tmp_path_factory, comparator_netlist):
    return flips.offset_bench(tmp_path_factory.mktemp("plain"), Path(comparator_netlist).read_text())


@pytest.mark.parametrize("pair", ["M1/M2", "M3/M4", "M9/M10", "M14/M15"])
def test_referral_after_a_decision_against_the_offset_bench(tmp_path, comparator_netlist, at_offset_bench,
                                                            plain_offset_bench, pair):
    text = Path(comparator_netlist).read_text()
    device = at_offset_bench.pairs[[item.name for item in at_offset_bench.pairs].index(pair)].left[0]
    shifted = flips.offset_bench(tmp_path / "source", flips.gate_source(text, device, SOURCE_MV / 1000))
    simulated = (shifted - plain_offset_bench) / SOURCE_MV
    assert agrees(at_offset_bench.referral[pair], simulated, BENCH_STEP_MV), (at_offset_bench.referral[pair], simulated)


@pytest.mark.parametrize("corner", ["ff_hot", "ss_cold"])
def test_referral_at_the_extreme_corners(tmp_path, schematic, comparator_netlist, corner):
    prediction = offset.predict(schematic, corner, "reset")
    text = Path(comparator_netlist).read_text()
    plain = flips.flip_point(tmp_path / "none", None, corner, text=text)
    for pair in ("M1/M2", "M9/M10", "M14/M15"):
        device = prediction.pairs[[item.name for item in prediction.pairs].index(pair)].left[0]
        shifted = flips.flip_point(tmp_path / device, None, corner, text=flips.gate_source(text, device, SOURCE_MV / 1000))
        simulated = (shifted - plain) / SOURCE_MV
        assert agrees(prediction.referral[pair], simulated, FLIP_STEP_MV), (pair, prediction.referral[pair], simulated)


@pytest.mark.parametrize("net, sign", [("von", -1), ("vop", 1)])
def test_node_capacitance_moves_the_flip_point_as_simulated(tmp_path, comparator_netlist, net, sign):
    # 1 fF more on von slows side p, so the input must favour it: the flip point moves down, and up for vop
    text = flips.added_capacitor(Path(comparator_netlist).read_text(), net, 1e-15)
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    predicted = offset.predict(netlist.read(path), "tt", "reset").offset_mv
    simulated = flips.flip_point(tmp_path / "flip", None, span=0.3, text=text)
    assert math.copysign(1, predicted) == math.copysign(1, simulated) == sign
    assert predicted == pytest.approx(simulated, rel=0.3)


# Monte Carlo

MONTE_CARLO_SEEDS = range(1, 201)
# +-64 mV in 10 steps resolves 0.125 mV, against a sigma of about 10 mV
MONTE_CARLO_SPAN = 0.064


def test_model_against_a_200_sample_monte_carlo(tmp_path, comparator_netlist, at_reset):
    # design review B2: the model must lie between -15 % and +5 % of a 200-sample Monte Carlo at the design point
    found = flips.monte_carlo(tmp_path, comparator_netlist, MONTE_CARLO_SEEDS, span=MONTE_CARLO_SPAN, steps=10)
    assert max(abs(value) for value in found) < 1000 * MONTE_CARLO_SPAN, "a flip point lies at the bracket edge"
    sigma = float(np.std(found, ddof=1))
    assert 0.85 <= at_reset.sigma_mv / sigma <= 1.05, (at_reset.sigma_mv, sigma)


@pytest.fixture(scope="module")
def input_pair_flips(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    return [flips.input_pair_offset(folder / f"seed{seed}", seed) for seed in range(1, 201)]


def static_input_pair_mv():
    # the bench holds M3 and M4 at their integration bias (sources 1.07 V, gates 0.3 V, drains 0.3 V)
    sizes = tomllib.loads((ROOT / "design" / "comparator" / "sizes.toml").read_text())["input_pair"]
    terms = offset.static_terms("sg13_lv_pmos", "tt", sizes["w"] * 1e-6, sizes["l"] * 1e-6, 1, 0.77, 0.77)
    return math.sqrt(sum(value ** 2 for value in terms.values()))


FORTY_SEEDS = ("seeds 1 to 40 of the pair alone draw 2.78 mV, 18 % under the 3.39 mV of seeds 1 to 200")


@pytest.mark.xfail(reason=f"{FORTY_SEEDS}; the static terms give 3.63 mV", strict=False)
def test_static_input_pair_terms_against_40_samples_of_the_pair_alone(input_pair_flips):
    assert static_input_pair_mv() == pytest.approx(float(np.std(input_pair_flips[:40], ddof=1)), rel=0.3)


@pytest.mark.xfail(reason=f"{FORTY_SEEDS}; the comparator's terms give 4.21 mV, because its integration weighs the "
                          "length spread more than a pair held at one bias", strict=False)
def test_input_pair_terms_against_40_samples_of_the_pair_alone(input_pair_flips, at_reset):
    predicted = math.sqrt(sum(value ** 2 for value in at_reset.terms["M3/M4"].values()))
    assert predicted == pytest.approx(float(np.std(input_pair_flips[:40], ddof=1)), rel=0.3)


def test_static_input_pair_terms_against_200_samples_of_the_pair_alone(input_pair_flips):
    assert static_input_pair_mv() == pytest.approx(float(np.std(input_pair_flips, ddof=1)), rel=0.3)


def test_input_pair_terms_against_200_samples_of_the_pair_alone(input_pair_flips, at_reset):
    predicted = math.sqrt(sum(value ** 2 for value in at_reset.terms["M3/M4"].values()))
    assert predicted == pytest.approx(float(np.std(input_pair_flips, ddof=1)), rel=0.3)


# the command

def predict(arguments=(), **environment):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings |= {"PYTHONPATH": str(ROOT)}
    for key, value in environment.items():
        if value is None:
            settings.pop(key, None)
        else:
            settings[key] = value
    return subprocess.run([sys.executable, "-m", "wrasp.cli", "predict", *arguments], cwd=ROOT, env=settings,
                          capture_output=True, text=True, timeout=300)


def test_predict_prints_the_bench_figures():
    done = predict(SIGNOFF_NETLIST=str(FIXTURES / "comparator_extracted.spice"), SIGNOFF_CORNER="tt")
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name in ("offset_sigma_mv", "offset_mv", "m14_m15_g", "m3_m4_threshold_mv", "von_ff", "vop_ff",
                 "von_minus_vop_af", "noise_mv", "m3_m4_noise_mv", "unpaired_noise_mv"):
        assert math.isfinite(float(found[name])), name
    assert float(found["von_minus_vop_af"]) == pytest.approx(5.13, abs=0.01)


@pytest.mark.parametrize("arguments, environment, message", [
    ((), {}, "no netlist given and SIGNOFF_NETLIST is not set"),
    (("--netlist", "tests/cases/missing.spice"), {}, "cannot read"),
    (("--netlist", "tests/cases/reader_garbled_width.spice"), {}, "reader_garbled_width.spice:"),
    (("--netlist", "tests/fixtures/comparator_schematic.spice", "--corner", "nokit"), {}, "unknown corner nokit"),
    (("--netlist", "tests/fixtures/comparator_schematic.spice"), {"PDK_ROOT": None}, "PDK_ROOT"),
])
def test_predict_refuses_bad_input(arguments, environment, message):
    done = predict(arguments, **environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""
