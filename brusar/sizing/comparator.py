import hashlib
import math
import multiprocessing
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
from optuna.trial import TrialState

from brusar import corners, equations, lookup, netlist, ngspice, sizes, tables
from brusar.measure import comparator as measure
from brusar.benches import comparator as benches
from brusar.benches import render
from brusar.errors import BrusarError, load_toml

COMMAND = "brusar size comparator --spec {spec} --trials {trials} --seed {seed}"
SIZES = Path("cells/comparator.sizes.toml")
TABLES = Path("build/tables")
GRID = "reduced"
DECISIONS = 9              # per conversion
# Objective factor per unit of relative miss of each target. The input budget sets the CDAC's
# parasitic share, so a miss there costs ten times a miss of the offset, which the budget can't reach.
PENALTY = {"decision_ns": 100.0, "noise_lsb": 100.0, "input_ff": 100.0, "offset_mv": 10.0}
FAILED = 1e9               # objective of a candidate whose simulation or measurement failed
STARTUP_TRIALS = 10
SAMPLES = 40               # the offset target is the worst of this many samples
INPUT_FREQUENCY = 1e6

# SEARCH SPACE
# Whole fingers and a 0.25 um width grid, so that the layout generator draws every candidate.
# Every LVT length is 0.35 um or more, and the pair's lengths keep off the model bin edges.
WIDTHS = tuple(round(0.5 + 0.25 * i, 2) for i in range(23))   # 0.5 to 6 um
PAIR_LENGTHS = (0.35, 0.4, 0.45, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9)
SHORT = 0.35
SPACE = {
    "pair_w": WIDTHS[2:], "pair_l": PAIR_LENGTHS, "pair_fingers": (2, 4, 6, 8, 10, 12, 14, 16),
    "tail_w": WIDTHS[:15], "tail_fingers": tuple(range(1, 9)),
    "latch_n_w": WIDTHS[:11], "latch_n_fingers": (1, 2, 3, 4),
    "latch_p_w": WIDTHS[:11], "latch_p_fingers": (1, 2, 3, 4),
    "reset_w": WIDTHS[:7],
}
SEARCHED = ("tail", "pair", "latch_n", "latch_p", "reset")
INSTANCES = {"tail": ["tail"], "pair": ["inp", "inn"], "latch_n": ["latch_np", "latch_nn"],
             "latch_p": ["latch_pp", "latch_pn"], "reset": ["reset_op", "reset_on", "reset_xp", "reset_xn"]}

# CLOCK OF A CANDIDATE
# A set-up decision, then the integration at 0.5 LSB whose supply charge is the energy of a decision
CLOCK = benches.DECISION

# FIGURES
# The sense of each figure's worst; the targets come from the spec file.
SENSES = {"decision_ns": "max", "noise_lsb": "max", "offset_mv": "max", "input_ff": "max", "energy_fj": "max",
          "t_int_ps": "max", "dv_v": "min"}
TARGET_ROWS = {"decision_ns": "decision_time", "noise_lsb": "comparator_noise", "offset_mv": "comparator_offset"}


class SizingError(BrusarError):
    pass


WIRING = {"xp": "wiring_xp_ff", "xn": "wiring_xp_ff", "op": "wiring_op_ff", "on": "wiring_op_ff",
          "tail": "wiring_tail_ff", "INP": "wiring_input_ff", "INN": "wiring_input_ff"}


def wiring(spec):
    """The layout's wiring allowance {node: farads} from the spec file's [comparator] table."""
    missing = sorted({key for key in WIRING.values() if key not in spec.comparator})
    if missing:
        raise SizingError(f"{spec.path}: comparator.{missing[0]} is missing")
    return {node: 1e-15 * spec.comparator[key] for node, key in WIRING.items()}


# SIZES OF A CANDIDATE

def candidate_sizes(params, fixed):
    """Size-table devices for a candidate's parameters; unsearched groups come from fixed."""
    devices = dict(fixed)
    devices["pair"] = sizes.Device("nfet_01v8_lvt", params["pair_w"], params["pair_l"], params["pair_fingers"])
    devices["tail"] = sizes.Device("nfet_01v8_lvt", params["tail_w"], SHORT, params["tail_fingers"])
    devices["latch_n"] = sizes.Device("nfet_01v8_lvt", params["latch_n_w"], SHORT, params["latch_n_fingers"])
    devices["latch_p"] = sizes.Device("pfet_01v8_lvt", params["latch_p_w"], SHORT, params["latch_p_fingers"])
    devices["reset"] = sizes.Device("pfet_01v8_lvt", params["reset_w"], SHORT, 1)
    return devices


