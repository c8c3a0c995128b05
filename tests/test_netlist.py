import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from wrasp import schematic, topology
from wrasp.sizes import device_sizes, load

REPOSITORY = Path(__file__).resolve().parents[1]
SIZES = REPOSITORY / "design" / "comparator" / "sizes.toml"
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = REPOSITORY / "benches" / "comparator"
SCRIPT = REPOSITORY / "scripts" / "netlist.sh"


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def microns(value):
    if not value.endswith("u"):
        raise ValueError(f"{value} is not in microns")
    return float(value[:-1])


def netlist_problems(text, sizes):
    """Every way the netlist differs from the topology and the sizes, empty when it matches."""
    problems = []
    lines = cards(text)
    if not lines:
        return ["netlist is empty"]

    header = lines[0].split()
    if header[:2] != [".subckt", "comparator"]:
        problems.append(f"netlist starts with {lines[0]!r}, not .subckt comparator")
    elif tuple(header[2:]) != topology.PORTS:
        problems.append(f"ports are {' '.join(header[2:])}, not {' '.join(topology.PORTS)}")
    if lines[-1].lower() != ".ends":
        problems.append(f"netlist ends with {lines[-1]!r}, not .ends")

    expected = device_sizes(sizes)
    seen = set()
    for line in lines[1:-1]:
        fields = line.split()
        if not fields[0].upper().startswith("XM"):
            problems.append(f"unexpected line {line!r}")
            continue
        name = fields[0][1:]
        if name not in expected:
            problems.append(f"{fields[0]} is not a device of the topology")
            continue
        if name in seen:
            problems.append(f"{fields[0]} appears twice")
        seen.add(name)

        device = topology.device(name)
        nets = fields[1:5]
        if nets != [device.drain, device.gate, device.source, device.bulk]:
            problems.append(f"{fields[0]} connects {' '.join(nets)}")
        if len(fields) < 6 or fields[5] != device.model:
            problems.append(f"{fields[0]} is not a {device.model}")
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        size = expected[name]
        try:
            if not math.isclose(microns(parameters["w"]), size.w, abs_tol=1e-9):
                problems.append(f"{fields[0]} has w={parameters['w']}, not {size.w}u")
            if not math.isclose(microns(parameters["l"]), size.l, abs_tol=1e-9):
                problems.append(f"{fields[0]} has l={parameters['l']}, not {size.l}u")
            if int(parameters["ng"]) != size.ng:
                problems.append(f"{fields[0]} has ng={parameters['ng']}, not {size.ng}")
            if parameters["m"] != "1":
                problems.append(f"{fields[0]} has m={parameters['m']}")
        except (KeyError, ValueError) as error:
            problems.append(f"{fields[0]} has a bad or missing parameter ({error})")

    for name in sorted(set(expected) - seen):
        problems.append(f"X{name} is missing")
    return problems


def comparator_instances(text):
    """Nets of every instance of comparator in a SPICE deck."""
    instances = []
    # the first line of a deck is its title
    for line in cards("\n".join(text.splitlines()[1:])):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields if "=" not in field]
        if positional[-1].lower() == "comparator":
            instances.append((fields[0], positional[1:-1]))
    return instances


def bench_problems(path, ports):
    instances = comparator_instances(path.read_text())
    if not instances:
        return [f"{path.name} holds no instance of comparator"]
    return [f"{path.name}: {name} connects {' '.join(nets)}, the ports are {' '.join(ports)}"
            for name, nets in instances if tuple(nets) != tuple(ports)]


