"""The noise bench (wrasp.noise): its probit fit, its generators against ngspice's .noise, a known input noise
recovered through the comparator, and its refusals."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import trapezoid
from scipy.signal import welch

import spice
from wrasp import mosfet, netlist, ngspice, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "tests" / "fixtures" / "comparator_extracted.spice"
BOLTZMANN = 1.380649e-23


# the probit fit on synthetic decisions

def synthetic(sigma, count, seed, flip=0.1e-3, levels=15, falling=False):
    """Decisions of a comparator with a known flip point and noise, on the bench's ladder over three sigmas."""
    inputs = noise.ladder(flip, 3 * sigma, levels, count)
    if falling:
        inputs = inputs[::-1]
    draws = np.random.default_rng(seed).normal(0.0, sigma, count)
    return inputs, [int(value + draw > flip) for value, draw in zip(inputs, draws)]


@pytest.mark.parametrize("sigma", [0.2e-3, 2e-3])
@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
def test_probit_recovers_a_known_sigma(sigma, falling):
    inputs, decisions = synthetic(sigma, 400, seed=20261226, falling=falling)
    fit = noise.probit(inputs, decisions)
    # 400 decisions over three sigmas leave a standard error of about 9 %; the tolerance is three of them
    assert 0.05 < fit.sigma_error / fit.sigma < 0.13, fit
    assert abs(fit.sigma - sigma) < 3 * fit.sigma_error, fit
    assert abs(fit.flip - 0.1e-3) < 3 * fit.flip_error, fit


def test_probit_standard_error_matches_the_spread_of_repeated_runs():
    # the tolerance of every noise test rests on the fit's own standard error (design review B5)
    fits = [noise.probit(*synthetic(1e-3, 400, seed=seed)) for seed in range(1, 201)]
    spread = np.std([fit.sigma for fit in fits], ddof=1)
    reported = np.mean([fit.sigma_error for fit in fits])
    assert abs(spread / reported - 1) < 0.2, (spread, reported)


def test_probit_order_of_the_decisions_does_not_matter():
    inputs, decisions = synthetic(0.5e-3, 400, seed=7)
    forward = noise.probit(inputs, decisions)
    backward = noise.probit(inputs[::-1], decisions[::-1])
    assert math.isclose(forward.sigma, backward.sigma, rel_tol=1e-6)
    assert math.isclose(forward.flip, backward.flip, rel_tol=1e-6, abs_tol=1e-12)


@pytest.mark.parametrize("value", [0, 1], ids=["all low", "all high"])
def test_probit_refuses_decisions_all_on_one_side(value):
    inputs = noise.ladder(0.0, 3e-3, 15, 400)
    with pytest.raises(noise.NoiseError, match=f"all 400 decisions are {'high' if value else 'low'}"):
        noise.probit(inputs, [value] * 400)


def test_probit_refuses_separated_decisions():
    inputs = noise.ladder(0.0, 3e-3, 15, 400)
    with pytest.raises(noise.NoiseError, match="separated"):
        noise.probit(inputs, [int(value > 0) for value in inputs])


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 1e-3, 2e-3], [0, 1]),
    ([0.0, 1e-3, math.nan], [0, 1, 1]),
    ([0.0, 1e-3, 2e-3], [0, 2, 1]),
    ([0.0], [1]),
], ids=["unequal counts", "nan input", "decision of 2", "one decision"])
def test_probit_refuses_garbled_decisions(inputs, decisions):
    with pytest.raises(noise.NoiseError):
        noise.probit(inputs, decisions)


def test_ladder_gives_every_level_both_signs_of_history():
    inputs = noise.ladder(0.0, 1e-3, 15, 300)
    for level in set(inputs):
        after_positive = sum(1 for number, value in enumerate(inputs) if value == level and number % 2 == 0)
        after_negative = sum(1 for number, value in enumerate(inputs) if value == level and number % 2 == 1)
        assert after_positive == after_negative == 10
    # any ten in a row spread over the range
    assert min(inputs[:10]) == pytest.approx(-1e-3) and max(inputs[:10]) > 0.5e-3


# the parts of the bench read from ngspice

