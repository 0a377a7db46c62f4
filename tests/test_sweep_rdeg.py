import math

import pytest

from tools import sweep_rdeg


def netlists(folder):
    folder.mkdir()
    (folder / "gm_cccg.spice").write_text("XCw3 dp vss cparasitic C=10f\nXCw5 mixp vss cparasitic C=20f\n"
                                          "XCw6 mixn vss cparasitic C=20f\n")
    (folder / "switch_core.spice").write_text("XRD0p mixp deg0p vss rppd w=4e-6 l=4.5e-6 m=1 b=0\n")
    (folder / "tia.spice").write_text("XRfp outn inp vss rppd w=2e-6 l=42.9e-6 m=1 b=0\n")
    return folder


def row(ohm, corner, date, **fields):
    return {"ohm": ohm, "corner": corner, "date": date, **fields}


FULL = dict(rdeg_ohm=310.0, ron_ohm=73.0, ratio=4.21, rmix_ohm=2625.0, rmix_eq3_ohm=1184.0, gain_db=26.39,
            gain_eq5_db=34.96, noise_factor=5.05, nf_db=7.03, cp1_ff=99.0, cp2_ff=13.2)


# RPPD LENGTH

def test_length_of_the_drawn_r_deg():
    assert sweep_rdeg.rppd_length(310) == pytest.approx(4.507e-6, rel=1e-3)


@pytest.mark.parametrize("ohm", [30, 1200, 10000])
def test_length_gives_its_value_back(ohm):
    length = sweep_rdeg.rppd_length(ohm)
    assert sweep_rdeg.rppd_ohm(sweep_rdeg.R_DEG_WIDTH, length, "tt") == pytest.approx(ohm, rel=1e-9)
    assert sweep_rdeg.rppd_ohm(sweep_rdeg.R_DEG_WIDTH, length, "ss_hot") > ohm


# EQUATION (3)

def test_mixer_resistance_at_the_drawn_value():
    # the 2026-12-23 sweep's row at 310 ohm and tt
    assert sweep_rdeg.mixer_resistance_eq3(99e-15, 13.2e-15, 73, 310) == pytest.approx(1184, rel=0.01)


def test_mixer_resistance_levels_off_at_the_switch_side_limit():
    limit = 1 / (sweep_rdeg.LO_HZ * sweep_rdeg.ALPHA * 13.2e-15)
    assert limit == pytest.approx(7788, rel=1e-3)
    values = [sweep_rdeg.mixer_resistance_eq3(99e-15, 13.2e-15, 73, r) for r in (1e3, 1e4, 1e9)]
    assert values[0] < values[1] < values[2] == pytest.approx(limit, rel=1e-3)


# POINTS

def test_points_narrowed_to_values_and_corners():
    assert sweep_rdeg.points([2000, 1200], ["tt"]) == [(1200, "tt"), (2000, "tt")]
    assert sweep_rdeg.points([1200]) == [(1200, "tt"), (1200, "ss_hot")]
    assert (10000, "ss_hot") not in sweep_rdeg.points()
    assert len(sweep_rdeg.points(corners=["ss_hot"])) == 7


@pytest.mark.parametrize("values, corners", [([1234], None), (None, ["ff_cold"]), ([10000], ["ss_hot"])])
def test_points_refuse_what_the_plan_lacks(values, corners):
    with pytest.raises(ValueError):
        sweep_rdeg.points(values, corners)


def test_values_argument_must_be_numbers():
    with pytest.raises(SystemExit):
        sweep_rdeg.main(["--values", "2k"])


# RECORDED TABLE

def test_table_round_trip(tmp_path):
    rows = [row(310, "tt", "2026-12-23", **FULL), row(80, "ss_hot", "2026-12-23", missing="rmix_2mhz_ohm")]
    sweep_rdeg.write_table(tmp_path / "sweep.csv", rows)
    assert sweep_rdeg.read_table(tmp_path / "sweep.csv") == rows


@pytest.mark.parametrize("change", [
    ("2625,", "2.6k,"),          # not a number
    ("2625,", ""),               # a field short
    (",tt,", ",typ,"),           # no such corner
    ("2026-12-23", "23.12.2026"),
    ("2625,", ",")])             # empty figure with nothing listed as missing
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "sweep.csv"
    sweep_rdeg.write_table(path, [row(310, "tt", "2026-12-23", **FULL)])
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(ValueError):
        sweep_rdeg.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sweep_rdeg.read_table(tmp_path / "none.csv")


def test_merge_replaces_only_the_same_run():
    old = [row(1200, "tt", "2026-12-23", rmix_ohm=5496.0), row(310, "ss_hot", "2026-12-23"),
           row(2000, "tt", "2026-12-24", rmix_ohm=1.0)]
    new = [row(2000, "tt", "2026-12-24", rmix_ohm=7000.0), row(1200, "tt", "2026-12-24", rmix_ohm=5500.0)]
    merged = sweep_rdeg.merge(old, new)
    assert [(r["ohm"], r["corner"], r["date"]) for r in merged] == [
        (310, "ss_hot", "2026-12-23"), (1200, "tt", "2026-12-23"), (1200, "tt", "2026-12-24"),
        (2000, "tt", "2026-12-24")]
    assert merged[3]["rmix_ohm"] == 7000.0


