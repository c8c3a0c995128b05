import os
import re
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


# many size files in one klayout run, since loading the kit's PCells takes longer than drawing a point
DRAW = """
import sys
from pathlib import Path
sys.path.insert(0, root)
import layout.comparator as generator
folder = Path(folder)
# the generator caches PCells by the id of their layout, so every layout is kept until the end to keep ids unique
kept = []
for sizes in sorted(folder.glob("*.toml")):
    try:
        layout, _ = generator.draw(sizes)
        kept.append(layout)
    except (generator.LayoutError, generator.sizes_file.SizesError) as error:
        print("refused", sizes.stem, str(error).replace(chr(10), " "))
        continue
    layout.write(str(folder / (sizes.stem + ".gds")))
    tops = layout.top_cells()
    box = tops[0].dbbox()
    print("drawn", sizes.stem, len(tops), f"{box.width() * box.height():.1f}")
"""


class DrawError(Exception):
    pass


def read_draws(text, names):
    """The outcome of each size file from the draw script's lines: ("drawn", top cells, area) or ("refused",
    message)."""
    found = {}
    for line in text.splitlines():
        words = line.split(" ", 2)
        if len(words) == 3 and words[0] == "refused" and words[1] in names:
            found[words[1]] = ("refused", words[2])
        elif len(words) == 3 and words[0] == "drawn" and words[1] in names and \
                re.fullmatch(r"\d+ \d+\.\d", words[2]):
            count, area = words[2].split()
            found[words[1]] = ("drawn", int(count), float(area))
        else:
            raise DrawError(f"the draw script printed a line that is not read: {line!r}")
    missing = sorted(set(names) - set(found))
    if missing:
        raise DrawError(f"the draw script gave no outcome for {', '.join(missing)}")
    return found


def draw_all(folder, texts, root=ROOT):
    """Draw each sizes text of texts (by name) in folder in one klayout run; the outcome of each by name."""
    folder = Path(folder)
    for name, text in texts.items():
        (folder / f"{name}.toml").write_text(text)
    script = folder / "draw.py"
    script.write_text(DRAW)
    run = subprocess.run(["klayout", "-zz", "-rd", f"root={root}", "-rd", f"folder={folder}", "-r", str(script)],
                         cwd=root, env=environment(folder), capture_output=True, text=True, timeout=1800)
    assert run.returncode == 0, run.stderr
    return read_draws(run.stdout, list(texts))
