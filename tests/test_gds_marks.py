import os
import subprocess
import textwrap

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# One rhigh, one rppd and one transistor-like cell, each with a poly strip; the resistors with a body.
WRITE = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, body in (("rhigh_A1", True), ("rppd_B2", True), ("sg13_hv_nmos_C3", False)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 10000))
        if body:
            cell.shapes(layout.layer(128, 0)).insert(db.Box(0, 1000, 500, 9000))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(sys.argv[1])
""")

READ = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.read(sys.argv[1])
    for cell in layout.each_cell():
        for layer in ((7, 0), (111, 0)):
            index = layout.find_layer(*layer)
            if index is None:
                continue
            box = db.Region(cell.shapes(index)).bbox()
            if not box.empty():
                print(cell.name, f"{layer[0]}/{layer[1]}", box.left, box.bottom, box.right, box.top)
""")


def run(*args):
    return subprocess.run([PYTHON_EXE, *args], capture_output=True, text=True, cwd=ROOT)


def marks(tmp_path):
    source = tmp_path / "raw.gds"
    target = tmp_path / "marked.gds"
    assert run("-c", WRITE, str(source)).returncode == 0
    result = run("layout/gds_marks.py", str(source), str(target))
    assert result.returncode == 0, result.stderr
    assert "1 rhigh and 1 rppd cells marked" in result.stdout
    found = run("-c", READ, str(target))
    assert found.returncode == 0, found.stderr
    return sorted(found.stdout.split("\n")[:-1])


def test_rhigh_gets_nsd_and_extblock(tmp_path):
    # The poly grows by 0.18 um on each side.
    assert marks(tmp_path) == [
        "rhigh_A1 111/0 -180 -180 680 10180",
        "rhigh_A1 7/0 -180 -180 680 10180",
        "rppd_B2 111/0 -180 -180 680 10180",
    ]


def test_missing_or_garbled_gds_fails(tmp_path):
    target = tmp_path / "marked.gds"
    assert run("layout/gds_marks.py", str(tmp_path / "missing.gds"), str(target)).returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file" * 10)
    assert run("layout/gds_marks.py", str(garbled), str(target)).returncode != 0