def check_params(params, where="parameters"):
    unknown = sorted(set(params) - set(SPACE))
    if unknown:
        raise SizingError(f"{where}: {unknown[0]} is not a parameter of the search")
    for name, values in SPACE.items():
        if name not in params:
            raise SizingError(f"{where}: {name} is missing")
        if isinstance(params[name], bool) or params[name] not in values:
            raise SizingError(f"{where}: {name} = {params[name]!r} is not on the grid {values}")


class _Symbolic:
    """A device whose W and L are ngspice parameters, drawn as one finger."""

    def __init__(self, group, device):
        self.model, self.fingers = device.model, 1
        self.w, self.l = f"{{{group}_w}}", f"{{{group}_l}}"


def symbolic_netlist(fixed):
    """The comparator from its template with the searched groups' W and L as parameters."""
    values = dict(fixed)
    for group in SEARCHED:
        values[group] = _Symbolic(group, fixed[group])
    return netlist.environment().get_template("comparator.spice.j2").render(**values)


def parameter_line(devices):
    words = []
    for group in SEARCHED:
        words += [f"{group}_w={devices[group].w:g}", f"{group}_l={devices[group].l:g}"]
    return ".param " + " ".join(words)


# ONE CIRCUIT AT ONE CORNER, KEPT LOADED
# libngspice keeps one global state, and a circuit that has been reset can't be altered again
# once another circuit has been selected, so each of the four circuits of a corner lives in a
# process of its own.

CIRCUITS = ("integration", "timing", "static", "input")


@dataclass
class Loaded:
    """One circuit of the candidate's scoring in one libngspice; the candidate changes by alterparam and reset."""
    corner: ngspice.Corner
    folder: Path
    circuit: str
    fixed: dict
    lsb: float
    allowance: dict
    session: ngspice.Shared = None
    analyses: float = 0.0          # s spent in the analyses of the last candidate
    transient: tuple = None        # the timing circuit's max step and stop
    decisions: list = None         # and its measured decisions

    def open(self):
        if self.circuit not in CIRCUITS:
            raise SizingError(f"{self.folder}: no circuit {self.circuit!r}; the circuits are {', '.join(CIRCUITS)}")
        self.session = ngspice.Shared(self.folder, self.corner.name)
        header = self.folder / "header.spice"
        header.write_text(ngspice.header(self.corner))
        net = self.folder / "candidate.spice"
        net.write_text(parameter_line(self.fixed) + "\n"
                       + netlist.with_wiring(symbolic_netlist(self.fixed), self.allowance))
        vin = self.lsb / 2
        if self.circuit == "integration":
            deck = render("comparator_integration.sp", header=header, netlist=net, load=benches.LOAD,
                          setup=-benches.SETUP, vin=vin, probes=(), control=False, **CLOCK)
        elif self.circuit == "timing":
            deck, self.transient, self.decisions = benches.timing_deck(header, net, self.corner.vdd, control=False)
        elif self.circuit == "static":
            deck = render("comparator_static.sp", header=header, extra=f'.include "{net}"',
                          tail=_Symbolic("tail", self.fixed["tail"]), pair=_Symbolic("pair", self.fixed["pair"]),
                          ts=1, sigma=0, rfilter=1e3, cfilter=1e-15, transient=False, low=1e3, high=1e11,
                          control=False)
        else:
            deck = render("comparator_input.sp", header=header, netlist=net, load=benches.LOAD, vin=vin,
                          frequency=INPUT_FREQUENCY, control=False)
        self.session.load(deck, self.circuit)

    def _prepare(self, devices, paths):
        run = self.session.command
        for group in SEARCHED:
            run(f"alterparam {group}_w={devices[group].w:g}")
            run(f"alterparam {group}_l={devices[group].l:g}")
        self.session.reset()
        for group, path in paths:
            run(f"alter {path} m={devices[group].fingers}")

    def _analysis(self, text):
        start = time.perf_counter()
        self.session.command(text)
        self.analyses += time.perf_counter() - start

    def score(self, devices):
        """This circuit's raw figures of the candidate."""
        self.analyses = 0.0
        return getattr(self, "_" + self.circuit)(devices)

    def _inside(self, devices, prefix="xdut.", groups=SEARCHED):
        # ngspice drops m= on the kit's subcircuit line, so the fingers are the inner device's m
        return [(group, f"m.{prefix}x{name}_0.msky130_fd_pr__{devices[group].model}")
                for group in groups for name in INSTANCES[group]]

    def _integration(self, devices):
        vdd = self.corner.vdd
        self._prepare(devices, self._inside(devices))
        period = CLOCK["evaluate"] + CLOCK["reset"]
        self._analysis(f"tran {CLOCK['edge'] / 10:g} {2 * period:g}")
        wave = {name: self.session.vector(name) for name in
                ("time", "clk", "xdut.xp", "xdut.xn", "xdut.op", "xdut.on", "vdd#branch")}
        self.session.command("destroy all")
        where = f"{self.folder} at corner {self.corner.name}"
        rise = CLOCK["reset"] + period
        phase = measure.integration(wave["time"], wave["clk"], wave["xdut.xp"], wave["xdut.xn"], wave["xdut.op"],
                                    wave["xdut.on"], vdd, rise - CLOCK["reset"] / 2, where=where)
        energy = measure.supply_energy(wave["time"], wave["vdd#branch"], vdd, period, 2 * period, where)
        return {"energy_fj": 1e15 * energy, "t_int_ps": 1e12 * float(phase.t_int), "dv_v": float(phase.dv)}

    def _timing(self, devices):
        self._prepare(devices, self._inside(devices))
        self._analysis(f"tran {self.transient[0]:g} {self.transient[1]:g}")
        wave = {"time": self.session.vector("time")}
        for name in ("clk", "outp", "outn", "inp", "inn"):
            wave[f"v({name})"] = self.session.vector(name)
        self.session.command("destroy all")
        return benches.timing_figures(wave, self.corner.vdd, self.decisions,
                                      f"{self.folder} at corner {self.corner.name}")

    def _static(self, devices):
        self._prepare(devices, self._inside(devices, "", ("tail", "pair")))
        self._analysis("op")
        pair = f"@m.xinp_0.msky130_fd_pr__{devices['pair'].model}"
        self.session.command(f"let gm_over_id = {pair}[gm] / {pair}[id]")
        gm_id = float(self.session.vector("gm_over_id")[0])
        self.session.command("destroy all")
        self._analysis("noise v(out) vdiff dec 50 1e3 1e11")
        self.session.command("setplot noise1")
        frequency, density = self.session.vector("frequency").real, self.session.vector("inoise_spectrum").real
        self.session.command("destroy all")
        return {"gm_id": gm_id, "frequency": frequency, "density": density}

    def _input(self, devices):
        self._prepare(devices, self._inside(devices))
        self._analysis("op")
        self._analysis(f"ac lin 1 {INPUT_FREQUENCY:g} {INPUT_FREQUENCY:g}")
        current = self.session.vector("vac#branch")
        self.session.command("destroy all")
        return {"input_ff": 1e15 * float(np.imag(-current[0])) / (2 * math.pi * INPUT_FREQUENCY)}


