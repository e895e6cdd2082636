# Tests of the buffer variant writer

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "benches" / "buffer_variant.tcl"
CASES = Path(__file__).resolve().parent / "cases" / "buffer_variant"


def write(source, target, cell="vbuf_fc"):
    return subprocess.run(["tclsh", str(WRITER), str(source), str(target), cell],
                          capture_output=True, text=True, cwd=ROOT)


# Rename every instance and nothing else

def test_renames_each_instance(tmp_path, report):
    target = tmp_path / "deck.sp"
    done = write(CASES / "two_instances.sp", target)
    report(f"two_instances: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode == 0
    source = (CASES / "two_instances.sp").read_text().splitlines()
    written = target.read_text().splitlines()
    assert written[0] == source[0]
    assert written[1].startswith("* Written by benches/buffer_variant.tcl")
    assert written[2:] == [line.replace(" vbuf", " vbuf_fc") if line.startswith("Xbuf_") else line
                           for line in source[1:]]


# Hold the decks that make wrote to vbuf's

@pytest.mark.parametrize("bench", ["vbuf_dc", "vbuf_loop", "vbuf_kick"])
def test_made_decks_differ_only_in_the_buffer(bench, report):
    source = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    written = (ROOT / "build" / "benches" / "vbuf_fc" / f"{bench}.sp").read_text().splitlines()
    changed = [(old, new) for old, new in zip(source[1:], written[2:]) if old != new]
    report(f"{bench}: {len(changed)} lines renamed")
    assert written[0] == source[0] and len(written) == len(source) + 1
    assert changed and all(old.endswith(" vbuf") and new == old[:-len("vbuf")] + "vbuf_fc" for old, new in changed)


# Refuse a deck without a buffer, a garbled one, a missing one and a bad name

@pytest.mark.parametrize("case, cell", [
    ("no_instance.sp", "vbuf_fc"),
    ("mid_line.sp", "vbuf_fc"),
    ("absent.sp", "vbuf_fc"),
    ("two_instances.sp", "vbuf fc"),
])
def test_refuses(case, cell, tmp_path, report):
    target = tmp_path / "deck.sp"
    done = write(CASES / case, target, cell)
    report(f"{case} as '{cell}': exit {done.returncode}, {done.stderr.strip()[:100]}")
    assert done.returncode != 0
    assert not target.exists()
