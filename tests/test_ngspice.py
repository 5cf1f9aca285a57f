from pathlib import Path

import pytest

from brusar import ngspice
from brusar.ngspice import Corner, NgspiceError

TT = Corner("tt", "tt", 1.2, 27)
PLAIN = """* plain divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 2k
.control
op
echo "ratio = $&v(b)"
{extra}
.endc
.end
"""


def test_a_figure_is_read(tmp_path):
    assert ngspice.run(PLAIN.format(extra=""), tmp_path, "divider", "tt", ["ratio"]) == {"ratio": pytest.approx(0.8)}
    assert (tmp_path / "divider.out").is_file()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(NgspiceError, match="nothing.sp does not exist"):
        ngspice.run(tmp_path / "nothing.sp", tmp_path, "nothing", "tt", ["ratio"])


def test_a_deck_that_errors_names_deck_corner_and_line(tmp_path):
    deck = PLAIN.format(extra="").replace("R2 b 0 2k", "R2 b 0 2k\nX1 a b nosuchcell")
    with pytest.raises(NgspiceError, match=r"broken\.sp at corner ss, line \d+: .*nosuchcell"):
        ngspice.run(deck, tmp_path, "broken", "ss", ["ratio"])
    assert (tmp_path / "broken.out").is_file()


def test_a_garbled_figure_fails(tmp_path):
    deck = PLAIN.format(extra='echo "gain = 3.1x"')
    with pytest.raises(NgspiceError, match=r"gain is not a number: 'gain = 3\.1x'"):
        ngspice.run(deck, tmp_path, "garbled", "tt", ["ratio", "gain"])


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(NgspiceError, match="printed no figure gain"):
        ngspice.run(PLAIN.format(extra=""), tmp_path, "quiet", "tt", ["ratio", "gain"])


def test_a_failed_measure_fails(tmp_path):
    deck = PLAIN.format(extra="").replace("op\n", "tran 1n 10n\nmeas tran never when v(b)=5 rise=1\n")
    with pytest.raises(NgspiceError, match="never"):
        ngspice.run(deck, tmp_path, "measure", "tt", ["ratio"])


def test_a_missing_cosim_library_fails(tmp_path):
    # ngspice reports the missing library, runs on and exits with 0
    logic = ("Abridge [b] [d_b] bridge\nAlogic [d_b] [d_c] logic\n.model bridge adc_bridge(in_low=0.6 in_high=0.6)\n"
             '.model logic d_cosim simulation="./nothing.so"\n')
    deck = PLAIN.format(extra="").replace("R2 b 0 2k\n", "R2 b 0 2k\n" + logic)
    with pytest.raises(NgspiceError, match=r"cosim\.sp at corner tt, line \d+: .*d_cosim failed to load .*nothing\.so"):
        ngspice.run(deck, tmp_path, "cosim", "tt", ["ratio"])


def test_a_wrong_kit_fails():
    with pytest.raises(NgspiceError, match="kit 'nokit' is not one of"):
        ngspice.header(TT, kit="nokit")


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.header(TT)


def test_a_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="model library .* does not exist"):
        ngspice.header(TT)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH"):
        ngspice.run(PLAIN.format(extra=""), tmp_path, "divider", "tt", ["ratio"])


def test_passive_corners_swap_the_kit_parameters():
    slow = ngspice.header(Corner("ss", "ss", 1.14, 110, "high", "high"), seed=7)
    assert "parameters_res_high.spice" in slow and "parameters_cap_high.spice" in slow
    assert "res_nom" not in slow and ".option seed=7" in slow
    assert "parameters_res_nom.spice" in ngspice.header(TT)


def test_half_a_passive_corner_fails():
    with pytest.raises(NgspiceError, match="res and cap move together"):
        ngspice.header(Corner("odd", "tt", 1.2, 27, "high", "typ"))


# SHARED LIBRARY
# libngspice holds one global state, so every case runs in a process of its own.

SHARED = """* divider with a parameter
.param top=1k
V1 a 0 1.2
R1 a b {top}
R2 b 0 2k
.end
"""


def _shared(folder, queue):
    try:
        session = ngspice.Shared(folder, "tt")
        session.load(SHARED, "divider")
        session.command("op")
        before = float(session.vector("b")[0])
        session.command("destroy all")
        session.command("alterparam top=2k")
        session.reset()
        session.command("op")
        after = float(session.vector("b")[0])
        found = [before, after]
        for action in (lambda: session.vector("nothing"), lambda: session.command("nosuchcommand"),
                       lambda: session.load(SHARED, "second"), lambda: ngspice.Shared(folder, "tt")):
            try:
                action()
                found.append("passed")
            except NgspiceError as error:
                found.append(str(error))
        queue.put(found)
    except Exception as error:  # the parent reports whatever the child met
        queue.put(repr(error))


def test_a_kept_circuit_takes_a_new_parameter_and_names_its_errors(tmp_path):
    import multiprocessing

    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    process = context.Process(target=_shared, args=(tmp_path, queue))
    process.start()
    found = queue.get(timeout=60)
    process.join(timeout=60)
    assert isinstance(found, list), found
    before, after, vector, command, second, another = found
    assert before == pytest.approx(0.8) and after == pytest.approx(0.6)
    assert "no vector nothing" in vector
    assert "nosuchcommand" in command
    assert "divider is loaded already" in second
    assert "already holds a libngspice session" in another
    assert "alterparam top=2k" in (tmp_path / "shared.out").read_text()
