import math
import subprocess

import pytest

import spice
from wrasp import cli, devices, ngspice

TABLES = devices.FOLDER
OPERATING = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgs": "cgs", "cgd": "cgd", "cgb": "cgb",
             "cdd": "cdd", "cdg": "cdg", "cds": "cds", "css": "css", "csg": "csg", "csd": "csd",
             "cgsol": "cgsol", "cgdol": "cgdol", "vth": "vth"}
# half a unit in the fourth figure, and a little for the solver
ROUNDING = 5e-4 + 1e-6


def sources(model, vgs, vds, vsb, drain="d"):
    if model.endswith("nmos"):
        return [f"Vg g 0 {vgs}", f"Vd {drain} 0 {vds}", f"Vb 0 b {vsb}"]
    return [f"Vg 0 g {vgs}", f"Vd 0 {drain} {vds}", f"Vb b 0 {vsb}"]


def operating_point(folder, model, corner, l_um, vgs, vds, vsb):
    deck = "\n".join(["fresh operating point", *sources(model, vgs, vds, vsb),
                      f"X1 d g 0 b {model} w=1u l={l_um}u ng=1 m=1", ".control", "op",
                      *(f"let {column} = @n.x1.n{model}[{name}]" for column, name in OPERATING.items()),
                      "print " + " ".join(OPERATING), ".endc"])
    found = spice.values(spice.run(folder, deck, corner_name=corner))
    return {column: found[column][0] for column in OPERATING}


def copy_table(folder, model="sg13_lv_nmos", corner="tt"):
    name = f"{model}_{corner}.csv"
    (folder / name).write_text((TABLES / name).read_text())
    return folder / name


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


# committed tables against fresh runs

@pytest.mark.parametrize("model, corner, point", [
    ("sg13_lv_nmos", "tt", (0.13, 0.6, 0.5, 0.0)),
    ("sg13_lv_pmos", "tt", (0.5, 0.8, 1.2, 0.4)),
    ("sg13_lv_nmos", "ss_hot", (1.0, 0.4, 0.05, 0.4)),
    ("sg13_lv_pmos", "ss_hot", (0.13, 1.3, 0.05, 0.0)),
])
def test_table_matches_a_fresh_operating_point(tmp_path, model, corner, point):
    row = devices.load(model, corner).row(*point)
    fresh = operating_point(tmp_path, model, corner, *point)
    for column, value in fresh.items():
        assert abs(row[column] - value) <= ROUNDING * abs(value) + 1e-24, f"{column}: table {row[column]}, fresh {value}"


@pytest.mark.parametrize("model, corner, point", [
    ("sg13_lv_nmos", "tt", (0.25, 0.6, 0.5, 0.0)),
    ("sg13_lv_pmos", "ss_hot", (0.13, 0.8, 1.2, 0.4)),
])
def test_noise_column_matches_a_fresh_noise_analysis(tmp_path, model, corner, point):
    # the drain current through a unit transresistance, as the sweep reads it, but one device alone
    l_um, vgs, vds, vsb = point
    row = devices.load(model, corner).row(*point)
    gate = sources(model, vgs, vds, vsb)
    gate[0] += " ac 1"
    deck = "\n".join(["fresh noise", *gate, f"X1 d g 0 b {model} w=1u l={l_um}u ng=1 m=1", "H1 o 0 Vd 1",
                      ".control", f"noise v(o) Vg lin 1 {devices.NOISE_FREQUENCY:g} {devices.NOISE_FREQUENCY:g}",
                      "setplot noise1", "let density = onoise_spectrum", "print density", ".endc"])
    fresh = spice.values(spice.run(tmp_path, deck, corner_name=corner))["density"][0] ** 2
    assert abs(row["sid"] / fresh - 1) <= 2 * ROUNDING, f"table {row['sid']}, fresh {fresh}"


def test_junction_fit_reproduces_a_third_geometry(tmp_path):
    # pmos at ff_cold, drain 0.6 V reverse biased: w = 3 um with the kit's own drain (AD = w * z1 = 1.02 pm2,
    # PD = 2 * (w + z1) = 6.68 um), a width outside the fitted 1 and 2 um, within 2 %
    model, corner, vj, width = "sg13_lv_pmos", "ff_cold", 0.6, 3e-6
    deck = "\n".join(["third junction geometry", *sources(model, 0, vj, 0, drain="d"),
                      f"X1 d 0 0 0 {model} w=3u l=0.13u ng=1 m=1", ".control", "op",
                      f"let cjd = @n.x1.n{model}[cjd]", "print cjd", ".endc"])
    fresh = spice.values(spice.run(tmp_path, deck, corner_name=corner))["cjd"][0]
    fit = devices.junction(model, corner)[vj]
    estimate = fit.capacitance(width * 0.34e-6, 2 * (width + 0.34e-6), width)
    assert abs(estimate / fresh - 1) < 0.02, f"fit {estimate}, fresh {fresh}"