def test_least_integration_time_of_either_history_in_both_orders():
    timing = noise.Timing(10e-9, 8.4e-9)
    times = np.linspace(0, timing.end, 4001)

    def trajectory(rise):
        clk = np.where(times < timing.edge + 25e-12, 1.2, 0.0)
        latch = np.clip((times - timing.edge) / rise, 0, None) * 0.4
        return times, {"clk": clk, "von": latch, "vop": latch, "clk2": np.where(times < timing.edge + 900e-12, 1.2, 0.0)}

    slow, fast = trajectory(200e-12), trajectory(100e-12)
    for order in ([slow, fast], [fast, slow]):
        found = noise.least_integration(order, timing, 0.4, 1.2)
        assert found == pytest.approx(100e-12 - 25e-12, abs=3e-12)


def test_integration_that_never_reaches_the_threshold_fails():
    timing = noise.Timing(10e-9, 8.4e-9)
    times = np.linspace(0, timing.end, 401)
    flat = {"clk": np.where(times < timing.edge, 1.2, 0.0), "von": 0 * times, "vop": 0 * times}
    with pytest.raises(noise.NoiseError, match="threshold"):
        noise.least_integration([(times, flat)], timing, 0.4, 1.2)


def test_latch_enabled_ahead_of_integration_is_refused():
    timing = noise.Timing(10e-9, 8.4e-9)
    times = np.linspace(0, timing.end, 4001)
    latch = np.clip((times - timing.edge) / 400e-12, 0, None) * 0.4
    early = {"clk": np.where(times < timing.edge, 1.2, 0.0), "von": latch, "vop": latch,
             "clk2": np.where(times < timing.edge + 100e-12, 1.2, 0.0)}
    with pytest.raises(noise.NoiseError, match="the latch PMOS then decide"):
        noise.least_integration([(times, early)], timing, 0.4, 1.2)
    early["clk2"] = np.where(times < timing.edge + 500e-12, 1.2, 0.0)
    assert noise.least_integration([(times, early)], timing, 0.4, 1.2) == pytest.approx(400e-12, abs=3e-12)


def decisions_from(tmp_path, monkeypatch, log):
    """The decisions that _decide reads from a log that ngspice is made to print, for either sign."""
    for number in range(2):
        (tmp_path / f"noisy{number}.spice").write_text("* noisy netlist\n")
    monkeypatch.setattr(noise, "_simulate", lambda *args, **kwargs: log)
    run = noise.Run(EXTRACTED, ngspice.corners()["tt"], tmp_path, 1, "")
    unresolved = [0]
    found = noise._decide(run, tmp_path, noise.Timing(10e-9, 8.4e-9), (0.3, -0.3), {0.3: {}, -0.3: {}},
                          [0.0, 1e-3], 1, [], unresolved)
    return found, unresolved[0]


def test_decisions_and_unresolved_ones_are_read(tmp_path, monkeypatch):
    assert decisions_from(tmp_path, monkeypatch, "decision 0 1 0\n") == ([1, 1], 2)


@pytest.mark.parametrize("log", ["decision 0 0.5 1\n", "decision 0 1\n", "decision 0 nan 1\n", ""],
                         ids=["half a decision", "no resolved flag", "nan", "no decision"])
def test_garbled_decision_fails(tmp_path, monkeypatch, log):
    with pytest.raises(noise.NoiseError):
        decisions_from(tmp_path, monkeypatch, log)


def test_states_are_read_with_every_digit():
    log = "state von\nstate = 1.234567890123e-01\nstate vop\nstate = -2.5e-06\n"
    assert noise._states(log) == {"von": 0.1234567890123, "vop": -2.5e-06}


def test_garbled_state_fails():
    with pytest.raises(noise.NoiseError, match="nan"):
        noise._states("state von\nstate = nan\n")


def test_decision_lines_must_all_be_there():
    with pytest.raises(noise.NoiseError, match="printed 2 decision lines, expected 3"):
        noise._values("decision 0 1\ndecision 1 0\n", "decision", 3)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 0 1 2\n 1 2 3\n"],
                         ids=["empty", "one row", "not a number", "a column too many"])
