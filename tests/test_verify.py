import csv
import importlib
import inspect
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from brusar import cli, netlist, ngspice, spec, verify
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
    (root / "signoff").mkdir()
    (root / "signoff" / "sar8.toml").write_text((ROOT / "signoff" / "sar8.toml").read_text())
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


# THE CONVERTER

def test_the_converter_runs_an_fft_of_512_samples_and_the_conversions_at_every_corner(tmp_path):
    found = verify.jobs("sar8", SPEC, ROOT, tmp_path)
    assert [(job.bench.name, job.corner.name) for job in found] == [
        ("fft", "tt"), ("fft", "ss"), ("fft", "ff"), ("conversion", "tt"), ("conversion", "ss"), ("conversion", "ff")]
    fft_bench = found[0].bench
    assert dict(fft_bench.options) == {"samples": 512} and fft_bench.corner and fft_bench.processes == 8
    conversion_bench = found[3].bench
    assert dict(conversion_bench.options) == {"register_pace": True} and conversion_bench.processes == 3
    assert {job.seed for job in found} == {None}
    assert {job.netlist for job in found} == {tmp_path / "sar8.schematic.spice"}


def test_the_converter_s_schematic_holds_the_top_and_includes_every_cell(tmp_path):
    path = verify.schematic("sar8", ROOT, tmp_path)
    text = path.read_text()
    for part in ("comparator", "cdac", "bootswitch", "drivers"):
        assert f'.include "{ROOT / "cells" / part}.spice"' in text
    assert f'.include "{ROOT / "build" / "sar_logic" / "sar_logic.spice"}"' in text
    assert "sky130_fd_sc_hd.spice" in text.splitlines()[1]
    assert text.endswith((ROOT / "cells" / "sar8.spice").read_text())


def copied_cells(root):
    (root / "cells").mkdir()
    for path in (ROOT / "cells").iterdir():
        (root / "cells" / path.name).write_text(path.read_text())


def test_a_converter_without_the_logic_s_netlist_names_make_logic(tmp_path):
    copied_cells(tmp_path)
    with pytest.raises(BrusarError, match=r"build/sar_logic/sar_logic\.spice does not exist; make logic writes"):
        verify.jobs("sar8", SPEC, tmp_path, tmp_path / "out")


@pytest.mark.parametrize("stale, given", [("sar8", "its template"), ("drivers", "its size table")])
def test_a_stale_top_or_cell_of_the_converter_fails(tmp_path, stale, given):
    copied_cells(tmp_path)
    (tmp_path / "cells" / f"{stale}.spice").write_text("* stale\n")
    with pytest.raises(BrusarError, match=rf"cells/{stale}\.spice is not the one that {given} gives"):
        verify.jobs("sar8", SPEC, tmp_path, tmp_path / "out")


def test_a_missing_cell_of_the_converter_fails(tmp_path):
    copied_cells(tmp_path)
    (tmp_path / "cells" / "bootswitch.spice").unlink()
    with pytest.raises(BrusarError, match=r"cells/bootswitch\.spice does not exist; run brusar netlist bootswitch"):
        verify.jobs("sar8", SPEC, tmp_path, tmp_path / "out")


def test_the_corner_the_options_and_the_workers_reach_the_bench(tmp_path):
    bench = verify.Bench("fft", f"{__name__}:echo", ("samples",), processes=8, corner=True,
                         options=(("samples", 512),))
    job = verify.Job(bench, SPEC.corners[1], None, tmp_path / "sar8.spice", tmp_path / "run", workers=5)
    assert verify._run(job) == [("fft", "samples", SPEC.corners[1].name, "", 512),
                                ("fft", "corner", SPEC.corners[1].name, "", SPEC.corners[1].name),
                                ("fft", "workers", SPEC.corners[1].name, "", 5)]


def test_a_job_runs_again_in_the_folder_of_an_earlier_run(tmp_path):
    bench = verify.Bench("fft", f"{__name__}:echo", ("samples",), processes=8, corner=True,
                         options=(("samples", 512),))
    job = verify.Job(bench, SPEC.corners[0], None, tmp_path / "sar8.spice", tmp_path / "run")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "header.spice").write_text("* from an earlier run\n")
    assert verify._run(job)[0] == ("fft", "samples", SPEC.corners[0].name, "", 512)
    assert (tmp_path / "run" / "header.spice").read_text() == ngspice.header(SPEC.corners[0])


def echo(header, schematic, vdd, folder, samples, corner, workers):
    return {"samples": samples, "corner": corner, "workers": workers}


# SHARING THE CORES
# The jobs run in threads here, so that they can count each other; the runs in brusar verify are processes.

class Counter:
    def __init__(self, meet=0):
        self.lock = threading.Lock()
        self.running = self.most = 0
        self.started = []
        self.workers = []
        self.meeting = threading.Barrier(meet) if meet else None

    def __call__(self, job):
        with self.lock:
            self.workers.append(job.workers)
            self.running += job.bench.processes
            self.most = max(self.most, self.running)
            self.started.append(job.folder.name)
        if self.meeting is not None and job.folder.name in ("a", "b"):
            self.meeting.wait(timeout=10)  # a and b must run at once
        if job.folder.name == "bad":
            with self.lock:
                self.running -= job.bench.processes
            raise BrusarError("bad job")
        with self.lock:
            self.running -= job.bench.processes
        return job.folder.name


