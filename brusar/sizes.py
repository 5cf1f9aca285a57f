from pathlib import Path

from brusar.errors import BrusarError, load_toml

MODELS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"}
MINIMUM_W = {"nfet_01v8": 0.42, "pfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42, "cap_mim_m3_1": 1.0}
MINIMUM_L = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35, "cap_mim_m3_1": 1.0}
STRIP = 0.29  # um, a source or drain strip between two gates: a licon and 0.06 to the gate each side


class Device:
    def __init__(self, model, w, l, fingers):
        self.model, self.w, self.l, self.fingers = model, w, l, fingers

    def __repr__(self):
        return f"Device({self.model}, w={self.w}, l={self.l}, fingers={self.fingers})"


def read(path, required=()):
    """The size table of a cell: one Device for each table in the file."""
    path = Path(path)
    table = load_toml(path, "size table")

    devices = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise BrusarError(f"{path}: {name} must be a table of model, w, l and fingers")
        unknown = set(entry) - {"model", "w", "l", "fingers"}
        if unknown:
            raise BrusarError(f"{path}: {name}.{sorted(unknown)[0]} is not a size key")
        for key in ("model", "w", "l", "fingers"):
            if key not in entry:
                raise BrusarError(f"{path}: {name}.{key} is missing")
        model, w, l, fingers = entry["model"], entry["w"], entry["l"], entry["fingers"]
        if model not in MODELS:
            raise BrusarError(f"{path}: {name}.model = {model!r} is not one of {sorted(MODELS)}")
        for key, value, least in (("w", w, MINIMUM_W[model]), ("l", l, MINIMUM_L[model])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < least:
                raise BrusarError(f"{path}: {name}.{key} = {value!r} must be a number of at least {least} um for {model}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise BrusarError(f"{path}: {name}.fingers = {fingers!r} must be a whole number of at least 1")
        devices[name] = Device(model, float(w), float(l), fingers)

    for name in required:
        if name not in devices:
            raise BrusarError(f"{path}: the table {name} is missing")
    return devices


def junctions(device):
    """ad, as, pd and ps of one finger: half of the strip on each side, which it shares with its neighbour.

    The end strips of a row are whole, so this is a little short of what extraction finds. A
    device whose width is an ngspice parameter gets expressions of that parameter.
    """
    if isinstance(device.w, str):
        w = device.w.strip("{}")
        area, perimeter = f"{{{STRIP / 2:g}*{w}}}", f"{{{w}+{STRIP:g}}}"
    else:
        area, perimeter = f"{round(device.w * STRIP / 2, 6):g}", f"{round(device.w + STRIP, 6):g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"
