#------------------------------------------------------------------------------
# test_gmid.py  Known-answer tests of the gm/ID fit and its tables
#------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import gmid  # noqa: E402
from deckrun import BenchError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "doc" / "tables"
UT_25 = gmid.thermal_voltage(25)
VDD = 0.7


def synthetic_curve(n, ispec, temp=25, vdd=VDD):
    vgs = gmid.VGS_FROM + gmid.VGS_STEP * np.arange(gmid.sweep_points(vdd))
    return vgs, gmid.ekv_current(vgs, n, ispec, gmid.thermal_voltage(temp), vgs_ispec=0.25)


def fit_curve(vgs, current, temp=25):
    gmid_values = gmid.gmid_of(vgs, current)
    selected, weak = gmid.fitted_range(current, gmid_values)
    n, ispec = gmid.fit_ekv(current[selected], gmid_values[selected], gmid.thermal_voltage(temp))
    return n, ispec, weak


def synthetic_sweep(scale=gmid.SCALE_FINS):
    """Sweep columns of every device, each fin following the EKV form with its own n and Ispec."""
    vgs = gmid.VGS_FROM + gmid.VGS_STEP * np.arange(gmid.sweep_points(VDD))
    data, known = {"v-sweep": vgs}, {}
    for number, (instance, flavour, length, nfin) in enumerate(gmid.sweep_devices()):
        n, ispec = 1.1 + 0.01 * (number // 2), 300e-9 * (1 + 0.1 * (number // 2))
        sign = -1 if flavour.startswith("p") else 1
        fins = scale if nfin > 1 else 1
        data[f"i(va{instance})"] = sign * fins * gmid.ekv_current(vgs, n, ispec, UT_25, vgs_ispec=0.25)
        if nfin == 1:
            data[f"@{instance}[cgg]"] = np.full(len(vgs), 60e-18)
            known[(flavour, length)] = (n, ispec)
    return data, known


# Fit on synthetic curves

@pytest.mark.parametrize("n, ispec", [(1.3, 250e-9), (1.05, 2e-6), (1.6, 40e-9)])
def test_fit_returns_n_and_ispec_of_a_synthetic_curve(n, ispec):
    fit_n, fit_ispec, _ = fit_curve(*synthetic_curve(n, ispec))
    assert fit_n == pytest.approx(n, rel=0.01)
    assert fit_ispec == pytest.approx(ispec, rel=0.01)


def test_weak_inversion_limit_is_one_over_n_ut():
    n, ispec = 1.3, 250e-9
    fit_n, fit_ispec, weak = fit_curve(*synthetic_curve(n, ispec))
    assert gmid.ekv_gmid(1e-6 * fit_ispec, fit_n, fit_ispec, UT_25) == pytest.approx(1 / (n * UT_25), rel=0.01)
    assert weak == pytest.approx(gmid.ekv_gmid(gmid.FLOOR, n, ispec, UT_25), rel=0.01)


def test_fit_uses_the_thermal_voltage_of_the_corner():
    n, ispec = 1.2, 500e-9
    vgs, current = synthetic_curve(n, ispec, temp=105)
    assert fit_curve(vgs, current, temp=105)[0] == pytest.approx(n, rel=0.01)
    assert fit_curve(vgs, current, temp=25)[0] == pytest.approx(n * 378.15 / 298.15, rel=0.01)
    assert gmid.thermal_voltage(25) == pytest.approx(25.693e-3, rel=1e-4)


def test_doubled_current_doubles_ispec_and_keeps_n():
    vgs, current = synthetic_curve(1.3, 250e-9)
    fit_n, fit_ispec, _ = fit_curve(vgs, 2 * current)
    assert fit_n == pytest.approx(1.3, rel=0.01)
    assert fit_ispec == pytest.approx(500e-9, rel=0.01)


def test_gmid_of_an_exponential_is_exact():
    vgs = np.arange(0, 0.2, gmid.VGS_STEP)
    values = gmid.gmid_of(vgs, 1e-12 * np.exp(vgs / (1.25 * UT_25)))
    assert values == pytest.approx(np.full(len(vgs), 1 / (1.25 * UT_25)), rel=1e-9)


def test_worst_error_is_found_at_either_end():
    current = np.logspace(-9, -6, 50)
    exact = gmid.ekv_gmid(current, 1.2, 400e-9, UT_25)
    for first, last in ((0.05, -0.03), (0.03, -0.05)):
        swept = exact.copy()
        swept[0] *= 1 / (1 + first)
        swept[-1] *= 1 / (1 + last)
        worst, index = gmid.worst_error(current, swept, 1.2, 400e-9, UT_25)
        assert worst == pytest.approx(max(abs(first), abs(last)), rel=1e-9)
        assert index == (0 if abs(first) > abs(last) else len(current) - 1)


# Sweep checks

def test_sweep_must_reach_deep_weak_inversion():
    vgs, current = synthetic_curve(1.3, 250e-9)
    start = int(np.argmax(current > gmid.FLOOR / 5))
    with pytest.raises(BenchError, match="deep weak inversion"):
        gmid.fitted_range(current[start:], gmid.gmid_of(vgs[start:], current[start:]))


def test_sweep_must_leave_moderate_inversion():
    vgs, current = synthetic_curve(1.3, 250e-9)
    stop = int(np.argmax(current > 2 * 250e-9))
    with pytest.raises(BenchError, match="moderate inversion"):
        gmid.fitted_range(current[:stop], gmid.gmid_of(vgs[:stop], current[:stop]))


def test_noise_below_the_floor_is_cut_off():
    current = np.concatenate([[1e-13, -1e-13, 2e-13, 0.0], np.logspace(-12, -5, 40)])
    assert gmid.conducting(current) == 4
    with pytest.raises(BenchError):
        gmid.conducting(np.concatenate([np.logspace(-12, -5, 40), [-1e-13]]))


def test_device_results_recover_every_device():
    data, known = synthetic_sweep()
    settings = dict(process="tt", vdd=VDD, temp=25)
    for row in gmid.device_results(data, settings):
        n, ispec = known[(row["device"], row["l_nm"])]
        assert row["n"] == pytest.approx(n, rel=0.01)
        assert row["ispec_na"] == pytest.approx(ispec * 1e9, rel=0.01)
        assert row["n_weak"] == pytest.approx(n / gmid.ekv_shape(gmid.FLOOR / ispec), rel=0.01)
        assert row["worst_pct"] < 0.5
        level = next(item for item in row["levels"] if item["ic"] == 1)
        assert level["gmid_sim"] == pytest.approx(level["gmid_fit"], rel=0.01)
        assert level["ft_ghz"] == pytest.approx(level["gmid_sim"] * ispec / (2 * math.pi * 60e-18) / 1e9, rel=0.01)


def test_fins_that_do_not_scale_fail():
    data, _ = synthetic_sweep(scale=3)
    with pytest.raises(BenchError, match="fins"):
        gmid.device_results(data, dict(process="tt", vdd=VDD, temp=25))


def test_pmos_current_of_the_wrong_sign_fails():
    data, _ = synthetic_sweep()
    pmos = next(instance for instance, flavour, _, nfin in gmid.sweep_devices() if flavour.startswith("p"))
    data[f"i(va{pmos})"] = -data[f"i(va{pmos})"]
    with pytest.raises(BenchError):
        gmid.device_results(data, dict(process="tt", vdd=VDD, temp=25))


# Sweep output of ngspice

def write_sweep(path, rows=None, header=None):
    _, columns = gmid.sweep_deck(dict(process="tt", vdd=VDD, temp=25, rscale=1, cscale=1, cwire=1.5e-16))
    data, _ = synthetic_sweep()
    names = header or columns
    lines = [" ".join(names)]
    count = gmid.sweep_points(VDD) if rows is None else rows
    for index in range(count):
        lines.append(" ".join(f"{data[column.lower()][index]:.10e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")
    return columns


def test_sweep_output_is_read(tmp_path):
    columns = write_sweep(tmp_path / "sweep.txt")
    data = gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))
    assert data["v-sweep"][0] == pytest.approx(gmid.VGS_FROM)
    assert data["v-sweep"][-1] == pytest.approx(VDD)