def test_garbled_trajectory_fails(tmp_path, text):
    path = tmp_path / "trajectory.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise._trajectory(path, ["a"])


def test_missing_trajectory_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise._trajectory(tmp_path / "absent.txt", ["a"])


# the command's refusals, none of which runs ngspice

def bench(*args):
    return noise.main(["--netlist", str(EXTRACTED), "--corner", "tt", *args])


@pytest.mark.parametrize("path, message", [
    (CASES / "noise_no_mosfet.spice", "has no MOSFET"),
    (CASES / "reader_garbled_width.spice", "cannot be read"),
    (CASES / "noise_absent.spice", "cannot read"),
], ids=["no MOSFET", "garbled width", "no file"])
def test_netlist_the_bench_cannot_use_fails(tmp_path, capsys, path, message):
    assert noise.main(["--netlist", str(path), "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("args, message", [
    (["--decisions", "39"], "39 decisions"),
    (["--decisions", str(noise.LIMIT + 1)], f"{noise.LIMIT + 1} decisions"),
    (["--input-noise", "0.1"], "input noise"),
    (["--input-noise=-1e-3"], "input noise"),
    (["--seed", "-1"], "negative"),
    (["--corner", "nokit"], "unknown corner nokit"),
], ids=["one decision too few", "one decision too many", "input noise at its limit", "negative input noise",
        "negative seed", "unknown corner"])
def test_bad_options_fail_before_any_run(tmp_path, capsys, monkeypatch, args, message):
    monkeypatch.setattr(ngspice, "run", lambda *a, **k: pytest.fail("ngspice ran"))
    assert bench("--folder", str(tmp_path), *args) == 1
    assert message in capsys.readouterr().err


def test_netlist_without_signoff_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# the range the bench serves