@pytest.mark.parametrize("model", devices.MODELS)
def test_psp_capacitances_are_charge_derivatives(tmp_path, model):
    # the gate current under a 1 V ac on the gate and on the source, against PSP's intrinsic and overlap parts
    nmos = model.endswith("nmos")
    gate_current = "-imag(i(Vg))" if nmos else "imag(i(Vg))"
    gate_sign = 1 if nmos else -1
    device = f"@n.x1.n{model}"
    deck = "\n".join(["capacitance signs", *sources(model, 0.6, 0.4, 0), "Vs s 0 0",
                      f"X1 d g s b {model} w=1u l=0.13u ng=1 m=1", ".control", "op",
                      *(f"let {name} = {device}[{name}]" for name in ("cgg", "cgs", "cgsol", "cgdol")),
                      "print cgg cgs cgsol cgdol",
                      "alter @Vg[acmag]=1", "ac lin 1 1e6 1e6",
                      f"let gate = {gate_current}/(2*pi*1e6)*{gate_sign}", "print gate",
                      "alter @Vg[acmag]=0", "alter @Vs[acmag]=1", "ac lin 1 1e6 1e6",
                      f"let source = -{gate_current}/(2*pi*1e6)", "print source", ".endc"])
    found = {name: values[-1] for name, values in spice.values(spice.run(tmp_path, deck)).items()}
    assert found["cgg"] > 0 and found["cgs"] > 0
    assert math.isclose(found["gate"], found["cgg"] + found["cgsol"] + found["cgdol"], rel_tol=0.01), found
    assert math.isclose(found["source"], found["cgs"] + found["cgsol"], rel_tol=0.01), found


# sanity of the data

@pytest.mark.parametrize("model", devices.MODELS)
@pytest.mark.parametrize("corner", list(ngspice.corners()))
def test_current_rises_with_gate_voltage(model, corner):
    table = devices.load(model, corner)
    assert len(table) == devices.GRID.rows == 896
    grid = table.grid
    for l_um in grid.lengths:
        for vds in grid.vds:
            for vsb in grid.vsb:
                currents = [table.row(l_um, vgs, vds, vsb)["id"] for vgs in grid.vgs]
                assert all(low < high for low, high in zip(currents, currents[1:])), (l_um, vds, vsb, currents)


def test_short_pmos_threshold_at_tt():
    # 0.395 V to 0.499 V over every vgs, vds and vsb of the committed table
    table = devices.load("sg13_lv_pmos", "tt")
    thresholds = [table["vth"][row] for row in range(len(table)) if table["l_um"][row] == 0.13]
    assert len(thresholds) == 112
    assert 0.2 < min(thresholds) and max(thresholds) < 0.6, (min(thresholds), max(thresholds))


@pytest.mark.parametrize("model", devices.MODELS)
def test_junction_tables_hold_every_corner(model):
    for corner in ngspice.corners():
        assert sorted(devices.junction(model, corner)) == list(devices.JUNCTION_VJ)


# the row limit

def refuse_ngspice(*args, **kwargs):
    raise AssertionError("ngspice ran for a refused grid")


def test_grid_just_past_the_limit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", refuse_ngspice)
    grid = devices.Grid(lengths=tuple(0.13 + 0.1 * step for step in range(7)),
                        vgs=tuple(round(0.1 * step, 1) for step in range(11)),
                        vds=tuple(0.05 + 0.05 * step for step in range(13)), vsb=(0.0,))
    assert grid.rows == devices.ROW_LIMIT + 1
    with pytest.raises(devices.DevicesError, match="1001 rows a table, over the limit of 1000"):
        devices.write(tmp_path / "out", grid=grid)
    assert not (tmp_path / "out").exists()


def test_grid_at_the_limit_is_swept(tmp_path):
    grid = devices.Grid(lengths=tuple(round(0.13 + 0.05 * step, 2) for step in range(10)),
                        vgs=tuple(round(0.1 * step, 1) for step in range(10)),
                        vds=tuple(round(0.1 + 0.1 * step, 1) for step in range(10)), vsb=(0.0,))
    assert grid.rows == devices.ROW_LIMIT
    written = devices.write(tmp_path, ["sg13_lv_nmos"], ["tt"], grid)
    # one corner only, so no junction table
    assert [path.name for path in written] == ["sg13_lv_nmos_tt.csv"]
    table = devices.load("sg13_lv_nmos", "tt", tmp_path)
    assert len(table) == 1000 and table.grid == grid