def figures(raw, pelgrom, devices, lsb, where="candidate"):
    """A corner's figures from its three circuits' raw figures and the NMOS Pelgrom coefficients."""
    t_int = raw["integration"]["t_int_ps"] * 1e-12
    band = (1 / (20 * t_int), 1 / (2 * t_int))
    static = raw["static"]
    density = measure.band_density(static["frequency"], static["density"], *band, where=f"{where}: static case")
    pair, latch = devices["pair"], devices["latch_n"]
    sigma = equations.comparator_offset(pelgrom["avt_mv_um"], pelgrom["abeta_pct_um"], pair.w * pair.fingers, pair.l,
                                        static["gm_id"], latch.w * latch.fingers, latch.l, raw["integration"]["dv_v"])
    return {
        **raw["integration"],
        **raw["timing"],
        "noise_lsb": math.sqrt(density / (2 * t_int)) / lsb,
        "offset_mv": equations.expected_largest(SAMPLES) * sigma,
        "input_ff": raw["input"]["input_ff"],
        "gm_id": static["gm_id"],
    }


def _worker(corner, folder, circuit, fixed, lsb, allowance, pipe):
    loaded = Loaded(corner, Path(folder), circuit, fixed, lsb, allowance)
    try:
        loaded.open()
    except BrusarError as error:
        pipe.send(("error", str(error)))
        return
    pipe.send(("ready", None))
    while True:
        devices = pipe.recv()
        if devices is None:
            return
        start = time.perf_counter()
        try:
            raw = loaded.score(devices)
            pipe.send(("figures", (raw, time.perf_counter() - start, loaded.analyses)))
        except BrusarError as error:
            pipe.send(("failed", str(error)))


