import csv
from pathlib import Path

import pytest

from brusar import cli, netlist, spec, verify
from brusar.errors import BrusarError

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.read(ROOT / "specs" / "sar8_1v2.toml")


def verdicts(rows):
    return [row[5] for row in verify.judge(rows, SPEC)]


def test_noise_just_past_the_limit_is_missed():
    rows = [("comparator_noise", "noise_lsb", "ss", "", 0.3001), ("comparator_noise", "noise_lsb", "tt", "", 0.3)]
    assert verdicts(rows) == ["MISSED, off target", "met, off target"]


def test_noise_under_the_target():
    assert verdicts([("comparator_noise", "noise_lsb", "ff", "", 0.2)]) == ["met"]


def test_a_stretch_row_is_unmet_but_not_missed():
    rows = [("comparator_offset", "offset_mv", "tt", 1001, 3.01), ("comparator_offset", "offset_mv", "tt", 1002, 2.99)]
    assert verdicts(rows) == ["unmet (stretch), off target", "met"]


@pytest.mark.parametrize("order", [1, -1])
def test_every_row_is_judged_whatever_the_order(order):
    rows = [("comparator_noise", "noise_lsb", "tt", "", 0.1), ("comparator_noise", "noise_lsb", "ss", "", 0.4)][::order]
    judged = verify.judge(rows, SPEC)
    assert {row[2]: row[5] for row in judged} == {"tt": "met", "ss": "MISSED, off target"}
    line = next(line for line in verify.summary(judged).splitlines() if line.startswith("| comparator_noise.noise_lsb | ss"))
    assert "| 0.4 | 0.4 |" in line


def test_summary_gives_largest_and_smallest_in_both_orders():
    rows = [("comparator_offset", "offset_mv", "tt", 1001, 1.5), ("comparator_offset", "offset_mv", "tt", 1002, 3.5)]
    for ordered in (rows, rows[::-1]):
        text = verify.summary(verify.judge(ordered, SPEC))
        assert "| comparator_offset.offset_mv | tt | 2 | 3.5 | 1.5 | met; unmet (stretch), off target |" in text


def test_a_figure_without_limit_is_said_so():
    assert verdicts([("comparator_timing", "kickback_lsb", "tt", "", 0.01)]) == ["no limit"]
    assert verdicts([("comparator_timing", "decision_ns", "tt", "", 5.01)]) == ["no limit, off target"]


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(BrusarError, match="no benches for cell 'nocell'"):
        verify.jobs("nocell", SPEC, ROOT, tmp_path)


def test_a_stale_schematic_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "comparator.sizes.toml").write_text((ROOT / "cells" / "comparator.sizes.toml").read_text())
    (tmp_path / "cells" / "comparator.spice").write_text("* stale\n")
    with pytest.raises(BrusarError, match="is not the one that its size table gives"):
        verify.jobs("comparator", SPEC, tmp_path, tmp_path / "out")


def test_offset_runs_forty_fixed_seeds_at_every_corner(tmp_path):
    found = [job for job in verify.jobs("comparator", SPEC, ROOT, tmp_path) if job.bench.name == "comparator_offset"]
    assert len(found) == 3 * 40
    assert sorted({job.seed for job in found}) == list(range(1001, 1041))


def test_a_figure_that_a_bench_owes_and_omits_fails(tmp_path):
    job = next(job for job in verify.jobs("comparator", SPEC, ROOT, tmp_path) if job.bench.name == "comparator_timing")
    assert verify.rows(job, {"decision_ns": 1.0, "kickback_lsb": 0.1}) == [
        ("comparator_timing", "decision_ns", job.corner.name, "", 1.0),
        ("comparator_timing", "kickback_lsb", job.corner.name, "", 0.1)]
    with pytest.raises(BrusarError, match="comparator_timing at .* gave no figure kickback_lsb"):
        verify.rows(job, {"decision_ns": 1.0})


