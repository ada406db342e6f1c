import pytest

from rhomatch import spice
from rhomatch.spice import SpiceError

LOCK_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_lowr_hot", "ff_hot_low"]


def test_corners_of_the_lock_in_order(root):
    table = spice.corners(root / "signoff" / "tia.limits.toml")
    assert list(table) == LOCK_CORNERS
    assert table["ff_hot_low"]["vdd"] == 1.08 and table["ff_hot_low"]["temp"] == 125


def test_corners_of_the_matched_cells(root):
    assert list(spice.corners(root / "signoff" / "matched.limits.toml")) == ["tt", "ss_hot", "ff_cold"]


def test_corners_missing_garbled_or_empty_fail(root, tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.corners(tmp_path / "none.toml")
    with pytest.raises(SpiceError, match="can't be read"):
        spice.corners(root / "tests" / "cases" / "garbled.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="names no corner"):
        spice.corners(empty)


def test_header_takes_each_library_from_its_own_key(root):
    # ss transistors with bcs passives, so a swapped key shows
    corner = spice.corners(root / "signoff" / "tia.limits.toml")["ss_lowr_hot"]
    lines = spice.header(corner).splitlines()
    sections = {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in lines if line.startswith(".lib")}
    assert sections == {"cornerMOSlv.lib": "mos_ss", "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs"}
    assert ".temp 125" in lines and ".param vdd=1.08" in lines


def test_header_of_a_corner_without_a_key_fails():
    with pytest.raises(KeyError):
        spice.header({"name": "tt", "process": "tt", "res": "typ", "vdd": 1.2, "temp": 27})


# one thread a run, pools sized to the cores, and analyses bounded by count

def rc_deck(analysis):
    return "\n".join(["* bound case", "v1 in 0 dc 0 pulse(0 1 0 1n 1n 5n 10n)", "r1 in out 1k", "c1 out 0 1p",
                      ".control", analysis, "let n = length(v(out))", "print n", ".endc", ".end", ""])


def test_run_writes_the_kit_s_spiceinit_with_one_thread(tmp_path):
    spice.run(rc_deck("op"), tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    kit = (spice.models().parent / ".spiceinit").read_text().splitlines()
    assert lines[:len(kit)] == kit
    assert "set num_threads=1" in lines[len(kit):]


def test_spiceinit_of_a_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(SpiceError, match="is missing"):
        spice.spiceinit(tmp_path / "run")


@pytest.mark.parametrize("affinity, runs, size", [
    (2, 7, 2),   # two cores, seven corners
    (8, 7, 7),   # eight cores, fewer runs than cores
    (8, 20, 8),  # eight cores, more runs than cores
    (8, 3, 3),
    (2, 1, 1),
    (8, 0, 1),   # an empty list still makes a pool
])
def test_pool_size_follows_the_cores_the_process_may_use(monkeypatch, affinity, runs, size):
    # the machine's own count may be larger than the process's affinity
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(affinity)))
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 64)
    assert spice.workers(runs) == size


@pytest.mark.parametrize("runs", [-1, 2.5, "4", None, True])
def test_pool_size_of_a_count_that_is_not_whole_fails(runs):
    with pytest.raises(SpiceError, match="whole number of runs"):
        spice.workers(runs)


def test_transient_past_its_bound_fails_with_the_bound_named(tmp_path):
    # 100 ns at 1 ps needs over 100,000 points; it is stopped at 2,001
    with pytest.raises(SpiceError, match="tran analysis went past the bound of 2000 points"):
        spice.run(rc_deck("tran 1p 100n"), tmp_path, points=2000)
    assert "stop after 2001" in (tmp_path / "deck.sp").read_text()


def test_sweep_of_exactly_its_bound_runs_and_one_point_more_fails(tmp_path):
    sweep = "dc v1 0 1 0.001"  # 1001 points
    assert spice.value(spice.run(rc_deck(sweep), tmp_path / "at", points=1001), "n") == 1001
    with pytest.raises(SpiceError, match="dc analysis went past the bound of 1000 points"):
        spice.run(rc_deck(sweep), tmp_path / "past", points=1000)


def test_every_analysis_after_the_first_is_bounded_too(tmp_path):
    deck = rc_deck("op\nac dec 10 1 1e9\ndc v1 0 1 0.001")
    with pytest.raises(SpiceError, match="dc analysis went past the bound of 500 points"):
        spice.run(deck, tmp_path, points=500)


def test_a_deck_without_a_control_block_is_refused(tmp_path):
    deck = "* no control\nv1 in 0 dc 1\nr1 in 0 1k\n.tran 1p 100n\n.end\n"
    with pytest.raises(SpiceError, match="no .control block"):
        spice.run(deck, tmp_path)
    assert not (tmp_path / "run.out").exists()


@pytest.mark.parametrize("points", [0, -5, 1.5, True, None])
def test_a_bound_that_is_not_a_whole_count_fails(points):
    with pytest.raises(SpiceError, match="whole number of points"):
        spice.bounded(rc_deck("op"), points)


def test_spiceinit_command_writes_the_file_and_refuses_other_words(tmp_path, root):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "-m", "rhomatch.spice", "spiceinit", str(tmp_path)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    wrong = subprocess.run([sys.executable, "-m", "rhomatch.spice", "spice-init", str(tmp_path)], cwd=root,
                           capture_output=True, text=True)
    assert wrong.returncode == 2 and "usage" in wrong.stderr


@pytest.mark.parametrize("printed", ["-", "2.7.7e-14", "e"])
def test_a_printed_value_that_is_no_number_fails(printed):
    with pytest.raises(SpiceError, match="not a number"):
        spice.value(f"c_a = {printed}\n", "c_a")
