import os
import re
import subprocess
from pathlib import Path

from brusar.errors import BrusarError

LIBRARY = "sky130_fd_sc_hd"
PORTS = ("CLK RST_N CMP SAMPLE CMP_CLK " + " ".join(f"DP[{bit}]" for bit in range(7, -1, -1)) + " "
         + " ".join(f"DN[{bit}]" for bit in range(7, -1, -1)) + " "
         + " ".join(f"DOUT[{bit}]" for bit in range(7, -1, -1)) + " EOC COMP VDD VSS").split()
# the cells' supply pins and the block's nets on them; the wells need not be wired in the database
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
ODB = Path("build/sar_logic/results/sky130hd/sar_logic/base/6_final.odb")
GDS = Path("build/sar_logic/results/sky130hd/sar_logic/base/6_final.gds")
SPICE = Path("build/sar_logic/sar_logic.spice")
LAYOUT = Path("build/layout/sar_logic.gds")
# li1 and met1 to met5, whose pin shapes (datatype 16) the flow draws without metal under some labels
METALS = (67, 68, 69, 70, 71, 72)
PIN, DRAWING = 16, 20

# each instance of the routed database as: instance master pin=net=direction ...
DUMP = """read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
    set line [list [$inst getName] [[$inst getMaster] getName]]
    foreach iterm [$inst getITerms] {{
        set net [$iterm getNet]
        set mterm [$iterm getMTerm]
        lappend line "[$mterm getName]=[expr {{$net eq {{NULL}} ? {{}} : [$net getName]}}]=[$mterm getIoType]"
    }}
    puts "INST $line"
}}
exit
"""


class LogicError(BrusarError):
    pass


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell netlists can't be found")
    return Path(root) / "sky130A" / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def kit_ports(path=None):
    """The port order of every subcircuit in the kit's SPICE file."""
    path = Path(path or kit_spice())
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LogicError(f"{path}: the kit's cell netlists are missing") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    if not found:
        raise LogicError(f"{path}: no .subckt line")
    return found


def dump(odb, folder):
    """Every instance of the routed database, with the net on each pin, as openroad prints it."""
    odb = Path(odb).resolve()
    if not odb.is_file():
        raise LogicError(f"{odb}: the routed database does not exist; run make logic")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = (folder / "dump.tcl").resolve()
    script.write_text(DUMP.format(odb=odb))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         cwd=folder)
    (folder / "dump.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"openroad could not read {odb} (exit {run.returncode}); see {folder / 'dump.log'}")
    return run.stdout


def instances(text, where="dump"):
    """(instance, master, {pin: (net, direction)}) for every INST line of a dump."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("INST "):
            continue
        words = line.split()[1:]
        if len(words) < 2:
            raise LogicError(f"{where}, line {number}: an instance line without a master: {line!r}")
        pins = {}
        for word in words[2:]:
            fields = word.strip("{}").split("=")
            if len(fields) != 3 or not fields[0] or not fields[2]:
                raise LogicError(f"{where}, line {number}: {word!r} is no pin=net=direction triple")
            pins[fields[0]] = (fields[1], fields[2])
        found.append((words[0].strip("{}"), words[1], pins))
    if not found:
        raise LogicError(f"{where}: no instance lines")
    return found


def node(net):
    """A net's name as the netlist writes it: openroad escapes the brackets of a bus bit."""
    return re.sub(r"\\([\[\]])", r"\1", net)


def instance_name(name, used):
    """An instance name that ngspice and netgen read: synthesis leaves brackets and dollars in register names."""
    plain = re.sub(r"[^A-Za-z0-9_]", "_", name)
    while plain in used:
        plain += "_"
    used.add(plain)
    return plain


def spice(placed, ports_of, command="brusar netlist sar_logic"):
    """The block's subcircuit: one line a kit cell, in the port order of the kit's netlist."""
    lines = [f"* written by `{command}` from the routed database", "",
             f".subckt sar_logic {' '.join(PORTS)}"]
    used = set()
    for name, master, pins in sorted(placed):
        if not master.startswith(f"{LIBRARY}__"):
            raise LogicError(f"instance {name}: {master} is no cell of {LIBRARY}")
        if master not in ports_of:
            raise LogicError(f"instance {name}: the kit's netlist has no subcircuit {master}")
        nets = []
        for port in ports_of[master]:
            net, direction = pins.get(port, ("", ""))
            net = net or SUPPLIES.get(port)
            if not net and direction == "OUTPUT":
                # a load cell of the clock tree drives nothing
                net = f"{name}_{port}"
            if not net:
                raise LogicError(f"instance {name} ({master}): pin {port} is on no net")
            if port in SUPPLIES and net != SUPPLIES[port]:
                raise LogicError(f"instance {name} ({master}): supply pin {port} is on {net}, not {SUPPLIES[port]}")
            nets.append(node(net))
        lines.append(f"X{instance_name(name, used)} {' '.join(nets)} {master}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write(odb=ODB, out=SPICE):
    out = Path(out)
    text = dump(odb, out.parent / "netlist")
    placed = instances(text, where=f"openroad's dump of {odb}")
    missing = sorted(set(PORTS) - {node(net) for _, _, pins in placed for net, _ in pins.values()} - {"VDD", "VSS"})
    if missing:
        raise LogicError(f"{odb}: no instance pin is on the port net {missing[0]}")
    out.write_text(spice(placed, kit_ports()))
    return out


def flow(work=Path("build/sar_logic"), config=Path("flow/config.mk")):
    """The block through OpenROAD-flow-scripts into work, as `make logic` runs it."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise LogicError("FLOW_HOME does not name a folder of OpenROAD-flow-scripts with its Makefile")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}",
               f"WORK_HOME={work}"]
    with open(work / "flow.out", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise LogicError(f"the flow of sar_logic stopped with {run.returncode}; see {work / 'flow.out'}")
    if not ODB.is_file() or not GDS.is_file():
        raise LogicError(f"the flow of sar_logic ended without {ODB} and {GDS}")
    return work


def with_pin_metal(gds=GDS, out=LAYOUT):
    """The routed block's GDS with every pin shape drawn as metal too.

    The flow streams a pin as a shape on the pin datatype alone where the router's wire stops
    short of the label, and Magic's extraction then leaves the port unconnected.
    """
    import klayout.db as db

    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise LogicError(f"{gds}: the routed layout does not exist; run make logic")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "sar_logic":
        raise LogicError(f"{gds}: the top cell is {', '.join(c.name for c in tops) or 'missing'}, not sar_logic")
    top = tops[0]
    copied = 0
    for layer in METALS:
        pins = layout.find_layer(layer, PIN)
        if pins is None:
            continue
        drawing = layout.layer(layer, DRAWING)
        for shape in top.shapes(pins).each():
            if not shape.is_text():
                top.shapes(drawing).insert(shape)
                copied += 1
    if copied == 0:
        raise LogicError(f"{gds}: no pin shape on any metal")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
