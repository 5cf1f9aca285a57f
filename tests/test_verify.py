from pathlib import Path

import pytest

from brusar import spec, verify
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
