import pytest
from layouts import ROOT, SIZES, generate, sizes_with

GENERATOR = ROOT / "layout" / "mirror" / "comparator.py"


def test_committed_sizes_are_drawn(tmp_path):
    out = tmp_path / "comparator.gds"
    run = generate(SIZES, out, GENERATOR)
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0


# each case lies just past a limit of the range that the generator draws
@pytest.mark.parametrize("old, new, words", [
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 8.2\nl = 0.25\nng = 2", ("input_pair", "w = 8.2")),
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 0.45\nl = 0.25\nng = 2", ("input_pair", "w = 0.45")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 8.2\nl = 0.25\nng = 2", ("latch_nmos", "w = 8.2")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 0.45\nl = 0.25\nng = 1", ("latch_nmos", "w = 0.45")),
    ("[hold_switch]\nw = 3.0", "[hold_switch]\nw = 6.2", ("hold_switch", "w = 6.2")),
    ("[eval_switch]\nw = 3.0", "[eval_switch]\nw = 0.48", ("eval_switch", "w = 0.48")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25", "[latch_nmos]\nw = 2.0\nl = 1.005", ("latch_nmos", "l = 1.005")),
    ("[latch_nmos]\nw = 2.0\nl = 0.25\nng = 2", "[latch_nmos]\nw = 4.5\nl = 0.25\nng = 9", ("latch_nmos", "ng = 9")),
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 3.0\nl = 0.25\nng = 3", ("input_pair", "even")),
    ("[input_pair]\nw = 4.0\nl = 0.25\nng = 4", "[input_pair]\nw = 4.0\nl = 0.25\nng = 6", ("input_pair", "5 nm grid")),
])
def test_sizes_outside_the_range_are_refused_without_a_layout(tmp_path, old, new, words):
    out = tmp_path / "comparator.gds"
    run = generate(sizes_with(tmp_path, old, new), out, GENERATOR)
    assert run.returncode != 0
    for word in words:
        assert word in run.stderr, run.stderr
    assert not out.exists()


def test_missing_sizes_fail_without_a_layout(tmp_path):
    out = tmp_path / "comparator.gds"
    run = generate(tmp_path / "sizes.toml", out, GENERATOR)
    assert run.returncode != 0
    assert "sizes.toml" in run.stderr, run.stderr
    assert not out.exists()