class Scorer:
    """One kept libngspice process for each circuit and corner; a candidate is scored everywhere at once."""

    def __init__(self, spec, fixed, pelgrom, folder):
        self.spec = spec
        self.pelgrom = pelgrom
        self.costs = []            # per candidate: (wall s, [(s in score, s in analyses) of each process])
        allowance = wiring(spec)
        context = multiprocessing.get_context("spawn")
        self.workers = {}
        for corner in spec.corners:
            for circuit in CIRCUITS:
                ours, theirs = context.Pipe()
                process = context.Process(target=_worker, daemon=True,
                                          args=(corner, str(Path(folder) / corner.name / circuit), circuit, fixed,
                                                spec.lsb(corner.vdd), allowance, theirs))
                process.start()
                self.workers[corner.name, circuit] = (process, ours)
        for (name, circuit), (process, pipe) in self.workers.items():
            try:
                kind, message = pipe.recv()
            except EOFError:
                kind, message = "error", f"the process ended with {process.exitcode} before it loaded"
            if kind != "ready":
                self.close()
                raise SizingError(f"corner {name}, {circuit} circuit: {message}")

    def score(self, devices):
        """{corner: figures}, or the first failure's message."""
        start = time.perf_counter()
        for _, pipe in self.workers.values():
            pipe.send(devices)
        raw, failure, costs = {}, None, []
        for (name, circuit), (process, pipe) in self.workers.items():
            try:
                kind, message = pipe.recv()
            except EOFError:
                raise SizingError(f"corner {name}, {circuit} circuit: the process ended with {process.exitcode}")
            if kind == "figures":
                found, spent, analyses = message
                raw.setdefault(name, {})[circuit] = found
                costs.append((spent, analyses))
            elif failure is None:
                failure = f"corner {name}, {circuit} circuit: {message}"
        self.costs.append((time.perf_counter() - start, costs))
        if failure:
            return {}, failure
        found = {}
        for corner in self.spec.corners:
            try:
                found[corner.name] = figures(raw[corner.name], self.pelgrom[corner.name], devices,
                                             self.spec.lsb(corner.vdd), f"corner {corner.name}")
            except BrusarError as error:
                return {}, str(error)
        return found, None

    def close(self):
        for process, pipe in self.workers.values():
            if process.is_alive():
                try:
                    pipe.send(None)
                except (BrokenPipeError, OSError):
                    pass
                process.join(timeout=30)
                if process.is_alive():
                    process.kill()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# OBJECTIVE

def targets(spec):
    found = {}
    for figure, row in TARGET_ROWS.items():
        if row not in spec.targets:
            raise SizingError(f"{spec.path}: targets.{row} is missing")
        bound = spec.targets[row]
        if corners.sense_of(bound) != SENSES[figure]:
            raise SizingError(f"{spec.path}: targets.{row} bounds {figure} the other way from the search")
        found[figure] = bound.max
    if "input_ff" not in spec.comparator:
        raise SizingError(f"{spec.path}: comparator.input_ff is missing")
    found["input_ff"] = spec.comparator["input_ff"]
    return found


def objective(worst, goals):
    """Energy per conversion in fJ, raised by its PENALTY for each unit of relative miss of a target."""
    misses = sum(PENALTY[figure] * max(0.0, worst[figure][0] / goal - 1) for figure, goal in goals.items())
    return DECISIONS * worst["energy_fj"][0] * (1 + misses)


# HAND SIZING

@dataclass
class Hand:
    params: dict
    lines: list = field(default_factory=list)


def nearest(values, wanted, at_least=False):
    """The grid value nearest wanted, or the least one at or above it (an error if none is)."""
    if at_least:
        above = [value for value in values if value >= wanted - 1e-9]
        if not above:
            raise SizingError(f"{wanted:.4g} lies above the grid, whose greatest value is {max(values):g}")
        return min(above)
    return min(values, key=lambda value: (abs(value - wanted), value))


