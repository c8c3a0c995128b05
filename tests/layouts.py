import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "comparator" / "sizes.toml"


def klayout_path():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's PCells cannot be found"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert path.is_dir(), f"{path} is missing"
    assert shutil.which("klayout"), "klayout is not on PATH"
    return path


def environment(folder):
    # the kit's PCell library loads through the temporary folder, which other klayout runs must not share
    return dict(os.environ, KLAYOUT_PATH=str(klayout_path()), TMPDIR=str(folder))


def generate(sizes, out, root=ROOT):
    generator = root / "layout" / "comparator.py"
    return subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"out={out}", "-r", str(generator)],
                          cwd=root, env=environment(Path(out).parent), capture_output=True, text=True, timeout=900)


def sizes_with(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text, f"the committed sizes have no {old!r}"
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path
