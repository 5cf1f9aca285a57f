import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from brusar.errors import BrusarError, load_toml

KITS = Path(__file__).parent / "kits"
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TROUBLE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|is not a valid .* line|^undefined parameter|unable to open input file|"
                     r"could not find a valid modelname|too (few|many) parameters for subcircuit|"
                     r"no convergence|doanalyses: iteration limit|failed!", re.I)


class NgspiceError(BrusarError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def kits():
    return sorted(path.stem for path in KITS.glob("*.toml"))


def kit_table(kit="sky130"):
    """The kit's own table (library, devices, grids) and its path."""
    if kit not in kits():
        raise NgspiceError(f"kit {kit!r} is not one of {kits()}")
    path = KITS / f"{kit}.toml"
    return path, load_toml(path, "kit table")


def kit_library(kit="sky130"):
    """The kit's combined model library, or an error that names what is missing."""
    where, table = kit_table(kit)
    if not isinstance(table.get("library"), str):
        raise NgspiceError(f"{where}: library is missing or not a string")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / table["library"]
    if not path.is_file():
        raise NgspiceError(f"the {kit} model library {path} does not exist")
    return path


def section(library, name):
    """The cards of one section of the combined library, with whole include paths."""
    text = library.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        known = re.findall(r"^\.lib (\S+)[ \t]*$", text, re.M)
        raise NgspiceError(f"{library} has no section {name}; it has {', '.join(known)}")
    cards = []
    for line in match[1].splitlines():
        words = line.split()
        if line.startswith(".include "):
            cards.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def header(corner, seed=None, kit="sky130"):
    """Models, temperature, vdd and seed for one corner; a seed draws a mismatch sample.

    The kit pairs its passive corners with typical transistors only, so the passive
    parameters of a transistor corner are swapped here.
    """
    library = kit_library(kit)
    cards = "\n".join(section(library, corner.process + ("_mm" if seed is not None else "")))
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise NgspiceError(f"corner {corner.name}: res and cap move together, so give both or neither")
    if corner.res != "typ":
        cards = cards.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        cards = cards.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    lines = [cards, f".option seed={seed or 1}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise NgspiceError("ngspice is not on PATH")
    return found


def figures(text, expect, where):
    """The values printed as `name = number` for every expected name; the last printing wins."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match and match[1] in expect:
            value = match[2]
            if not NUMBER.fullmatch(value):
                raise NgspiceError(f"{where}, line {number}: {match[1]} is not a number: {line.strip()!r}")
            found[match[1]] = float(value)
    missing = [name for name in expect if name not in found]
    if missing:
        raise NgspiceError(f"{where}: printed no figure {missing[0]}")
    return found


def trouble(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if TROUBLE.search(line):
            raise NgspiceError(f"{where}, line {number}: {line.strip()[:200]}")


def run(deck, folder, name, corner="", expect=()):
    """Run one deck in batch mode in its own folder and return its expected figures.

    The deck is written to FOLDER/NAME.sp. A run that errors, does not converge or
    prints no expected figure raises NgspiceError naming the deck, the corner and the
    line; the folder is kept for inspection either way.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    if isinstance(deck, Path):
        if not deck.is_file():
            raise NgspiceError(f"deck {deck} does not exist")
        deck = deck.read_text()
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    where = f"{path} at corner {corner or 'none'}"
    done = subprocess.run([executable(), "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    trouble(text, where)
    if done.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited with {done.returncode}; see {folder / (name + '.out')}")
    return figures(text, expect, where)