def run_netlist(schematic_path, out_dir, home):
    assert shutil.which("xschem"), "xschem is not installed"
    env = dict(os.environ, HOME=str(home))
    return subprocess.run([str(SCRIPT), str(schematic_path), str(out_dir)], cwd=REPOSITORY, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def sizes():
    return load(SIZES)[0]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    views = tmp_path_factory.mktemp("views")
    home = tmp_path_factory.mktemp("home")
    out = tmp_path_factory.mktemp("netlist")
    schematic.write(SIZES, views)
    result = run_netlist(views / "comparator.sch", out, home)
    assert result.returncode == 0, result.stderr
    return (out / "comparator.spice").read_text()


# netlist of a fresh schematic

def test_netlist_matches_topology_and_sizes(netlist, sizes):
    assert netlist_problems(netlist, sizes) == []


def test_netlist_has_no_deck_lines(netlist):
    for line in cards(netlist):
        keyword = line.split()[0].lower()
        assert keyword in (".subckt", ".ends") or keyword.startswith("xm"), line


def test_port_order_comes_from_symbol(tmp_path):
    views = tmp_path / "views"
    schematic.write(SIZES, views)
    symbol = views / "comparator.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    outp = next(index for index, line in enumerate(lines) if "{name=outp " in line)
    lines[outp], lines[outp + 1] = lines[outp + 1], lines[outp]
    symbol.write_text("".join(lines))
    home = tmp_path / "home"
    home.mkdir()
    result = run_netlist(views / "comparator.sch", tmp_path / "netlist", home)
    assert result.returncode == 0, result.stderr
    header = cards((tmp_path / "netlist" / "comparator.spice").read_text())[0].split()
    assert header[-3:] == ["outn", "outp", "rdy"]


def test_plain_xschem_command_gives_same_netlist(tmp_path, netlist):
    assert shutil.which("xschem"), "xschem is not installed"
    views = tmp_path / "views"
    schematic.write(SIZES, views)
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "netlist"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "-o", str(out),
                             str(views / "comparator.sch")],
                            cwd=REPOSITORY, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert cards((out / "comparator.spice").read_text()) == cards(netlist)


def test_failed_netlist_leaves_old_file(tmp_path):
    views = tmp_path / "views"
    schematic.write(SIZES, views)
    broken = views / "comparator.sch"
    broken.write_text(broken.read_text().replace("sg13_lv_nmos.sym", "sg13_lv_nokit.sym"))
    out = tmp_path / "netlist"
    out.mkdir()
    (out / "comparator.spice").write_text("old netlist\n")
    home = tmp_path / "home"
    home.mkdir()
    result = run_netlist(broken, out, home)
    assert result.returncode != 0
    assert (out / "comparator.spice").read_text() == "old netlist\n"
    assert sorted(path.name for path in out.iterdir()) == ["comparator.spice"]


def test_missing_schematic_fails(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = run_netlist(tmp_path / "comparator.sch", tmp_path / "netlist", home)
    assert result.returncode != 0


def test_xschem_saves_views_unchanged(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    views = tmp_path / "views"
    schematic.write(SIZES, views)
    home = tmp_path / "home"
    home.mkdir()
    saved = tmp_path / "saved"
    saved.mkdir()
    command = (f"xschem saveas {saved / 'comparator.sch'} schematic; "
               f"xschem load {views / 'comparator.sym'}; "
               f"xschem saveas {saved / 'comparator.sym'} symbol")
    result = subprocess.run(["xschem", "-q", "-x", "--rcfile", "xschem/xschemrc", "--command", command,
                             str(views / "comparator.sch")],
                            cwd=REPOSITORY, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    for name in ("comparator.sch", "comparator.sym"):
        assert (saved / name).read_text() == (views / name).read_text()


# benches

def test_benches_use_the_port_order(netlist):
    ports = cards(netlist)[0].split()[2:]
    problems = []
    for path in sorted(BENCHES.glob("*.sp")):
        problems.extend(bench_problems(path, ports))
    assert problems == []


# the checks themselves

def test_swapped_bench_ports_are_found():
    problems = bench_problems(CASES / "bench_ports_swapped.sp", topology.PORTS)
    assert len(problems) == 1
    assert "Xdut" in problems[0]


def test_continued_bench_instance_is_read():
    assert bench_problems(CASES / "bench_ports_continued.sp", topology.PORTS) == []


def test_bench_without_comparator_fails():
    assert bench_problems(CASES / "bench_without_comparator.sp", topology.PORTS) != []


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_problems(tmp_path / "missing.sp", topology.PORTS)


def edit_device(text, name, old, new):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"X{name} "):
            lines[index] = line.replace(old, new, 1)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"X{name} not found")


def drop_device(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"X{name} ")) + "\n"


@pytest.mark.parametrize("change, expected", [
    (lambda text: edit_device(text, "M3", "w=4.0u", "w=4.005u"), "XM3 has w="),
    (lambda text: edit_device(text, "M3", "l=0.25u", "l=0.13u"), "XM3 has l="),
    (lambda text: edit_device(text, "M3", "ng=4", "ng=2"), "XM3 has ng="),
    (lambda text: edit_device(text, "M3", "m=1", "m=2"), "XM3 has m="),
    (lambda text: edit_device(text, "M1", "von vop", "vop von"), "XM1 connects"),
    (lambda text: edit_device(text, "M1", "sg13_lv_nmos", "sg13_lv_pmos"), "XM1 is not"),
    (lambda text: drop_device(text, "M41"), "XM41 is missing"),
    (lambda text: text.replace(".ends", "XM42 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends"), "XM42 is not"),
    (lambda text: text.replace(".ends", ".ends\n.end"), "not .ends"),
    (lambda text: text.replace(".ends", ".include models.lib\n.ends"), "unexpected line"),
    (lambda text: text.replace("outp outn rdy", "outn outp rdy", 1), "ports are"),
    (lambda text: text.replace(".subckt comparator", ".subckt other"), "not .subckt comparator"),
    (lambda text: "", "empty"),
])
def test_netlist_faults_are_found(netlist, sizes, change, expected):
    problems = netlist_problems(change(netlist), sizes)
    assert any(expected in problem for problem in problems), problems

