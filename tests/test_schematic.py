import copy
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wrasp import schematic, topology
from wrasp.sizes import SizesError, device_sizes, load

REPOSITORY = Path(__file__).resolve().parents[1]
SIZES = REPOSITORY / "design" / "comparator" / "sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"
OLD_SCHEMATIC = "old schematic, must stay\n"


def run_schematic(sizes_path, out_dir):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), env.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "wrasp.cli", "schematic", "--sizes", str(sizes_path),
                           "--out", str(out_dir)],
                          cwd=REPOSITORY, env=env, capture_output=True, text=True, timeout=120)


def committed_sizes():
    return tomllib.loads(SIZES.read_text())


def toml_text(data):
    lines = []
    for table, values in data.items():
        lines.append(f"[{table}]")
        for key, value in values.items():
            if isinstance(value, dict):
                inner = ", ".join(f"{name} = {item!r}" for name, item in value.items())
                lines.append(f"{key} = {{ {inner} }}")
            else:
                lines.append(f"{key} = {value!r}")
        lines.append("")
    return "\n".join(lines)


def derived(tmp_path, change):
    data = copy.deepcopy(committed_sizes())
    change(data)
    path = tmp_path / "sizes.toml"
    path.write_text(toml_text(data))
    return path


def prepared_output(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "comparator.sch").write_text(OLD_SCHEMATIC)
    return out


def assert_refused(result, path, key, out):
    assert result.returncode == 1, result.stderr
    assert str(path) in result.stderr
    assert key in result.stderr
    assert "Traceback" not in result.stderr
    assert (out / "comparator.sch").read_text() == OLD_SCHEMATIC
    assert not (out / "comparator.sym").exists()


# rejected inputs

def drop_length(data):
    del data["input_pair"]["l"]


def off_grid(data):
    data["input_pair"]["w"] = 4.002


def short_length(data):
    data["reset"]["l"] = 0.125


def narrow_finger(data):
    data["reset"]["w"] = 0.29
    data["reset"]["ng"] = 2


def narrow_logic_finger(data):
    data["enable_delay"]["nmos"]["w"] = 0.145


def not_finite(data):
    data["input_pair"]["w"] = float("nan")


@pytest.mark.parametrize("change, key", [
    (drop_length, "input_pair.l"),
    (off_grid, "input_pair.w"),
    (short_length, "reset.l"),
    (narrow_finger, "reset.w"),
    (narrow_logic_finger, "enable_delay.nmos.w"),
    (not_finite, "input_pair.w"),
])
def test_bad_size_is_refused(tmp_path, change, key):
    path = derived(tmp_path, change)
    out = prepared_output(tmp_path)
    assert_refused(run_schematic(path, out), path, key, out)


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "missing" / "sizes.toml"
    out = prepared_output(tmp_path)
    assert_refused(run_schematic(path, out), path, "cannot read", out)


def test_garbled_file_is_refused(tmp_path):
    path = CASES / "garbled.toml"
    out = prepared_output(tmp_path)
    assert_refused(run_schematic(path, out), path, "not valid TOML", out)


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes(b"\xff\xfe[input_pair]\n")
    out = prepared_output(tmp_path)
    assert_refused(run_schematic(path, out), path, "not valid TOML", out)


def test_refused_sizes_create_no_folder(tmp_path):
    path = derived(tmp_path, drop_length)
    out = tmp_path / "new"
    result = run_schematic(path, out)
    assert result.returncode == 1
    assert not out.exists()


def test_write_raises_sizes_error(tmp_path):
    path = derived(tmp_path, short_length)
    with pytest.raises(SizesError, match="reset.l"):
        schematic.write(path, tmp_path / "out")


# accepted inputs

def at_limits(data):
    data["reset"]["w"] = 0.3
    data["reset"]["l"] = 0.13
    data["reset"]["ng"] = 2


def test_sizes_at_the_limits_are_accepted(tmp_path):
    path = derived(tmp_path, at_limits)
    out = tmp_path / "out"
    result = run_schematic(path, out)
    assert result.returncode == 0, result.stderr
    assert "name=M7\nl=0.13u\nw=0.3u\nng=2\n" in (out / "comparator.sch").read_text()


def test_committed_views_are_up_to_date(tmp_path):
    schematic.write(SIZES, tmp_path)
    for name in ("comparator.sch", "comparator.sym"):
        committed = REPOSITORY / "design" / "comparator" / name
        assert committed.read_bytes() == (tmp_path / name).read_bytes(), \
            f"{name} is stale, run wrasp schematic and commit the result"


def test_output_is_deterministic(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    assert run_schematic(SIZES, first).returncode == 0
    assert run_schematic(SIZES, second).returncode == 0
    for name in ("comparator.sch", "comparator.sym"):
        assert (first / name).read_bytes() == (second / name).read_bytes()


def test_existing_output_is_replaced(tmp_path):
    out = prepared_output(tmp_path)
    result = run_schematic(SIZES, out)
    assert result.returncode == 0, result.stderr
    assert (out / "comparator.sch").read_text() != OLD_SCHEMATIC
    assert (out / "comparator.sym").exists()


# contents

def test_views_say_they_are_generated(tmp_path):
    schematic.write(SIZES, tmp_path)
    for name in ("comparator.sch", "comparator.sym"):
        lines = (tmp_path / name).read_text().splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert lines[1] == "* generated by wrasp schematic from design/comparator/sizes.toml"
        assert "do not edit" in lines[2]


def test_schematic_holds_every_device_with_its_size(tmp_path):
    schematic.write(SIZES, tmp_path)
    text = (tmp_path / "comparator.sch").read_text()
    found = re.findall(r"^C \{sg13g2_pr/(sg13_lv_[np]mos)\.sym\} \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.M)
    instances = {}
    for symbol, body in found:
        attributes = dict(item.split("=", 1) for item in body.split())
        assert attributes["name"] not in instances
        instances[attributes["name"]] = (symbol, attributes)

    sizes, _ = load(SIZES)
    expected = device_sizes(sizes)
    assert sorted(instances) == sorted(device.name for device in topology.DEVICES)
    for device in topology.DEVICES:
        symbol, attributes = instances[device.name]
        size = expected[device.name]
        assert symbol == device.model
        assert attributes["model"] == device.model
        assert float(attributes["w"].removesuffix("u")) == pytest.approx(size.w)
        assert float(attributes["l"].removesuffix("u")) == pytest.approx(size.l)
        assert int(attributes["ng"]) == size.ng
        assert attributes["m"] == "1"
        assert attributes["spiceprefix"] == "X"


def test_schematic_ports_match_topology(tmp_path):
    schematic.write(SIZES, tmp_path)
    text = (tmp_path / "comparator.sch").read_text()
    pins = re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=(\w+)\}$", text, re.M)
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    assert [name for _, name in pins] == list(topology.PORTS)
    for kind, name in pins:
        assert kind == kinds[topology.PORT_DIRECTIONS[name]]


def test_symbol_pins_follow_port_order(tmp_path):
    schematic.write(SIZES, tmp_path)
    text = (tmp_path / "comparator.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", text, re.M)
    assert [name for name, _ in pins] == list(topology.PORTS)
    assert all(direction == topology.PORT_DIRECTIONS[name] for name, direction in pins)
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
