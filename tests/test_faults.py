# Planted faults of the primitives

import os
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CAPM = (89, 44)
CAPM_SPACE_UM = 0.84


def build_array(folder):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / MAGICRC
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/cap_array5.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "gds" / "ceral_cap_array5.gds"


def capm_spacing_errors(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*CAPM)))
    assert not capm.is_empty(), f"no capm in {gds}"
    limit = int(round(CAPM_SPACE_UM / layout.dbu))
    return capm.space_check(limit).count()


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    return tmp_path


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.name)
def test_patch_says_deliberate(patch, report):
    report(f"fault {patch.name}: reading its first lines")
    head = patch.read_text().splitlines()[:3]
    assert any("deliberate test bug" in line.lower() for line in head)


def test_clean_array_keeps_capm_spacing(copy, report):
    report("fault mim_spacing_cut: building the clean array")
    errors = capm_spacing_errors(build_array(copy))
    report(f"fault mim_spacing_cut: clean array, {errors} capm pairs under {CAPM_SPACE_UM} um")
    assert errors == 0


def test_spacing_cut_breaks_capm_spacing(copy, report):
    report("fault mim_spacing_cut: patching a copy and building it")
    patch = ROOT / "tests" / "faults" / "mim_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    errors = capm_spacing_errors(build_array(copy))
    report(f"fault mim_spacing_cut: patched array, {errors} capm pairs under {CAPM_SPACE_UM} um")
    assert errors > 0


def test_missing_gds_fails(tmp_path, report):
    report("fault check: a missing GDS must fail")
    with pytest.raises(Exception):
        capm_spacing_errors(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path, report):
    report("fault check: a file that is not GDS must fail")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(Exception):
        capm_spacing_errors(garbled)