def test_table_marks_the_first_empty_cell():
    lines = sweep_rdeg.table_lines([row(80, "ss_hot", "2026-12-23", missing="rmix_2mhz_ohm"),
                                    row(310, "tt", "2026-12-23", **FULL)])
    assert lines[2].startswith("| 80 | ss_hot | 2026-12-23 | no figure rmix_2mhz_ohm |")
    assert lines[3] == ("| 310 | tt | 2026-12-23 | 310 | 73 | 4.21 | 2625 | 1184 | 26.39 | 34.96 | 5.05 | "
                        "7.03 | 99 | 13.2 |")


# ROWS FROM FIGURES

CORE = {"ron_max_ohm": 73.0, "rdeg_ohm": 310.0, "rdeg_over_ron": 4.25}
NF = {"rmix_2mhz_ohm": 2625.0, "gain_8mhz_db": 26.4, "nf_dsb_db": 10.0}
CAPS = {"cp1_dev_ff": 69.0, "cp2_dev_ff": 13.2, "rl_ohm": 1500.0}
GM = {"gm_drain_ms": 16.8, "a": 0.912}


def test_row_from_figures(tmp_path):
    folder = netlists(tmp_path / "netlist")
    result = sweep_rdeg.sweep_row(310, "tt", "2026-12-24", NF, CORE, CAPS, GM, folder)
    assert "missing" not in result
    assert result["noise_factor"] == pytest.approx(10.0)
    # device 69 fF, wire 10 fF on dp and 20 fF on mixp
    assert result["cp1_ff"] == pytest.approx(99.0)
    assert result["rmix_eq3_ohm"] == pytest.approx(1184, rel=0.01)
    assert result["rmix_ohm"] == 2625.0 and result["ron_ohm"] == 73.0 and result["rdeg_ohm"] == 310.0
    gain = sweep_rdeg.gain_eq5(16.8e-3 / (2 * 0.912), 0.912, 1500.0, 99e-15, 73.0, 310.0,
                               sweep_rdeg.rppd_ohm(2e-6, 42.9e-6, "tt"))
    assert result["gain_eq5_db"] == pytest.approx(20 * math.log10(gain))


def test_row_keeps_what_a_failed_run_leaves(tmp_path):
    folder = netlists(tmp_path / "netlist")
    result = sweep_rdeg.sweep_row(10000, "tt", "2026-12-24", {}, CORE, CAPS, GM, folder)
    assert result["missing"] == "rmix_2mhz_ohm gain_8mhz_db nf_dsb_db"
    assert "rmix_ohm" not in result and "noise_factor" not in result
    assert result["rdeg_ohm"] == 310.0 and "rmix_eq3_ohm" in result


# REFUSED NOISE ESTIMATE

TIA_RAW = """Title: tia
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tv(outp)\tvoltage
\t2\tv(outn)\tvoltage
Values:
 0\t8.0e6,0.0
\t2500.0,0.0
\t-2500.0,0.0
"""


def refused_run(folder, log="nf: harmonics above 15 carry 5.5% of F - 1 at 2 MHz\n"):
    from test_nf import switching_columns
    folder.mkdir()
    columns = switching_columns(7600.0, 0.0003)
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.12e}" for name in names)
                                 for index in range(len(columns["time"]))]
    (folder / "switching.txt").write_text("\n".join(lines) + "\n")
    (folder / "tia_2_ac_8.raw").write_text(TIA_RAW)
    (folder / "command.log").write_text(log)
    return folder


def test_refused_estimate_reads_the_transient(tmp_path):
    figures = sweep_rdeg.refused_estimate(refused_run(tmp_path / "nf"))
    assert figures["rmix_2mhz_ohm"] == pytest.approx(7600.0, rel=1e-3)
    # port voltage 0.45 of the EMF, 5 kohm differential transimpedance
    assert figures["gain_8mhz_db"] == pytest.approx(20 * math.log10(0.0003 * 5000.0 / 0.45), abs=0.01)


def test_other_nf_failures_are_not_read(tmp_path):
    folder = refused_run(tmp_path / "nf", log="nf: singular matrix at node xtiaq.mn\n")
    assert sweep_rdeg.refused_estimate(folder) is None


def test_refused_estimate_without_its_transient_fails(tmp_path):
    folder = refused_run(tmp_path / "nf")
    (folder / "switching.txt").unlink()
    with pytest.raises(sweep_rdeg.tones.ToneError):
        sweep_rdeg.refused_estimate(folder)


@pytest.mark.parametrize("log, kept", [
    ("nf tt: the command of bench nf exited with 1: nf: harmonics above 15 carry 5.5% of F - 1\n", True),
    ("nf tt: the command of bench nf exited with 1: nf: singular matrix\n", False)])
def test_keep_reuses_a_refused_estimate_only(tmp_path, log, kept):
    (tmp_path / "nf_tt.log").write_text(log)
    (tmp_path / "nf_tt.cpu").write_text("420.5\n")
    found = sweep_rdeg.earlier("nf", "tt", None, tmp_path)
    assert bool(found) is kept
    if kept:
        assert found["cpu"] == 420.5 and found["status"] == 1 and found["figures"] == {}
