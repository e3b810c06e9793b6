#------------------------------------------------------------------------------
# test_crossings.py  Reading signoff sim's output at a crossing
#------------------------------------------------------------------------------
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import crossings

import wire_study


def test_rows_and_status():
    rows = [("pfd_reset", "met on the schematic", "87.21 ps"), ("pfd_dead_zone", "missed on the schematic", "0.61")]
    text, missed = crossings.table_text([("pfd", "ss_cold", rows, None), ("ring", "ss_cold", [], "exited 1")],
                                        "crossings.py")
    assert missed == 2
    assert "bench failed" in text


def test_row_without_a_number_fails():
    with pytest.raises(crossings.CrossingError):
        wire_study.row_values([("reference_spur", "met", "none dBc")])


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PFD reset pulse, up and dn both high, at zero offset | at least 40, at most 100 | 87.21 | ps | ss_cold | 87.21 | 87.21 | met on the schematic |
| Charge slope from -5 to +5 ps offset over the pump current; a dead zone lowers it | at least 0.8, at most 1.2 | 0.61 |  | ss_cold | 0.61 | 0.61 | missed on the schematic |
"""


def recorded_folder(tmp_path, monkeypatch, table, record="commit abc1234\nexit 1\n"):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    for name in ("signoff/criquad.toml", "signoff/criquad.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((crossings.pathlib.Path(__file__).parent.parent / name).read_text())
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / crossings.CONFIG).write_text('include = "signoff/criquad.toml"\n')
    folder = crossings.run_folder("pfd", "ss_cold")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "sim.txt").write_text(record)
    return folder


def test_recorded_run_is_read_back(tmp_path, monkeypatch):
    recorded_folder(tmp_path, monkeypatch, TABLE)
    bench, corner, rows, error, commit = crossings.run_bench("pfd", "ss_cold", again=True)
    assert (error, commit) == (None, "abc1234")
    assert [(row, status.split()[0]) for row, status, _ in rows] == [("pfd_reset", "met"), ("pfd_dead_zone", "missed")]
    assert rows[0][2] == "87.21 ps (at least 40, at most 100)"


def test_table_of_another_corner_or_row_fails(tmp_path, monkeypatch):
    recorded_folder(tmp_path, monkeypatch, TABLE.replace("| ss_cold | 0.61", "| ff_hot_low | 0.61"))
    assert "judged at ff_hot_low" in crossings.run_bench("pfd", "ss_cold", again=True)[3]
    recorded_folder(tmp_path, monkeypatch, TABLE.replace("PFD reset pulse", "Some other row"))
    assert "unreadable row" in crossings.run_bench("pfd", "ss_cold", again=True)[3]


def test_bench_that_measured_nothing_fails(tmp_path, monkeypatch):
    table = TABLE.split("\n")[:2] + ["| PFD reset pulse, up and dn both high, at zero offset | at least 40, at most 100 |  | ps |  |  |  | not measured |", ""]
    folder = recorded_folder(tmp_path, monkeypatch, "\n".join(table))
    (folder / "spec" / "pfd" / "ss_cold").mkdir(parents=True)
    (folder / "spec" / "pfd" / "ss_cold" / "command.log").write_text("pfd: the skew run found no edge\n")
    error = crossings.run_bench("pfd", "ss_cold", again=True, commit="def5678")[3]
    assert "measured no row (pfd: the skew run found no edge)" in error


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.run_commit("pfd", "ss_cold")
    folder = crossings.run_folder("pfd", "ss_cold")
    folder.mkdir(parents=True)
    (folder / "sim.txt").write_text("pfd ss_cold: reset_ps=87.21\n")
    with pytest.raises(crossings.CrossingError):
        crossings.run_commit("pfd", "ss_cold")


def wire_results(missing=None):
    values = {"range_low": 2.7, "range_high": 6.0, "band_overlap": 80.0, "reference_spur": -46.0,
              "quadrature_error": 2.0}
    results = {}
    for bench in wire_study.BENCHES:
        for at in (None, wire_study.DOUBLED):
            shift = 0.5 if at else 0.0
            found = {name: value + shift for name, value in values.items()}
            error = None
            if (bench, at) == missing:
                found, error = {}, "printed no figures"
            results[(bench, "tt", at)] = (found, error)
    return results


def test_wire_table_gives_both_loads_and_the_change():
    text, failed = wire_study.table_text(wire_results(), ["tt"], "abc1234")
    assert failed == 0
    row = next(line for line in text.splitlines() if line.startswith("band_overlap"))
    assert row.split()[2:5] == ["80", "80.5", "+0.5"]
    assert "on commit abc1234" in text


def test_wire_table_counts_a_failed_run():
    text, failed = wire_study.table_text(wire_results(("spur", wire_study.DOUBLED)), ["tt"], "abc1234")
    assert failed == 1
    row = next(line for line in text.splitlines() if line.startswith("reference_spur"))
    assert "failed" in row
    assert "spur at tt cwire=3e-16: printed no figures" in text


def test_rows_at_a_labelled_corner(tmp_path, monkeypatch):
    recorded_folder(tmp_path, monkeypatch, TABLE)
    labelled = crossings.run_folder("pfd", "ss_cold", "cwire=3e-16")
    (labelled / "spec").mkdir(parents=True)
    (labelled / "spec" / "table.md").write_text(TABLE.replace("| ss_cold |", "| ss_cold cwire=3e-16 |"))
    rows = crossings.report_rows("pfd", "ss_cold", "cwire=3e-16")
    assert wire_study.row_values(rows) == {"pfd_reset": 87.21, "pfd_dead_zone": 0.61}
    plain = crossings.run_folder("pfd", "ss_cold") / "spec" / "table.md"
    plain.write_text((labelled / "spec" / "table.md").read_text())
    with pytest.raises(crossings.CrossingError):
        crossings.report_rows("pfd", "ss_cold")


def test_run_without_a_table_fails(tmp_path, monkeypatch):
    folder = recorded_folder(tmp_path, monkeypatch, TABLE)
    (folder / "spec" / "table.md").unlink()
    assert "left no table" in crossings.run_bench("pfd", "ss_cold", again=True)[3]