def test_truncated_sweep_output_fails(tmp_path):
    columns = write_sweep(tmp_path / "sweep.txt", rows=gmid.sweep_points(VDD) - 3)
    with pytest.raises(BenchError, match="rows"):
        gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))


def test_garbled_sweep_output_fails(tmp_path):
    columns = write_sweep(tmp_path / "sweep.txt")
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    words = lines[40].split()
    words[3] = "1.23e-0x7"
    lines[40] = " ".join(words)
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="garbled"):
        gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))
    lines[40] = " ".join(words[:-1])
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))


def test_sweep_output_with_a_skipped_step_fails(tmp_path):
    columns = write_sweep(tmp_path / "sweep.txt")
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    del lines[100]
    lines.append(lines[-1])
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="steps"):
        gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))


def test_sweep_output_of_other_columns_or_none_fails(tmp_path):
    columns = write_sweep(tmp_path / "sweep.txt", header=["v-sweep", "i(van2)", "i(van1)"])
    with pytest.raises(BenchError, match="columns"):
        gmid.read_sweep(tmp_path / "sweep.txt", columns, gmid.sweep_points(VDD))
    with pytest.raises(BenchError, match="no sweep output"):
        gmid.read_sweep(tmp_path / "missing.txt", columns, gmid.sweep_points(VDD))


