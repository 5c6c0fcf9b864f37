"""Generators on changed netlists"""

import re
import tomllib
from pathlib import Path

import pytest

from ember.cells import changed, fadb, fadb_core, latp
from ember.layout.channel import ChannelError

CASES = tomllib.loads((Path(__file__).parent / "cases" / "changed_netlists.toml")
                      .read_text())["case"]
# cases that still draw with a rule error, by id, with the rule
MISSES = {}
RUNS = Path("build/changed")


@pytest.mark.parametrize("case", [pytest.param(case, id=case["id"], marks=[
    pytest.mark.xfail(strict=True, reason=MISSES[case["id"]])] if case["id"] in MISSES else [])
    for case in CASES])
def test_a_changed_netlist_is_drawn_clean_or_refused_by_name(case):
    cell = changed.DRAWN[case["cell"]]
    name = case["line"].split()[0]
    print(f"{case['id']}: {case['about']}")
    try:
        config = changed.draw(cell, RUNS / case["id"], lines={name: case["line"]})
    except ChannelError as error:
        print(f"refused: {error}")
        missing = [word for word in case["names"] if word not in re.findall(r"\w+", str(error))]
        assert not missing, f"the refusal does not name {missing}"
        return
    print("drawn; signoff drc and lvs")
    failed = changed.judge(config)
    for line in failed:
        print(f"failed: {line}")
    assert not failed


def test_a_refused_netlist_leaves_the_cell_as_it_was():
    print("after a refusal the cell draws its own netlist again")
    before = latp.layout_plan()[3]
    with pytest.raises(ChannelError):
        with changed.netlist(latp, {"MP4": "MP4 X D VDD pmos"}):
            latp.layout_plan()
    assert latp.layout_plan()[3] == before
    assert fadb.layout_plan().assignment == fadb.layout_plan().assignment


def test_widths_change_and_come_back():
    print("a wider MB2 is drawn, then the cell's own width returns")
    with changed.netlist(fadb, widths={"MB2": 0.61}):
        assert fadb.devices()["MB2"].width == pytest.approx(0.61)
    assert fadb.devices()["MB2"].width == pytest.approx(fadb_core.WIDTHS["MB2"])


@pytest.mark.parametrize("lines, widths, said", [
    ({"MX9": "MX9 X D VDD pmos"}, None, "no device MX9"),
    (None, {"MX9": 0.5}, "no device MX9"),
    ({"MP4": "MP4 X D VDD"}, None, "not 'name drain gate source kind'"),
    ({"MP4": "MP3 X GN p1 pmos"}, None, "not 'name drain gate source kind'"),
])
def test_a_garbled_change_is_refused(lines, widths, said):
    print(f"refused: {lines or widths}")
    with pytest.raises(changed.ChangeError, match=said):
        with changed.netlist(latp, lines, widths):
            pass


def test_a_cell_without_a_changeable_netlist_is_refused():
    from ember.cells import inv
    with pytest.raises(changed.ChangeError, match="not a drawn cell"):
        with changed.netlist(inv):
            pass


def test_judge_fails_on_a_configuration_that_signoff_cannot_read(tmp_path):
    print("a garbled configuration gives no report, which fails")
    config = tmp_path / "config.toml"
    config.write_text('name = "changed-garbled"\n[library\n')
    with pytest.raises(changed.ChangeError, match="no report"):
        changed.judge(config)


def test_judge_fails_on_a_missing_layout():
    print("a folder whose GDS is gone fails its drc and lvs items")
    config = changed.draw(latp, RUNS / "missing_gds")
    (RUNS / "missing_gds" / f"{latp.NAME}.gds").unlink()
    failed = changed.judge(config)
    print("\n".join(failed))
    assert any(line.startswith("drc ember_latp_1") for line in failed)


def test_every_one_terminal_change_is_listed_once():
    found = changed.one_terminal_changes(latp)
    nets = {net for device in latp.NETLIST.devices
            for net in (device.drain, device.gate, device.source)} | {changed.NEW_NET}
    print(f"{len(found)} changes of {len(latp.NETLIST.devices)} devices over {len(nets)} nets")
    assert len(found) == len(latp.NETLIST.devices) * 3 * (len(nets) - 1)
    assert len({line for _, _, _, line in found}) == len(found)
    assert ("MP4", "drain", "p1", "MP4 X D VDD pmos") in found


def test_the_report_counts_every_outcome_and_lists_all_but_refusals(tmp_path):
    rows = [{"cell": "ember_latp_1", "device": "MN5", "terminal": "gate", "was": "X",
             "line": "MN5 XB G VSS nmos", "outcome": "drawn, clean", "said": ""},
            {"cell": "ember_latp_1", "device": "MP4", "terminal": "drain", "was": "p1",
             "line": "MP4 X D VDD pmos", "outcome": "refused (ChannelError)", "said": "no"},
            {"cell": "ember_latp_1", "device": "MP2", "terminal": "gate", "was": "GN",
             "line": "MP2 G VDD VDD pmos", "outcome": "refused (ChannelError)", "said": "no"}]
    assert changed.summary(rows) == {("ember_latp_1", "drawn, clean"): 1,
                                     ("ember_latp_1", "refused"): 2}
    path = tmp_path / "report.csv"
    changed.write(rows, path)
    text = path.read_text()
    print(text)
    assert "# ember_latp_1: 2 refused" in text and "# ember_latp_1: 1 drawn, clean" in text
    assert "MN5 XB G VSS nmos" in text and "MP4 X D VDD pmos" not in text