def test_linearity_runs_forty_fixed_seeds_at_every_corner(tmp_path):
    found = verify.jobs("cdac", SPEC, ROOT, tmp_path)
    assert {job.bench.name for job in found} == {"linearity"}
    assert len(found) == 3 * 40
    assert sorted({job.seed for job in found}) == list(range(1001, 1041))
    assert {job.netlist.name for job in found} == {"cdac.spice"}


def test_dnl_just_past_the_limit_is_missed():
    judged = verify.judge([("linearity", "dnl_lsb", "ss", 1007, 0.501), ("linearity", "inl_lsb", "ss", 1007, 0.5)],
                          SPEC)
    assert [row[5] for row in judged] == ["MISSED", "met"]


# RUNS

def linearity_missed_at_ss(header, schematic, vdd, folder):
    """The linearity bench without ngspice: DNL just past its limit at ss and at its limit elsewhere."""
    return {"dnl_lsb": 0.501 if Path(folder).parent.name == "ss" else 0.5, "inl_lsb": 0.3}


def linearity_met(header, schematic, vdd, folder):
    return {"dnl_lsb": 0.5, "inl_lsb": 0.3}


def stub_cdac(root, monkeypatch, function):
    """A root whose cdac schematic is current, and the cdac's one bench replaced by function."""
    (root / "cells").mkdir()
    sizes = root / "cells" / "cdac.sizes.toml"
    sizes.write_text((ROOT / "cells" / "cdac.sizes.toml").read_text())
    (root / "cells" / "cdac.spice").write_text(netlist.render("cdac", sizes))
    bench = verify.Bench("linearity", f"{__name__}:{function}", ("dnl_lsb", "inl_lsb"))
    monkeypatch.setitem(verify.BENCHES, "cdac", [bench])


def test_verify_writes_every_row_and_returns_the_misses(tmp_path, monkeypatch):
    stub_cdac(tmp_path, monkeypatch, "linearity_missed_at_ss")
    out, missed = verify.verify("cdac", SPEC, tmp_path, jobs_count=1)
    assert out == tmp_path / "build" / "verify" / "cdac"
    assert missed == [("linearity", "dnl_lsb", "ss", "", 0.501, "MISSED")]

    with open(out / "results.csv", newline="") as handle:
        results = list(csv.reader(handle))
    assert results[0] == ["bench", "figure", "corner", "seed", "value", "verdict"]
    assert sorted(results[1:]) == sorted([
        ["linearity", "dnl_lsb", "tt", "", "0.5", "met"], ["linearity", "inl_lsb", "tt", "", "0.3", "met"],
        ["linearity", "dnl_lsb", "ss", "", "0.501", "MISSED"], ["linearity", "inl_lsb", "ss", "", "0.3", "met"],
        ["linearity", "dnl_lsb", "ff", "", "0.5", "met"], ["linearity", "inl_lsb", "ff", "", "0.3", "met"]])

    summary = (out / "summary.md").read_text().splitlines()
    assert "| linearity.dnl_lsb | ss | 1 | 0.501 | 0.501 | MISSED |" in summary
    assert "| linearity.dnl_lsb | tt | 1 | 0.5 | 0.5 | met |" in summary
    assert len(summary) == 2 + 6


@pytest.mark.parametrize("function, status", [("linearity_missed_at_ss", 1), ("linearity_met", 0)])
def test_verify_exits_with_the_misses(tmp_path, monkeypatch, capsys, function, status):
    stub_cdac(tmp_path, monkeypatch, function)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["verify", "cdac", "--spec", str(ROOT / "specs" / "sar8_1v2.toml"), "--jobs", "1"]) == status
    printed = capsys.readouterr()
    assert "| linearity.dnl_lsb | ss | 1 |" in printed.out
    assert "results in build/verify/cdac/results.csv" in printed.out
    misses = [line for line in printed.err.splitlines() if "misses its limit" in line]
    assert len(misses) == status
    assert all(line == "brusar: linearity.dnl_lsb = 0.501 at ss misses its limit" for line in misses)