def hand(spec, tables_out=TABLES, grid=GRID):
    """A first sizing from the hand equations and the tables, at the corners where each is hardest."""
    goals = targets(spec)
    allowance = wiring(spec)
    devices = tables.devices(spec.kit, grid)
    slow = max(spec.corners, key=lambda corner: (corner.temp, -corner.vdd))
    fast = min(spec.corners, key=lambda corner: (corner.temp, -corner.vdd))

    def table(name, corner):
        run = tables.Run(devices[name], corner.process, corner.temp)
        return lookup.load(run.table(tables_out))

    nfet, pfet = table("nfet_01v8_lvt", slow), table("pfet_01v8_lvt", slow)
    nfet_fast = table("nfet_01v8_lvt", fast)
    pelgrom = pelgrom_coefficients(spec, tables_out, grid)[slow.name]
    vdd, lines = slow.vdd, []

    # input pair: bias, then width from the offset target and the input budget
    # the tail keeps HAND_TAIL_V across it, which sets the pair's VGS and so its gm/ID
    length, v_tail = HAND_PAIR_LENGTH, HAND_TAIL_V
    vcm = vdd / 2
    vgs = vcm - v_tail
    gm_id = nfet.at("gm", length, vgs, vdd - v_tail, v_tail) / nfet.at("id", length, vgs, vdd - v_tail, v_tail)
    sigma_goal = goals["offset_mv"] / equations.expected_largest(SAMPLES)
    area = equations.pair_area_for_offset(pelgrom["avt_mv_um"], pelgrom["abeta_pct_um"], gm_id, sigma_goal)
    cgg = nfet_fast.at("cgg", length, vcm - v_tail, 0.05, v_tail)
    width_budget = goals["input_ff"] * 1e-15 / cgg
    width = min(area / length, width_budget)
    fingers = max(2, 2 * round(width / HAND_PAIR_FINGER_W / 2))
    pair_w = nearest(SPACE["pair_w"], width / fingers)
    sigma = equations.pair_offset(pelgrom["avt_mv_um"], pelgrom["abeta_pct_um"], pair_w * fingers, length, gm_id)
    lines += [
        f"pair at {slow.name}: L {length:g} um, gm/ID {gm_id:.1f} /V at VGS {vgs:.3f} V, tail node {v_tail:.3f} V",
        f"  offset target {goals['offset_mv']:g} mV as the worst of {SAMPLES}: sigma {sigma_goal:.3f} mV, "
        f"gate area {area:.1f} um2 a side (width {area / length:.1f} um)",
        f"  input budget {goals['input_ff']:g} fF at {fast.name}: Cgg {1e15 * cgg:.3f} fF/um, "
        f"width {width_budget:.1f} um",
        f"  chosen {fingers} x {pair_w:g} um: sigma {sigma:.3f} mV, worst of {SAMPLES} about "
        f"{equations.expected_largest(SAMPLES) * sigma:.2f} mV",
    ]

    # tail: the pair's current through a tail in triode at the tail node's voltage
    id_pair = nfet.at("id", length, vgs, vdd - v_tail, v_tail) * pair_w * fingers
    id_tail = nfet.at("id", SHORT, vdd, v_tail, 0.0)
    tail_width = 2 * id_pair / id_tail
    tail_fingers = min(SPACE["tail_fingers"], key=lambda n: abs(tail_width / n - HAND_TAIL_FINGER_W))
    tail_w = nearest(SPACE["tail_w"], tail_width / tail_fingers)
    lines.append(f"tail: {1e6 * 2 * id_pair:.1f} uA at {v_tail:.3f} V in triode, {1e6 * id_tail:.1f} uA/um, "
                 f"width {tail_width:.2f} um, chosen {tail_fingers} x {tail_w:g} um")

    # integration: the nodes fall nearly to the tail before the latch takes over
    latch_n_w, latch_n_fingers = HAND_LATCH_W, HAND_LATCH_FINGERS
    reset_w = HAND_RESET_W
    dv = vdd - v_tail
    c_int = (nfet.at("cdd", length, vgs, vdd - v_tail, v_tail) * pair_w * fingers
             + nfet.at("cgs", SHORT, vdd - v_tail, vdd - v_tail, v_tail) * latch_n_w * latch_n_fingers
             + pfet.at("cdd", SHORT, 0.0, vdd, 0.0) * reset_w + allowance["xp"])
    t_int = equations.integration_time(c_int, dv, id_pair)
    gamma = nfet.at("gamma", length, vgs, vdd - v_tail, v_tail)
    noise = equations.strongarm_noise_v(gm_id, c_int, dv, slow.temp, gamma) / spec.lsb(vdd)
    lines.append(f"integration: C_int {1e15 * c_int:.2f} fF with {1e15 * allowance['xp']:g} fF of wiring, "
                 f"dV {dv:.3f} V, T_int {1e12 * t_int:.0f} ps, gamma {gamma:.2f}, "
                 f"noise {noise:.4f} LSB against {goals['noise_lsb']:g}")

    # latch: regeneration fast enough for the decision target at 0.5 LSB
    gain = equations.integration_gain(gm_id, dv)
    v_in = spec.lsb(vdd) / 2
    tau_most = equations.regeneration_tau_for(goals["decision_ns"] * 1e-9, t_int, gain, v_in, vdd / 2)
    vgs_latch = vdd / 2
    gm_latch = (nfet.at("gm", SHORT, vgs_latch, vdd / 2, 0.0) * latch_n_w * latch_n_fingers
                + pfet.at("gm", SHORT, vgs_latch, vdd / 2, 0.0) * HAND_LATCH_W * HAND_LATCH_FINGERS)
    c_out = ((nfet.at("cdd", SHORT, vgs_latch, vdd / 2, 0.0) + nfet.at("cgg", SHORT, vgs_latch, vdd / 2, 0.0))
             * latch_n_w * latch_n_fingers
             + (pfet.at("cdd", SHORT, vgs_latch, vdd / 2, 0.0) + pfet.at("cgg", SHORT, vgs_latch, vdd / 2, 0.0))
             * HAND_LATCH_W * HAND_LATCH_FINGERS + HAND_OUTPUT_LOAD + allowance["op"])
    tau = equations.regeneration_tau(c_out, gm_latch)
    lines.append(f"latch at {HAND_LATCH_FINGERS} x {HAND_LATCH_W:g} um a device: gm {1e6 * gm_latch:.0f} uS, "
                 f"C_out {1e15 * c_out:.2f} fF with {1e15 * allowance['op']:g} fF of wiring, "
                 f"tau {1e12 * tau:.0f} ps against at most {1e12 * tau_most:.0f} ps "
                 f"for {goals['decision_ns']:g} ns at 0.5 LSB")

    # reset: xp, xn, op and on to 98 % of VDD within the reset phase; xp and xn carry the larger load
    ron = 0.05 / pfet.at("id", SHORT, vdd, 0.05, 0.0)
    c_reset = max(c_int, c_out)
    reset_width = equations.reset_width(ron, c_reset, benches.RESET, measure.RESET_LEVEL)
    reset_w = nearest(SPACE["reset_w"], max(reset_width, HAND_RESET_W), at_least=True)
    lines.append(f"reset: {ron:.0f} ohm um, {reset_width:.2f} um settles {1e15 * c_reset:.2f} fF within "
                 f"{1e9 * benches.RESET:g} ns, chosen {reset_w:g} um")

    params = {"pair_w": pair_w, "pair_l": length, "pair_fingers": fingers, "tail_w": tail_w,
              "tail_fingers": tail_fingers, "latch_n_w": latch_n_w, "latch_n_fingers": latch_n_fingers,
              "latch_p_w": HAND_LATCH_W, "latch_p_fingers": HAND_LATCH_FINGERS, "reset_w": reset_w}
    check_params(params, "hand sizing")
    return Hand(params, lines)


