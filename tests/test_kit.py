import math
import os
import shutil
from pathlib import Path

import pytest

from wrasp import kit

FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moshv_mismatch.lib",
         "sg13g2_moshv_mod_mismatch.lib")


@pytest.fixture
def own_kit(tmp_path, monkeypatch):
    """A PDK_ROOT of its own, holding the kit's four mismatch libraries as they are now, for editing."""
    source = kit.folder() / kit.MODELS
    models = tmp_path / "ihp-sg13g2" / kit.MODELS
    models.mkdir(parents=True)
    for name in FILES:
        shutil.copy(source / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def edit(path, old, new, count=-1):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, count))


def fails(*words, model="sg13_lv_nmos", name="ihp-sg13g2"):
    with pytest.raises(kit.KitError) as raised:
        kit.mismatch(model, name)
    message = str(raised.value)
    assert all(word in message for word in words), message
    return message


# the installed kit

@pytest.mark.parametrize("model, expected", [
    ("sg13_lv_nmos", (0.0039, 0.005, 4e-9, 2e-9)),
    ("sg13_lv_pmos", (0.0022, 0.0033, 4e-9, 2e-9)),
    ("sg13_hv_nmos", (0.007, 0.005, 3e-9, 3e-9)),
    ("sg13_hv_pmos", (0.0045, 0.004, 3e-9, 3e-9)),
])
def test_coefficients_of_the_installed_kit(model, expected):
    found = kit.mismatch(model)
    assert (found.delvto, found.factuo, found.dw, found.dl) == pytest.approx(expected, rel=1e-12)


def test_folder_of_the_installed_kit():
    assert kit.folder() == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert (kit.folder() / kit.MODELS / "cornerMOSlv.lib").is_file()


@pytest.mark.parametrize("w, l, m", [(1e-6, 1e-6, 1), (4e-6, 0.25e-6, 1), (0.5e-6, 0.5e-6, 4)])
def test_spread_of_one_square_micron(w, l, m):
    found = kit.spread("sg13_lv_nmos", w, l, m)
    assert found.delvto == pytest.approx(3.9e-3)
    assert found.factuo == pytest.approx(0.005)
    assert (found.w, found.l) == pytest.approx((4e-9, 2e-9))


def test_spread_falls_with_root_area():
    small = kit.spread("sg13_lv_pmos", 1e-6, 0.25e-6)
    large = kit.spread("sg13_lv_pmos", 4e-6, 0.25e-6)
    fourfold = kit.spread("sg13_lv_pmos", 1e-6, 0.25e-6, m=4)
    assert small.delvto == pytest.approx(2.2e-3 / math.sqrt(0.25))
    assert large.delvto == pytest.approx(small.delvto / 2) == pytest.approx(fourfold.delvto)
    assert large.factuo == pytest.approx(small.factuo / 2)
    assert large.w == small.w and large.l == small.l


@pytest.mark.parametrize("w, l, m, word", [
    (0.0, 1e-6, 1, "w"), (-1e-6, 1e-6, 1, "w"), (1e-6, 0.0, 1, "l"), (1e-6, math.nan, 1, "l"),
    (1e-6, 1e-6, 0, "m"), (1e-6, 1e-6, 1.5, "m"), (1e-6, 1e-6, True, "m")])
def test_spread_refuses_a_bad_size(w, l, m, word):
    with pytest.raises(ValueError, match=f"^{word} = "):
        kit.spread("sg13_lv_nmos", w, l, m)


def test_spread_just_inside_the_limits():
    assert kit.spread("sg13_lv_nmos", 1e-12, 1e-12, 1).delvto == pytest.approx(3.9e-3 / 1e-6)


# the kit folder

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails("PDK_ROOT is not set")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.folder()


def test_pdk_root_not_a_folder(tmp_path, monkeypatch):
    path = tmp_path / "file"
    path.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(path))
    fails("PDK_ROOT", str(path), "not a folder")


def test_unserved_kit_name(own_kit):
    fails("nokit", "not served", name="nokit")


def test_unserved_kit_name_with_a_folder(own_kit):
    (own_kit.parents[2] / "nokit").mkdir()
    fails("nokit", "not served", name="nokit")


def test_kit_folder_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails("ihp-sg13g2", str(tmp_path))


# the libraries

def test_copy_reads_as_the_installed_kit(own_kit):
    assert kit.mismatch("sg13_hv_pmos") == kit.mismatch("sg13_hv_pmos", "ihp-sg13g2")
    assert kit.mismatch("sg13_hv_pmos").delvto == pytest.approx(0.0045)


