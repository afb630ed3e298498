# ==============================================================================
# test_run_cache.py : the run cache of benches/point.py
# ==============================================================================
"""The key follows every line a run reads, and no line it does not; a kept
run gives back its log and files without running ngspice; a failed run is
not kept."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import point  # noqa: E402

CELLS = """\
* two cells, one used by the deck
.subckt divider top mid bottom
Rup top mid {rup}
Xleg mid bottom leg
.ends
.subckt leg a b
Rdown a b 1k
.ends
.subckt unused a b
Rspare a b 5k
.ends
"""

DECK = """\
* divider
.include {cells}
.param rup=1k
Vin top 0 1
Xd top mid 0 divider
.tran 1n 10n
.control
run
wrdata out.txt v(mid)
.endc
.end
"""


def folder_with(tmp_path, name, cells=CELLS, init="set num_threads=1\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(init)
    return folder


def key(folder):
    return point.run_key(DECK.format(cells=folder / "cells.spice"), folder)


def test_key_follows_reached_cells_only(tmp_path):
    base = key(folder_with(tmp_path, "base"))
    assert key(folder_with(tmp_path, "same")) == base
    assert key(folder_with(tmp_path, "comment", "* another header\n" + CELLS)) == base
    assert key(folder_with(tmp_path, "unused", CELLS.replace("5k", "6k"))) == base
    # leg is reached through divider only
    assert key(folder_with(tmp_path, "leg", CELLS.replace("1k\n.ends", "2k\n.ends"))) != base
    assert key(folder_with(tmp_path, "init", init="set num_threads=2\n")) != base


def test_key_follows_the_deck(tmp_path):
    folder = folder_with(tmp_path, "base")
    cells = folder / "cells.spice"
    assert point.run_key(DECK.format(cells=cells), folder) != \
        point.run_key(DECK.format(cells=cells).replace("rup=1k", "rup=2k"), folder)


def test_key_leaves_out_an_unread_point_parameter(tmp_path):
    folder = folder_with(tmp_path, "base")
    deck = DECK.format(cells=folder / "cells.spice")
    base = point.run_key(deck, folder)
    unread = deck.replace(".param rup=1k", ".param rup=1k\n.param fref_mhz=600")
    assert point.run_key(unread, folder) == base
    read = unread.replace("Vin top 0 1", "Vin top 0 {fref_mhz/600}")
    assert point.run_key(read, folder) != point.run_key(read.replace("fref_mhz=600", "fref_mhz=400"), folder)
    # a parameter that a subcircuit reaches stays in the key
    cells = folder_with(tmp_path, "cells", CELLS.replace("{rup}", "{rup*fref_mhz/600}"))
    reached = DECK.format(cells=cells / "cells.spice").replace(".param rup=1k", ".param rup=1k\n.param fref_mhz=600")
    assert point.run_key(reached, cells) != point.run_key(reached.replace("fref_mhz=600", "fref_mhz=400"), cells)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A Point under a sign-off-like environment with a run folder of its own
    and the cache under tmp_path."""
    monkeypatch.setattr(point, "CACHE", tmp_path / "cache")

    def make(name):
        folder = folder_with(tmp_path, name)
        header = folder / "corner.spice"
        header.write_text(".temp 25\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
        monkeypatch.setenv("SIGNOFF_VDD", "1.2")
        monkeypatch.setenv("SIGNOFF_TEMP", "25")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        return point.Point()
    return make


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_second_run_comes_from_the_cache(bench):
    first = bench("first")
    log = first.ngspice("divider", DECK.format(cells=first.netlist))
    assert first.cached == 0 and first.ran == 1
    written = (first.folder / "out.txt").read_text()
    second = bench("second")
    again = second.ngspice("divider", DECK.format(cells=second.netlist))
    assert second.cached == 1 and second.ran == 0 and second.cpu == 0.0
    assert second.cached_cpu == pytest.approx(first.cpu)
    assert again == log
    assert (second.folder / "out.txt").read_text() == written
    assert (second.folder / "divider.log").read_text() == log


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_file_is_no_entry(bench):
    first = bench("first")
    first.ngspice("divider", DECK.format(cells=first.netlist))
    for kept in (point.CACHE).glob("*/files/out.txt"):
        kept.unlink()
    second = bench("second")
    second.ngspice("divider", DECK.format(cells=second.netlist))
    assert second.cached == 0 and second.ran == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_run_is_not_kept(bench):
    first = bench("first")
    broken = DECK.format(cells=first.netlist).replace("Xd top mid 0 divider", "Xd top mid 0 nosuchcell")
    with pytest.raises(SystemExit):
        first.ngspice("broken", broken)
    assert not list(point.CACHE.glob("*/meta.json"))