def weighed(tmp_path, *pairs):
    return [verify.Job(verify.Bench("b", "none:none", (), processes=weight), SPEC.corners[0], None, tmp_path,
                       tmp_path / name) for name, weight in pairs]


@pytest.fixture
def threads(monkeypatch):
    monkeypatch.setattr(verify, "ProcessPoolExecutor", ThreadPoolExecutor)


def test_two_jobs_that_just_fit_run_at_once(tmp_path, threads):
    counter = Counter(meet=2)
    assert verify.share(weighed(tmp_path, ("a", 3), ("b", 3)), 6, counter) == ["a", "b"]
    assert counter.most == 6


def test_a_job_one_process_past_the_free_cores_waits(tmp_path, threads):
    counter = Counter()
    assert verify.share(weighed(tmp_path, ("c", 3), ("d", 3), ("e", 3)), 5, counter) == ["c", "d", "e"]
    assert counter.most == 3


def test_a_job_larger_than_the_machine_runs_alone(tmp_path, threads):
    counter = Counter()
    assert verify.share(weighed(tmp_path, ("c", 8), ("d", 1)), 4, counter) == ["c", "d"]
    assert counter.most == 8
    assert counter.workers == [4, 1]


def test_after_an_error_no_job_starts_and_the_error_is_raised(tmp_path, threads):
    counter = Counter()
    with pytest.raises(BrusarError, match="bad job"):
        verify.share(weighed(tmp_path, ("bad", 2), ("c", 2)), 2, counter)
    assert counter.started == ["bad"]


def test_no_cores_is_refused(tmp_path):
    with pytest.raises(BrusarError, match="0 cores leave no room"):
        verify.share(weighed(tmp_path, ("c", 1)), 0)


# ROWS OF OUR OWN

OWN = verify.own_rows(ROOT / "signoff" / "sar8.toml")


def test_a_row_of_our_own_judges_a_figure_that_the_spec_has_no_limit_for():
    rows = [("conversion", "table1_errors", "ff", "", 2), ("conversion", "table1_errors", "tt", "", 0),
            ("conversion", "carry_errors", "ss", "", 1)]
    assert [row[5] for row in verify.judge(rows, SPEC, OWN)] == ["MISSED", "met", "MISSED"]
    assert [row[5] for row in verify.judge(rows, SPEC)] == ["no limit"] * 3


def test_a_lower_bound_of_our_own_just_past_it_is_missed():
    rows = [("switches", "sample_sfdr_db", "tt", "", 54.99), ("switches", "sample_sfdr_db", "ss", "", 55)]
    assert [row[5] for row in verify.judge(rows, SPEC, OWN)] == ["MISSED", "met"]


def test_the_spec_s_limit_comes_before_a_row_of_our_own():
    own = [verify.Bound("loose", "comparator_noise.noise_lsb", None, 1.0)]
    assert verdicts([("comparator_noise", "noise_lsb", "ss", "", 0.4)]) == ["MISSED, off target"]
    assert [row[5] for row in verify.judge([("comparator_noise", "noise_lsb", "ss", "", 0.4)], SPEC, own)] == [
        "MISSED, off target"]


def test_the_configuration_s_rows_are_read_with_their_bounds():
    found = {bound.figure: (bound.min, bound.max) for bound in OWN}
    assert found["conversion.table1_errors"] == (None, 0)
    assert found["switches.sample_sfdr_db"] == (55, None)


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = 'x'\nmax = 1\n", r"\[\[spec\]\] x: figure = None is not BENCH\.NAME"),
    ("[[spec]]\nname = 'x'\nfigure = 'a.b'\nmax = 'one'\n", r"\[\[spec\]\] x: max = 'one' is not a number"),
    ("[[spec]]\nname = 'x'\nfigure = 'a.b'\n", r"\[\[spec\]\] x: neither min nor max is given"),
    ("[[spec]\n", r"sar8\.toml: not valid TOML"),
])
def test_a_garbled_configuration_names_the_file_and_the_row(tmp_path, text, message):
    path = tmp_path / "sar8.toml"
    path.write_text(text)
    with pytest.raises(BrusarError, match=message):
        verify.own_rows(path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(BrusarError, match=r"nothing\.toml: the sign-off configuration not found"):
        verify.own_rows(tmp_path / "nothing.toml")


def test_the_converter_s_bench_functions_take_every_option_that_verify_passes():
    for bench in verify.BENCHES["sar8"]:
        module, function = bench.function.split(":")
        taken = inspect.signature(getattr(importlib.import_module(module), function)).parameters
        passed = [*dict(bench.options), "corner", "workers"]
        assert [name for name in passed if name not in taken] == [], bench.name