# The hand sizing's choices: 0.1 V across the tail at the start of integration, which puts the pair in
# moderate inversion, the nearest grid length off the 0.5 um bin edge, fingers of about 4 um, and the
# latch and reset at small drawn sizes that the equations then check.
# The reset's RC estimate leaves out the current that the pair goes on drawing from xp and xn into the
# floating tail node while CLK is low. In the search's integration circuit at ss, the hand sizing with
# reset devices of 1 um brought xp to 97.5 % of VDD, short of the 98 % that the phase needs, and with
# 1.5 um to 99.0 %; so the hand sizing draws 1.5 um.
HAND_PAIR_LENGTH = 0.55
HAND_TAIL_V = 0.1
HAND_PAIR_FINGER_W = 4.0
HAND_TAIL_FINGER_W = 2.0
HAND_LATCH_W = 1.0
HAND_LATCH_FINGERS = 2
HAND_RESET_W = 1.5
HAND_OUTPUT_LOAD = 2e-15   # the inverter on op or on


def pelgrom_coefficients(spec, tables_out=TABLES, grid=GRID):
    """The pair device's Pelgrom coefficients at each corner of the spec file."""
    device = tables.devices(spec.kit, grid)["nfet_01v8_lvt"]
    found = {}
    for corner in spec.corners:
        run = tables.Run(device, corner.process, corner.temp)
        path = run.folder(tables_out) / f"{run.stem}.pelgrom.toml"
        table = load_toml(path, "Pelgrom file; make it with brusar tables")
        for key in ("avt_mv_um", "abeta_pct_um"):
            if isinstance(table.get(key), bool) or not isinstance(table.get(key), (int, float)):
                raise SizingError(f"{path}: {key} is missing or not a number")
        found[corner.name] = {key: float(table[key]) for key in ("avt_mv_um", "abeta_pct_um")}
    return found


# SEARCH
# One trial after another. The TPE sampler is made afresh before every trial with the seed plus
# the count of finished trials, so that a search resumed from its storage asks for the same
# candidates as one that ran through; a trial left running by an interruption is marked failed
# and its candidate asked again.

