"""Two-state history runs: memory, reports and their digests"""

import json
import os
from pathlib import Path

import pytest

from ember.benches import BenchError, decks, figures, history
from ember.char import CharError, corners, spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
REPORTS = ROOT / "reports"
RESULTS = ROOT / "build" / "benches" / "figures.json"
CORNERS = [corner.name for corner in corners.load(ROOT / "signoff" / "central.limits.toml")]
# the library cell of each two-state bench, None for the kit adder
CELLS = {"fa64_fadb": "ember_fadb_1", "fa64_famir": "ember_famir_1", "fa64_kit": None}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# memory

def test_runs_side_by_side_fit_the_memory():
    # 75 % of 8,000 MB is 6,000 MB
    assert history.side_by_side([1000.0, 1000.0], 8000, 8) == 2
    assert history.side_by_side([2000.0] * 8, 8000, 8) == 3
    assert history.side_by_side([100.0] * 4, 8000, 2) == 2
    assert history.side_by_side([5999.0], 8000, 8) == 1
    with pytest.raises(BenchError, match="more than 75%") as error:
        history.side_by_side([6001.0], 8000, 8)
    print(error.value)


@pytest.mark.parametrize("peaks", [[500.0, 2100.0, 500.0], [2100.0, 500.0, 500.0]])
def test_the_largest_expected_peak_sets_the_count(peaks):
    print(f"peaks {peaks}: {history.side_by_side(peaks, 8000, 8)} at once")
    assert history.side_by_side(peaks, 8000, 8) == 2


def test_the_expected_peak_scales_the_measured_one_by_the_states():
    ran = len(decks.decks()["fa64_fadb"].bench.walk)
    results = {"fa64_fadb": {"tt": {"peak_mb": 50.0}}}
    assert history.expected_peak(results, "fa64_fadb", "tt", 8 * ran) == pytest.approx(400.0)
    for broken in ({}, {"fa64_fadb": {"tt": {}}}, {"fa64_fadb": {"tt": {"peak_mb": "many"}}},
                   {"fa64_fadb": {"tt": {"peak_mb": 0.0}}}):
        with pytest.raises(BenchError) as error:
            history.expected_peak(broken, "fa64_fadb", "tt", 4099)
        print(error.value)


def test_make_benches_measured_the_peak_of_each_adder_run():
    found = json.loads(RESULTS.read_text())
    for bench in decks.TWO_STATE:
        for corner in CORNERS:
            peak = found[bench][corner]["peak_mb"]
            print(f"{bench} at {corner}: order 3 peaked at {peak:.0f} MB")
            assert 1 < peak < 4000


# reports

def sample_report():
    return history.Report(
        "fa64_fadb at tt over every two-state history", {"build/extracted/x.spice": "ab" * 32},
        "cd" * 32, "commit 0000000, 1 s wall, 1 CPU-s, peak 1 MB",
        {name: 10.0 + number for number, name in enumerate(history.FIGURES)},
        [{name: "1" for name in figures.HISTORY_COLUMNS}],
        [{name: "2" for name in figures.GAP_COLUMNS}])


def test_a_report_reads_back(tmp_path):
    path = tmp_path / "history_fa64_fadb_tt.csv"
    path.write_text(history.report_text(sample_report()))
    print(path.read_text())
    found = history.read_report(path)
    assert found.figures == sample_report().figures
    assert found.netlists == sample_report().netlists and found.deck == "cd" * 32
    assert len(found.spreads) == 1 and len(found.gaps) == 1


@pytest.mark.parametrize("change", [
    ("gap_ps,10.00", "gap_ps,ten"),
    ("gap_ps,10.00\n", ""),
    ("# deck sha256", "# desk sha256"),
    ("\nbefore,after,bound_ps", "before,after,bound_ps"),
    ("before,after,output", "before,after,outputs"),
])
def test_a_garbled_report_fails(tmp_path, change):
    path = tmp_path / "history_fa64_fadb_tt.csv"
    text = history.report_text(sample_report())
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(BenchError) as error:
        history.read_report(path)
    print(error.value)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no history report"):
        history.read_report(tmp_path / "history_fa64_fadb_tt.csv")


def test_a_report_of_another_netlist_fails():
    with pytest.raises(BenchError, match="another netlist") as error:
        history.check_report(CASES / "history_other_netlist.csv", "fa64_fadb")
    print(error.value)


@pytest.mark.parametrize("bench", decks.TWO_STATE)
@pytest.mark.parametrize("corner", CORNERS)
def test_the_committed_report_ran_on_this_build(bench, corner):
    path = history.report_path(REPORTS, bench, corner)
    report = history.check_report(path, bench)
    print(f"{path.name}: {report.run}; gap {report.figures['gap_ps']:.1f} ps")
    assert len(report.spreads) == history.SPREADS and len(report.gaps) == history.GAPS


def test_a_two_state_bound_over_the_signoff_gap_stands_on_the_pending_list():
    found = json.loads(RESULTS.read_text())
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    for bench, cell in CELLS.items():
        if cell is None:
            continue
        over = {}
        for corner in CORNERS:
            report = history.read_report(history.report_path(REPORTS, bench, corner))
            excess = report.figures["gap_ps"] - found[bench][corner]["figures"]["gap_ps"]
            print(f"{bench} at {corner}: two-state bound {excess:+.1f} ps against make benches")
            if excess > 0:
                over[corner] = excess
        rows = [line for line in pending if line.startswith(f"library:history:{cell} ")]
        if over:
            assert len(rows) == 1, f"no pending row library:history:{cell}"
            for corner, excess in over.items():
                assert f"{excess:.1f} ps at {corner}" in rows[0]
        else:
            assert not rows


# runs that die

def fake_ngspice(folder, script, monkeypatch):
    """An ngspice on PATH that runs the shell script instead."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_run_that_the_kernel_kills_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "echo starting; kill -KILL $$", monkeypatch)
    with pytest.raises(CharError, match="killed by signal 9") as error:
        spice.run_measured(tmp_path / "run", "* deck\n")
    print(error.value)


def test_a_run_that_stops_without_its_marker_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "echo 'No. of Data Rows : 3'", monkeypatch)
    log, usage = spice.run_measured(tmp_path / "run", "* deck\n")
    assert usage.peak_mb > 0
    with pytest.raises(CharError, match="stopped before") as error:
        spice.check_log(log, ["pattern done"])
    print(error.value)


def test_one_run_that_dies_fails_the_command_and_writes_no_report(tmp_path, monkeypatch):
    results = tmp_path / "figures.json"
    results.write_text(json.dumps({bench: {corner: {"peak_mb": 50.0} for corner in CORNERS}
                                   for bench in decks.TWO_STATE}))
    monkeypatch.setattr(history, "available_mb", lambda: 8000.0)

    def run_one(bench, corner, out):
        if (bench, corner.name) == ("fa64_kit", CORNERS[-1]):
            raise BenchError(f"{bench} at {corner.name}: ngspice was killed by signal 9")
        return sample_report()

    monkeypatch.setattr(history, "run_one", run_one)
    reports = tmp_path / "reports"
    reports.mkdir()
    with pytest.raises(BenchError, match="killed by signal 9") as error:
        history.run_all(tmp_path / "build", reports, results_path=results)
    print(error.value)
    written = sorted(path.name for path in reports.iterdir())
    print(written)
    assert f"history_fa64_kit_{CORNERS[-1]}.csv" not in written
    assert len(written) == len(decks.TWO_STATE) * len(CORNERS) - 1