def test_uneven_gate_sweep_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", refuse_ngspice)
    with pytest.raises(devices.DevicesError, match="vgs values"):
        devices.write(tmp_path / "out", grid=devices.Grid(vgs=(0.0, 0.1, 0.3)))
    assert not (tmp_path / "out").exists()


# names and failed runs

@pytest.mark.parametrize("option, name", [("--model", "nokit_nmos"), ("--corner", "nokit")])
def test_command_refuses_an_unknown_name(tmp_path, capsys, option, name):
    assert cli.main(["devices", "--out", str(tmp_path / "out"), option, name]) == 1
    assert name in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_without_kit_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["devices", "--out", str(tmp_path / "out")]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_runner_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on the PATH"):
        ngspice.run(tmp_path, "title\nR1 a 0 1k", ngspice.corners()["tt"])


def test_runner_reports_an_error_line(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed on .*deck.sp"):
        ngspice.run(tmp_path, "bad deck\nX1 d g 0 0 nokit_nmos w=1u l=1u\n.control\nop\n.endc",
                    ngspice.corners()["tt"])


def test_runner_reports_a_figure_not_printed():
    found = ngspice.tables("table 0.05 0 1\nIndex   v-sweep   id\n0\t0.0\t1e-9\n")
    assert ngspice.figure(found, "0.05 0 1", "id", 1) == [1e-9]
    with pytest.raises(ngspice.NgspiceError, match="no gm in table 0.05 0 1"):
        ngspice.figure(found, "0.05 0 1", "gm", 1)
    with pytest.raises(ngspice.NgspiceError, match="no id in table 1.2 0 1"):
        ngspice.figure(found, "1.2 0 1", "id", 1)
    with pytest.raises(ngspice.NgspiceError, match="1 values of id"):
        ngspice.figure(found, "0.05 0 1", "id", 14)


# the loader

def test_missing_table(tmp_path):
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_tt.csv: no such table"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


def test_garbled_value(tmp_path):
    path = copy_table(tmp_path)
    fields = path.read_text().splitlines()[6].split(",")
    fields[devices.COLUMNS.index("id")] = "1.2.3"
    replace_line(path, 7, ",".join(fields))
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_tt.csv:7: id = '1\.2\.3' is not a number"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


def test_missing_column(tmp_path):
    path = copy_table(tmp_path)
    replace_line(path, 2, ",".join(name for name in devices.COLUMNS if name != "gmb"))
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_tt.csv:2: missing column gmb"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


def test_unknown_column(tmp_path):
    path = copy_table(tmp_path)
    replace_line(path, 2, ",".join(devices.COLUMNS).replace("gmb", "gmbs"))
    with pytest.raises(devices.DevicesError, match=r"missing column gmb; unknown column gmbs"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


def test_table_without_generated_line(tmp_path):
    path = copy_table(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_tt.csv:1: the first line does not say"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


def test_table_of_another_corner(tmp_path):
    (tmp_path / "sg13_lv_nmos_ss_hot.csv").write_text((TABLES / "sg13_lv_nmos_tt.csv").read_text())
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_ss_hot.csv:1: .* does not name corner ss_hot"):
        devices.load("sg13_lv_nmos", "ss_hot", tmp_path)


def test_missing_row(tmp_path):
    path = copy_table(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_nmos_tt.csv: 895 rows do not fill the grid of 896"):
        devices.load("sg13_lv_nmos", "tt", tmp_path)


@pytest.mark.parametrize("loader", [devices.load, devices.junction])
def test_unknown_model(loader):
    with pytest.raises(devices.DevicesError, match="unknown model nokit_nmos"):
        loader("nokit_nmos", "tt")


@pytest.mark.parametrize("loader", [devices.load, devices.junction])
def test_unknown_corner(loader):
    with pytest.raises(devices.DevicesError, match="unknown corner nokit"):
        loader("sg13_lv_nmos", "nokit")


def test_garbled_junction_value(tmp_path):
    path = tmp_path / "sg13_lv_pmos_junction.csv"
    path.write_text((TABLES / path.name).read_text())
    replace_line(path, 3, "tt,0,abc,3.257e-11,-4.334e-12")
    with pytest.raises(devices.DevicesError, match=r"sg13_lv_pmos_junction.csv:3: area_f_m2 = 'abc' is not a number"):
        devices.junction("sg13_lv_pmos", "tt", tmp_path)
