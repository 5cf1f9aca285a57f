import ctypes
import ctypes.util
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brusar.errors import BrusarError, load_toml

KITS = Path(__file__).parent / "kits"
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TROUBLE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|is not a valid .* line|^undefined parameter|unable to open input file|"
                     r"could not find a valid modelname|too (few|many) parameters for subcircuit|"
                     r"no convergence|doanalyses: iteration limit|failed!|d_cosim failed to load simulation binary",
                     re.I)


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


# SHARED LIBRARY

class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_PRINTED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXITED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Shared:
    """libngspice in this process, whose loaded decks change by alterparam and reset.

    The library keeps one global state, so a process holds one Shared; parallel corners
    take one process each.
    """
    _loaded = None

    def __init__(self, folder, corner=""):
        if Shared._loaded is not None:
            raise NgspiceError("this process already holds a libngspice session")
        found = ctypes.util.find_library("ngspice")
        if not found:
            raise NgspiceError("libngspice is not installed, so candidates can't be kept loaded")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.lines = []
        self.circuits = []
        self.exited = None
        self.library = ctypes.CDLL(found)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._printed = _PRINTED(self._print)
        self._status = _PRINTED(lambda text, ident, user: 0)
        self._exited = _EXITED(self._exit)
        os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        self.library.ngSpice_Init(self._printed, self._status, self._exited, None, None, None, None)
        Shared._loaded = self
        self.log = open(self.folder / "shared.out", "w")
        for line in STARTUP:
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text, where=None):
        """Run one command; its printed lines, or an error that names the command and the line."""
        if self.exited is not None:
            raise NgspiceError(f"libngspice has exited with {self.exited}; see {self.folder / 'shared.out'}")
        start = len(self.lines)
        failed = self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        self.log.write(f"> {text}\n" + "".join(line + "\n" for line in printed))
        self.log.flush()
        where = where or f"{self.folder} at corner {self.corner or 'none'}: {text}"
        trouble("\n".join(printed), where)
        if failed or self.exited is not None:
            raise NgspiceError(f"{where}: the command failed; see {self.folder / 'shared.out'}")
        return printed

    def load(self, deck, name):
        """Write a deck into the folder and load it; a session holds one circuit."""
        if self.circuits:
            raise NgspiceError(f"{self.folder}: {self.circuits[0]} is loaded already; a session holds one circuit")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.command(f"source {path}", where=f"{path} at corner {self.corner or 'none'}")
        self.command("destroy all")
        self.circuits.append(name)
        return path

    def reset(self):
        """Reset the loaded circuit, so that the parameters' new values reach its devices."""
        self.command("reset")

    def vector(self, name):
        """A vector of the current plot, real or complex, as a numpy array."""
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found:
            raise NgspiceError(f"{self.folder} at corner {self.corner or 'none'}: no vector {name}")
        vector = found.contents
        if vector.length < 1:
            raise NgspiceError(f"{self.folder} at corner {self.corner or 'none'}: vector {name} is empty")
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        pairs = np.ctypeslib.as_array(vector.complex, shape=(vector.length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]