# Tables

def written_table(tmp_path):
    data, _ = synthetic_sweep()
    settings = dict(process="tt", vdd=VDD, temp=25)
    path = tmp_path / "gmid_tt.txt"
    gmid.write_gmid(path, "tt", settings, gmid.device_results(data, settings))
    return path


def test_gmid_table_reads_back(tmp_path):
    sections = gmid.read_gmid_table(written_table(tmp_path))
    assert len(sections["1 EKV fit"]) == len(gmid.FLAVOURS) * len(gmid.LENGTHS_NM)
    assert sections["1 EKV fit"][0]["n"] == pytest.approx(1.1, rel=0.01)


def test_truncated_gmid_table_fails(tmp_path):
    path = written_table(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(BenchError, match="level rows"):
        gmid.read_gmid_table(path)
    path.write_text("\n".join(lines[:lines.index("## 2 gm/ID at inversion levels")]) + "\n")
    with pytest.raises(BenchError, match="missing"):
        gmid.read_gmid_table(path)


def test_garbled_gmid_table_fails(tmp_path):
    path = written_table(tmp_path)
    text = path.read_text()
    fit_row = next(line for line in text.splitlines() if line.startswith("nmos_slvt"))
    words = fit_row.split()
    path.write_text(text.replace(fit_row, " ".join(words[:2] + [words[2] + "l"] + words[3:]), 1))
    with pytest.raises(BenchError, match="no number"):
        gmid.read_gmid_table(path)
    path.write_text(text.replace(fit_row, fit_row.rsplit(None, 1)[0], 1))
    with pytest.raises(BenchError, match="values where"):
        gmid.read_gmid_table(path)
    path.write_text(text.replace("ispec_na  worst_pct", "worst_pct  ispec_na", 1))
    with pytest.raises(BenchError, match="columns"):
        gmid.read_gmid_table(path)


def test_gmid_table_with_rows_out_of_order_fails(tmp_path):
    path = written_table(tmp_path)
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("nmos_lvt"))
    lines[first], lines[first + 2] = lines[first + 2], lines[first]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="fit rows"):
        gmid.read_gmid_table(path)


# Junction areas

def test_junction_parameters_per_fin():
    words = dict(word.split("=") for word in gmid.junction_parameters(2).split())
    assert float(words["asej"]) == pytest.approx(2 * 27e-9 * 34e-9)
    assert float(words["adej"]) == pytest.approx(2 * 27e-9 * 34e-9)
    assert float(words["psej"]) == pytest.approx(2 * 27e-9 + 68e-9)


def test_every_latch_device_gets_its_junctions():
    cell = ["* nfin comment", "N1 a b c d nmos_lvt l=20n nfin={3*units}   $ note", "R1 a b 1k",
            "N2 a b c d nmos_lvt l=40n nfin=2"]
    lines = gmid.with_junctions("\n".join(cell) + "\n").splitlines()
    assert lines[0] == "* nfin comment" and lines[2] == "R1 a b 1k"
    assert "asej={(3*units)*9.18e-16}" in lines[1] and lines[1].endswith("$ note")
    assert "psej={(2)*2.7e-08+6.8e-08}" in lines[3]


# Committed tables

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_gmid_tables_are_whole(corner):
    path = TABLES / f"gmid_{corner}.txt"
    assert "Generated by benches/gmid.py" in path.read_text().splitlines()[1]
    for row in gmid.read_gmid_table(path)["1 EKV fit"]:
        assert 0.5 < row["n"] < 2 and 0.8 < row["n_weak"] < 1.5
        assert 10 < row["ispec_na"] < 10000


def test_committed_delay_and_capacitance_tables_are_whole():
    delays = gmid.read_table(TABLES / "scl_delay.txt", gmid.DELAY_SECTIONS)
    for rows in delays.values():
        assert len(rows) == len(gmid.UNIT_CURRENTS)
        assert all(row[f"delay_ps_{corner}"] > 0 for row in rows for corner in ("tt", "ss", "ff"))
    expected = {f"{number} Corner {corner}": gmid.CAPACITANCE_COLUMNS
                for number, corner in enumerate(["tt", "ss", "ff"], 1)}
    for rows in gmid.read_table(TABLES / "fin_capacitance.txt", expected).values():
        assert len(rows) == len(gmid.FLAVOURS) * len(gmid.LENGTHS_NM)