STORAGE = "sqlite:///build/sizing/comparator.db"
SOURCES = ("brusar/sizing/comparator.py", "brusar/corners.py", "brusar/benches/comparator.py", "brusar/netlist.py",
           "brusar/sizes.py", "brusar/measure/__init__.py", "brusar/measure/comparator.py", "brusar/equations.py",
           "brusar/templates/comparator.spice.j2", "benches/comparator_integration.sp",
           "benches/comparator_static.sp", "benches/comparator_input.sp")


def _index(params):
    return {name: SPACE[name].index(value) for name, value in params.items()}


def study_name(spec, fixed, seed):
    """The study's name: the seed and a digest of everything that scores a candidate.

    The searched groups' sizes in the table that the search starts from are left out, so that a
    search run again on its own table resumes its study.
    """
    digest = hashlib.sha256()
    digest.update(Path(spec.path).read_bytes())
    kept = [(name, repr(device)) for name, device in fixed.items() if name not in SEARCHED]
    digest.update(repr(sorted(kept) + [fixed[group].model for group in SEARCHED]).encode())
    digest.update(repr(SPACE).encode())
    package = Path(__file__).resolve().parents[2]
    for source in SOURCES:
        digest.update((package / source).read_bytes())
    return f"comparator-seed{seed}-{digest.hexdigest()[:12]}"


def _sampler(seed, finished):
    return optuna.samplers.TPESampler(seed=seed + finished, n_startup_trials=STARTUP_TRIALS)


def _finished(study):
    return len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)))


def check_count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"--{name} = {value!r} must be a whole number of at least {least}")
    return value


def search(spec, trials, seed, storage=STORAGE, folder=Path("build/sizing/comparator"), fixed=None,
           progress=True, log=print, stop_after=None):
    """Run the study until it holds trials finished candidates; the best trial's devices and figures.

    stop_after ends the process's part of the study after that many new trials, as an
    interruption would; the tests use it to show that a resumed search ends where a
    straight one does.
    """
    check_count(trials, "trials", 1)
    check_count(seed, "seed", 0)
    fixed = fixed or sizes.read(SIZES, SEARCHED)
    goals = targets(spec)
    pelgrom = pelgrom_coefficients(spec)
    first = hand(spec)
    for line in ["hand sizing:", *("  " + line for line in first.lines),
                 "  " + " ".join(f"{name}={value:g}" for name, value in first.params.items())]:
        log(line)
    if storage.startswith("sqlite:///"):
        Path(storage[len("sqlite:///"):]).parent.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    name = study_name(spec, fixed, seed)
    try:
        study = optuna.create_study(study_name=name, storage=storage, load_if_exists=True, direction="minimize")
    except Exception as error:  # Optuna raises several kinds for a storage it can't open
        raise SizingError(f"--storage {storage}: {error}") from error
    stale = study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))
    for trial in stale:
        study._storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
        if set(trial.params) == set(SPACE):
            study.enqueue_trial(trial.params, skip_if_exists=False)
    if not study.trials:
        study.enqueue_trial(_index(first.params))
    log(f"study {name} in {storage}: {_finished(study)} of {trials} trials finished")

    with Scorer(spec, fixed, pelgrom, folder) as scorer:
        def trial_objective(trial):
            params = {name: values[trial.suggest_int(name, 0, len(values) - 1)] for name, values in SPACE.items()}
            devices = candidate_sizes(params, fixed)
            found, failure = scorer.score(devices)
            if failure:
                trial.set_user_attr("failure", failure)
                return FAILED
            worst = corners.aggregate(found, SENSES)
            trial.set_user_attr("figures", found)
            trial.set_user_attr("worst", {figure: list(pair) for figure, pair in worst.items()})
            return objective(worst, goals)

        def renew(study, trial):
            study.sampler = _sampler(seed, _finished(study))

        remaining = trials - _finished(study)
        if stop_after is not None:
            remaining = min(remaining, stop_after)
        if remaining > 0:
            study.sampler = _sampler(seed, _finished(study))
            study.optimize(trial_objective, n_trials=remaining, callbacks=[renew], show_progress_bar=progress,
                           catch=())
        costs = scorer.costs

    complete = study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
    scored = [trial for trial in complete if "worst" in trial.user_attrs]
    if not scored:
        raise SizingError(f"study {name}: no candidate was scored at every corner; see {folder}")
    # a candidate's number counts finished trials only, so that a resumed study numbers them as a straight one
    ordinal = {trial.number: count for count, trial in enumerate(complete)}
    best = min(scored, key=lambda trial: (trial.value, trial.number))
    params = {name: values[best.params[name]] for name, values in SPACE.items()}
    return Result(name, storage, seed, trials, first, params, candidate_sizes(params, fixed), ordinal[best.number],
                  best.value, best.user_attrs["figures"], {k: tuple(v) for k, v in best.user_attrs["worst"].items()},
                  goals, costs, len(complete))