def test_read_at_every_call(own_kit):
    before = kit.mismatch("sg13_lv_pmos").delvto
    edit(own_kit / "sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm = 0.0044")
    assert kit.mismatch("sg13_lv_pmos").delvto == pytest.approx(2 * before)
    assert kit.spread("sg13_lv_pmos", 1e-6, 1e-6).delvto == pytest.approx(0.0044)


def test_unknown_model():
    fails("sg13g2_lv_nmos", "unknown model", model="sg13g2_lv_nmos")


@pytest.mark.parametrize("name", ["sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"])
def test_missing_file(own_kit, name):
    (own_kit / name).unlink()
    fails(name, "cannot read", model="sg13_hv_nmos")
    assert kit.mismatch("sg13_lv_nmos").delvto == pytest.approx(0.0039)


@pytest.mark.parametrize("parameter", ["delvto", "factuo", "dw", "dl"])
def test_missing_parameter(own_kit, parameter):
    path = own_kit / "sg13g2_moslv_mismatch.lib"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if f"sg13g2_lv_pmos_{parameter}_mm" not in line))
    fails("sg13g2_moslv_mismatch.lib", f"no parameter sg13g2_lv_pmos_{parameter}_mm", model="sg13_lv_pmos")


@pytest.mark.parametrize("text", ["0.0x39", "{0.0039}", "nan"])
def test_value_not_a_number(own_kit, text):
    edit(own_kit / "sg13g2_moslv_mismatch.lib", "= 0.0039", f"= {text}")
    fails("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm", text, "not a number")


def test_negative_value(own_kit):
    edit(own_kit / "sg13g2_moshv_mismatch.lib", "sg13g2_hv_nmos_dl_mm      = 3e-9", "sg13g2_hv_nmos_dl_mm = -3e-9")
    fails("sg13g2_hv_nmos_dl_mm", "negative", model="sg13_hv_nmos")


def test_parameter_set_twice(own_kit):
    path = own_kit / "sg13g2_moslv_mismatch.lib"
    path.write_text(path.read_text() + "\n.param sg13g2_lv_nmos_dw_mm = 5e-9\n")
    fails("sg13g2_lv_nmos_dw_mm", "twice")


def test_continued_parameter_card(own_kit):
    edit(own_kit / "sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm      = 2e-9",
         ".param sg13g2_lv_nmos_dl_mm\n+ = 2.5e-9")
    assert kit.mismatch("sg13_lv_nmos").dl == pytest.approx(2.5e-9)


# the forms in which the kit applies them

@pytest.mark.parametrize("old, new", [
    ("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)"),
    ("agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "agauss(1, sg13g2_lv_nmos_factuo_mm*sqrt(m*l*w*1e12)"),
    ("agauss(w, sg13g2_lv_nmos_dw_mm,", "agauss(w, w*sg13g2_lv_nmos_dw_mm,"),
    ("l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'", "l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 3))'"),
    ("delvto='agauss(0, sg13g2_lv_nmos_delvto_mm", "delvto='aunif(0, sg13g2_lv_nmos_delvto_mm"),
])
def test_another_form_on_one_card(own_kit, old, new):
    path = own_kit / "sg13g2_moslv_mod_mismatch.lib"
    edit(path, old, new, count=1)
    fails("sg13g2_moslv_mod_mismatch.lib", "another form")
    assert kit.mismatch("sg13_lv_pmos").delvto == pytest.approx(0.0022)


def test_parameter_used_outside_its_form(own_kit):
    edit(own_kit / "sg13g2_moshv_mod_mismatch.lib", "+ dta=trise", "+ dta='trise+sg13g2_hv_pmos_dl_mm'")
    fails("sg13g2_moshv_mod_mismatch.lib", "sg13g2_hv_pmos_dl_mm", "another form", model="sg13_hv_pmos")


def test_parameter_not_applied(own_kit):
    path = own_kit / "sg13g2_moslv_mod_mismatch.lib"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "sg13g2_lv_nmos_factuo_mm" not in line))
    fails("sg13g2_moslv_mod_mismatch.lib", "does not apply sg13g2_lv_nmos_factuo_mm")


def test_spacing_of_the_form_is_free(own_kit):
    edit(own_kit / "sg13g2_moslv_mod_mismatch.lib", "agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12),",
         "agauss( 0 , sg13g2_lv_nmos_delvto_mm / sqrt(m*l*w*1e12) ,")
    assert kit.mismatch("sg13_lv_nmos").delvto == pytest.approx(0.0039)


def test_model_subcircuit_missing(own_kit):
    edit(own_kit / "sg13g2_moshv_mod_mismatch.lib", ".subckt sg13_hv_pmos d g s b", ".subckt sg13_hv_pmos_old d g s b")
    fails("sg13g2_moshv_mod_mismatch.lib", "no subcircuit sg13_hv_pmos", model="sg13_hv_pmos")