def netlist_of(folder, sizes):
    """The schematic netlist of a size point, written and netlisted as the flow does."""
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    subprocess.run([sys.executable, "-m", "wrasp.cli", "schematic", "--sizes", str(sizes), "--out", str(folder)],
                   cwd=ROOT, check=True, env=environment)
    subprocess.run([str(ROOT / "scripts" / "netlist.sh"), str(folder / "comparator.sch"), str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    return folder / "comparator.spice"


def test_smallest_size_point_is_measured(tmp_path, capsys):
    path = netlist_of(tmp_path, CASES / "sizes_smallest.toml")
    assert noise.main(["--netlist", str(path), "--corner", "tt", "--folder", str(tmp_path / "run"),
                       "--decisions", "40"]) == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert 0 < float(found["noise_mv"]) < 100 and found["noise_decisions"] == "40"


@pytest.mark.parametrize("case", ["sizes_largest", "sizes_mixed"])
def test_latch_enabled_ahead_of_integration_is_refused_by_the_bench(tmp_path, capsys, case):
    # as the integration model refuses them (tests/test_model.py)
    path = netlist_of(tmp_path, CASES / f"{case}.toml")
    assert noise.main(["--netlist", str(path), "--corner", "tt", "--folder", str(tmp_path / "run"),
                       "--decisions", "40"]) == 1
    assert "the latch PMOS then decide" in capsys.readouterr().err


# the generator against ngspice's .noise

BAND = (2e9, 8e9)
STEP = 5e-12
LENGTH = 400e-9


def band_power(folder):
    """Output noise power in BAND from the transient's waveform, with its standard error from 16 blocks, and from
    the noise analysis's spectrum."""
    waveform = np.loadtxt(folder / "waveform.txt")
    spectrum = np.loadtxt(folder / "spectrum.txt")
    times, values = waveform[:, 0], waveform[:, 1] - waveform[:, 1].mean()
    rate = 1 / (times[1] - times[0])

    def power(samples):
        frequencies, density = welch(samples, fs=rate, nperseg=2000)
        chosen = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
        return trapezoid(density[chosen], frequencies[chosen])

    blocks = [power(block) for block in np.array_split(values, 16)]
    return power(values), np.std(blocks, ddof=1) / math.sqrt(len(blocks)), trapezoid(spectrum[:, 1] ** 2,
                                                                                       spectrum[:, 0])


def generator_deck(title, circuit, generators, source):
    return "\n".join([title, *circuit, *generators, ".control", "set num_threads=1", "setseed 11",
                      f"noise v(out) {source} lin 601 {BAND[0]:g} {BAND[1]:g}", "setplot noise1",
                      "wrdata spectrum.txt onoise_spectrum", f"tran {STEP:g} {LENGTH:g} 0 {STEP:g}",
                      "linearize v(out)", "wrdata waveform.txt v(out)", ".endc"])


def test_generator_on_a_resistor_gives_its_noise(tmp_path):
    # the resistor's own noise in .noise, the bench's generator with the conductance 1 / R in the transient
    resistance = 10e3
    resistor = netlist.Device("R1", "resistor", "resistor", "out", "", "vss", "", 0, 0, 1, 1, 0)
    amplitude = math.sqrt(4 * BOLTZMANN * 300.15 / resistance / (2 * STEP))
    generators = noise._generators([resistor], [np.array([amplitude, amplitude])], np.array([0, LENGTH]), STEP, 0.0)
    circuit = ["Vss vss 0 0", "Iin vss out dc 0 ac 1", f"R1 out vss {resistance:g}", "C1 out vss 10f"]
    spice.run(tmp_path, generator_deck("generator on a resistor", circuit, generators, "Iin"))
    found, error, expected = band_power(tmp_path)
    assert abs(found - expected) < 4 * error, (found, error, expected)


def test_generator_on_a_common_source_stage_gives_its_noise(tmp_path):
    # 4/0.25 um in fingers of 1 um, the width of the device tables; the load resistor is noiseless in both runs
    circuit = ["Vdd vdd 0 1.2", "Vss vss 0 0", "Vg g 0 dc 0.55 ac 1", "RL vdd out 5k noisy=0", "CL out vss 10f",
               "X1 out g vss vss sg13_lv_nmos w=4u l=0.25u ng=4"]
    log = spice.run(tmp_path / "op", "\n".join(["operating point", *circuit, ".control", "op",
                                                "let vout = v(out)", "print vout", ".endc"]))
    out = spice.values(log)["vout"][0]
    device = netlist.Device("X1", "sg13_lv_nmos", "nmos", "out", "g", "vss", "vss", 4e-6, 0.25e-6, 4, 1, 0)
    times = np.array([0.0, LENGTH])
    volts = {"out": np.full(2, out), "g": np.full(2, 0.55), "vss": np.zeros(2)}
    amplitudes = noise._amplitudes([device], ngspice.corners()["tt"], times, volts, times, STEP)
    generators = noise._generators([device], amplitudes, times, STEP, 0.0)
    spice.run(tmp_path, generator_deck("generator on a common-source stage", circuit, generators, "Vg"))
    found, error, expected = band_power(tmp_path)
    assert abs(found - expected) < 4 * error, (found, error, expected)


# the bench through the comparator

def test_bench_recovers_a_known_input_noise(tmp_path, capsys):
    # channel generators off, 0.5 mV rms at inp minus inn, one value a decision
    assert bench("--folder", str(tmp_path), "--no-channels", "--input-noise", "0.5e-3", "--decisions", "2500",
                 "--seed", "5") == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    sigma, error = float(found["noise_mv"]), float(found["noise_error_mv"])
    # 2500 decisions leave a standard error of about 3.5 %; the tolerance is three of them
    assert error < 0.025
    assert abs(sigma - 0.5) < 3 * error, found
    assert found["noise_decisions"] == "2500"


def test_model_noise_against_the_bench_at_tt(tmp_path, capsys):
    # the model's figure against a second simulation of the same netlist: the bench's 400 decisions at the seed of
    # signoff's nominal run; the model stood 13 to 20 % under the bench at four corners and 1 % at ss_cold
    predicted = noise.predict(netlist.read(EXTRACTED), "tt").sigma_mv
    assert bench("--folder", str(tmp_path), "--seed", "1") == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    measured = float(found["noise_mv"])
    assert abs(predicted / measured - 1) < 0.35, (predicted, found)