@dataclass
class Result:
    study: str
    storage: str
    seed: int
    trials: int
    hand: Hand
    params: dict
    devices: dict
    number: int
    value: float
    figures: dict          # {corner: {figure: value}}
    worst: dict            # {figure: (value, corner)}
    goals: dict
    costs: list
    finished: int


# WRITING

def _number(value):
    return f"{value:.6g}"


def sizes_text(result, spec_path):
    command = COMMAND.format(spec=spec_path, trials=result.trials, seed=result.seed)
    lines = [f"# Written by `{command}` (candidate {result.number} of study {result.study}).",
             "# Device sizes of the comparator, in um. Read by `brusar netlist comparator` and by",
             "# the layout script, so schematic and layout take their sizes from one place.",
             "# w is the width of one finger; fingers are drawn as parallel devices. The search sets",
             f"# {', '.join(SEARCHED)}; the other devices are kept from the table it started from.", ""]
    for name, device in result.devices.items():
        lines += [f"[{name}]", f'model = "{device.model}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"fingers = {device.fingers}", ""]
    return "\n".join(lines)


def record_text(result, spec_path):
    command = COMMAND.format(spec=spec_path, trials=result.trials, seed=result.seed)
    lines = [f"# Written by `{command}`: the sizing record of candidate {result.number} of study {result.study}.",
             "# Each figure's worst over the spec file's corners, by the sense of its target, as the search",
             "# found it; `brusar verify comparator` simulates them again and rejects a record that is better",
             "# than what it finds.", "",
             "[search]", f"study = \"{result.study}\"", f"seed = {result.seed}", f"trials = {result.trials}",
             f"best_candidate = {result.number}", f"objective_fj = {_number(result.value)}", ""]
    lines.append("[worst]")
    for figure in SENSES:
        value, corner = result.worst[figure]
        lines.append(f'{figure} = {{ value = {_number(value)}, corner = "{corner}", sense = "{SENSES[figure]}" }}')
    lines.append("")
    for corner, figures in result.figures.items():
        lines.append(f"[corner.{corner}]")
        lines += [f"{figure} = {_number(value)}" for figure, value in figures.items()]
        lines.append("")
    return "\n".join(lines)


RECORD = Path("cells/comparator.sizing.toml")


def write(result, spec_path, root=Path(".")):
    root = Path(root)
    written = []
    for path, text in ((root / SIZES, sizes_text(result, spec_path)), (root / RECORD, record_text(result, spec_path))):
        path.write_text(text)
        written.append(path)
    written.append(netlist.write("comparator", root))
    return written


def report(result):
    lines = [f"best candidate {result.number} of {result.finished}: objective {result.value:.1f} fJ per conversion",
             "  " + " ".join(f"{name}={value:g}" for name, value in result.params.items())]
    corners_ = list(result.figures)
    lines.append(f"  {'figure':12}" + "".join(f"{corner:>10}" for corner in corners_) + f"{'worst':>10}{'target':>9}")
    for figure in SENSES:
        value, corner = result.worst[figure]
        goal = result.goals.get(figure)
        lines.append(f"  {figure:12}" + "".join(f"{result.figures[c][figure]:10.4g}" for c in corners_)
                     + f"{value:10.4g}" + (f"{goal:9.4g}" if goal is not None else f"{'':9}") + f"  at {corner}")
    if result.costs:
        core, wall = cost_ratios(result.costs)
        lines.append(f"cost of a candidate against its own analyses: {core:.2f} in core time, {wall:.2f} in wall "
                     f"time against the longest process's analyses ({len(result.costs)} candidates scored in this run)")
    return "\n".join(lines) + "\n"


def cost_ratios(costs):
    """Core time of the scoring processes over their analyses' time, and wall time over the longest
    process's analyses."""
    spent = sum(s for _, processes in costs for s, _ in processes)
    analyses = sum(a for _, processes in costs for _, a in processes)
    wall = sum(w for w, _ in costs)
    if any(not processes for _, processes in costs):
        raise SizingError("a candidate has no scoring process's times, so the cost of a candidate is unknown")
    longest = sum(max(a for _, a in processes) for _, processes in costs)
    if not analyses > 0 or not longest > 0:
        raise SizingError("no analysis time was recorded, so the cost of a candidate is unknown")
    return spent / analyses, wall / longest
