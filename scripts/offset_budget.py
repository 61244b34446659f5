# Offset and noise budget of the comparator by device

import argparse
import ast
import math
import operator
import os
import queue
import re
import resource
import statistics
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = "sar_comparator"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
SUFFIX = re.compile(rf"(?<![\w.])({NUMBER})(meg|[fpnumkgt])(?![\w(])", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
ERROR_LINE = re.compile(r"^\s*(error\b(?!\w*\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                        r"no such vector|can't evaluate|unknown parameter|unknown subckt", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log, "min": min, "max": max, "pow": pow}
DECISION_LIMIT = 48
WIDEN = 8
# With the series sources in the deck, ngspice's time step can collapse at the first time point of a trial
# (ss_cold: MINP stepped by 5 mV at 10.2 mV over VCM, MINN at -4.94 mV), and 10 nV higher it collapsed again in
# one of them. A copy of each ran with ten times ngspice's default gmin of 1e-12 S, so such a trial runs once
# more with that gmin, which is then set back, and the report lists it with its level
RERUN_GMIN = 1e-11
DEFAULT_GMIN = 1e-12
STEP_COLLAPSE = re.compile(r"timestep too small", re.I)
RERUNS = []
MIRROR_DEFAULT = ["inp=inn"]


class BudgetError(Exception):
    pass


class StepCollapse(BudgetError):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"can't read {what} {path}: {error.strerror}") from None


def logical_lines(text):
    """Cards with their + continuations joined. Comment lines, which the kit puts between continuations, and
    end-of-line comments after a semicolon are dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BudgetError(f"continuation with no card before it: {raw.strip()}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def pairs(line):
    """The name=value pairs of a card, names in lower case, braces and quotes taken off."""
    return {name.lower(): value.strip("{}'").strip() for name, value in PAIR.findall(line)}


def positional(line):
    """The tokens of a card ahead of its first name=value pair."""
    head = PAIR.split(line, maxsplit=1)[0] if PAIR.search(line) else line
    return head.split()


# Expressions of the model cards

def evaluate(text, lookup, draw=0.0, draws=None):
    """A SPICE expression. Each AGAUSS(mean, spread, sigmas) gives mean + draw * spread / sigmas."""
    source = SUFFIX.sub(lambda match: repr(float(match[1]) * SCALE[match[2].lower()]), text).replace("^", "**")
    try:
        tree = ast.parse(source.lower(), mode="eval")
    except SyntaxError:
        raise BudgetError(f"can't read the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [walk(argument) for argument in node.args]
            if node.func.id == "agauss" and len(arguments) == 3:
                if draws is not None:
                    draws.append(node.func.id)
                return arguments[0] + draw * arguments[1] / arguments[2]
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*arguments)
        raise BudgetError(f"can't evaluate {ast.unparse(node)!r} in {text!r}")

    try:
        return walk(tree)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise BudgetError(f"can't evaluate {text!r}: {error}") from None


# Kit mismatch constants and model cards

def vth_constants(path):
    """sw_mm_vth0 of each model, in V um, from the kit's global parameters."""
    constants = {}
    for line in logical_lines(read(path, "the kit's global parameters")):
        if not line.lower().startswith(".param"):
            continue
        for name, value in pairs(line).items():
            if not name.startswith("sw_mm_vth0_"):
                continue
            model = name[len("sw_mm_vth0_"):]
            if model in constants:
                raise BudgetError(f"{path} sets sw_mm_vth0_{model} twice")
            constants[model] = evaluate(value, lambda unknown: unknown_name(unknown, name))
    if not constants:
        raise BudgetError(f"{path} sets no sw_mm_vth0 constant")
    return constants


def unknown_name(name, where):
    raise BudgetError(f"{where} uses {name}, which this budget does not read")


@dataclass
class Card:
    model: str
    ports: list
    parameters: dict
    delvto: str
    device: str


def fet_ports(text):
    """{model: ports} of every subcircuit in the kit's FET models that has a gate, a drain and a source."""
    ports = {}
    for line in logical_lines(text):
        if line.lower().startswith(".subckt"):
            words = positional(line)
            names = [word.lower() for word in words[2:]]
            if {"d", "g", "s"} <= set(names):
                ports[words[1].lower()] = names
    return ports


def model_card(text, model):
    """The card of one FET model: its ports, its parameters with their defaults, and its delvto expression."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", re.M | re.S | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BudgetError(f"the kit's FET models define {model} {len(found)} times, not once")
    lines = logical_lines(found[0])
    ports = [word.lower() for word in positional(lines[0])[2:]]
    parameters = pairs(lines[0])
    delvto, devices = [], []
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            parameters.update(pairs(line))
        elif line[0].lower() == "m":
            values = pairs(line)
            if "delvto" in values:
                delvto.append(values["delvto"])
                devices.append(line.split()[0].lower())
    if len(delvto) != 1:
        raise BudgetError(f"the card of {model} sets delvto {len(delvto)} times, not once")
    return Card(model, ports, parameters, delvto[0], devices[0])


def threshold_sigma(card, instance, constants, mismatch_factor):
    """One sigma of the threshold shift that the card draws for one instance, in V.

    The coefficient of the card's one AGAUSS draw in delvto is found by evaluating it at draws of 0, 1 and 2,
    with every corner parameter that the budget does not read set to two values: it must be linear in the draw
    and depend on nothing but geometry and the mismatch constants."""
    fixed = {name: float(value) for name, value in instance.items()}
    fixed.update({f"sw_mm_vth0_{model}": value for model, value in constants.items()})
    fixed.update({"mismatch_factor": mismatch_factor, "mc_mm_switch": 1.0})

    def value_at(draw, probe):
        cache, draws = {}, []

        def lookup(name, stack=()):
            if name in fixed:
                return fixed[name]
            if name in cache:
                return cache[name]
            if name in card.parameters:
                if name in stack:
                    raise BudgetError(f"the card of {card.model} defines {name} through itself")
                cache[name] = evaluate(card.parameters[name], lambda inner: lookup(inner, stack + (name,)), draw, draws)
                return cache[name]
            return probe

        total = evaluate(card.delvto, lookup, draw, draws)
        return total, len(draws)

    base, count = value_at(0.0, 0.0)
    if count != 1:
        raise BudgetError(f"the delvto of {card.model} holds {count} random draws, not one")
    sigma = value_at(1.0, 0.0)[0] - base
    for draw, probe in ((1.0, 0.37), (2.0, 0.0)):
        other = (value_at(draw, probe)[0] - value_at(0.0, probe)[0]) / draw
        if not math.isclose(other, sigma, rel_tol=1e-9, abs_tol=1e-15):
            raise BudgetError(f"the mismatch of {card.model} is not a fixed multiple of its draw")
    if sigma == 0.0:
        raise BudgetError(f"the delvto of {card.model} draws no mismatch")
    return abs(sigma)


# Comparator netlist

@dataclass
class Finger:
    name: str
    model: str
    nodes: dict
    parameters: dict
    line: int

    @property
    def width(self):
        return self.parameters["w"]

    @property
    def length(self):
        return self.parameters["l"]

    @property
    def copies(self):
        return self.parameters.get("m", 1.0)


@dataclass
class Group:
    model: str
    gate: str
    ends: tuple
    fingers: list = field(default_factory=list)
    name: str = ""
    sigma: float = 0.0

    @property
    def key(self):
        return (self.model, self.gate, self.ends)

    @property
    def nets(self):
        return f"{self.gate} ({self.ends[0]}, {self.ends[1]})"

    @property
    def geometry(self):
        return sorted((finger.width, finger.length) for finger in self.fingers)


def subckt_lines(text, cell):
    """The logical lines of a cell's subcircuit, .subckt to .ends, and the text before and after it."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise BudgetError(f"the netlist defines {cell} {len(found)} times, not once")
    match = found[0]
    return text[:match.start()], logical_lines(match[0]), text[match.end():]


def instance_fingers(lines, ports):
    """Every FET instance of a flat subcircuit, and the names of the other instances."""
    fingers, others = [], []
    for index, line in enumerate(lines[1:-1], 1):
        name = line.split()[0]
        kind = name[0].lower()
        if kind == "m":
            raise BudgetError(f"{name} is a bare MOSFET, outside the kit's mismatch model")
        if kind != "x":
            others.append(name)
            continue
        words = positional(line)
        model = words[-1].lower()
        if model not in ports:
            others.append(name)
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports[model]):
            raise BudgetError(f"{name} has {len(nodes)} nodes where {model} has {len(ports[model])}")
        parameters = {}
        for key, value in pairs(line).items():
            try:
                parameters[key] = evaluate(value, lambda unknown: unknown_name(unknown, name))
            except BudgetError:
                if key in ("w", "l", "m", "mult", "nf"):
                    raise
        for key in ("w", "l"):
            if key not in parameters or parameters[key] <= 0:
                raise BudgetError(f"{name} has no usable {key}")
        fingers.append(Finger(name, model, dict(zip(ports[model], nodes)), parameters, index))
    if not fingers:
        raise BudgetError("the subcircuit holds no FET of the kit")
    return fingers, others


def group_fingers(fingers):
    """Fingers of one device: the same model and gate, and the same two nets at source and drain in either order."""
    groups = {}
    for finger in fingers:
        ends = tuple(sorted((finger.nodes["d"], finger.nodes["s"])))
        key = (finger.model, finger.nodes["g"], ends)
        if key not in groups:
            groups[key] = Group(finger.model, finger.nodes["g"], ends)
        groups[key].fingers.append(finger)
    return list(groups.values())


def device_sigma(group, cards, constants, mismatch_factor):
    """One sigma of the device's threshold: each finger an independent draw, weighted by its share of the width."""
    shares = [finger.width * finger.copies for finger in group.fingers]
    total = sum(shares)
    variance = 0.0
    for finger, share in zip(group.fingers, shares):
        instance = {key: finger.parameters[key] for key in finger.parameters if key in ("w", "l", "mult", "nf")}
        sigma = threshold_sigma(cards[finger.model], instance, constants, mismatch_factor)
        variance += (share / total * sigma) ** 2
    return math.sqrt(variance)


def move_gate(lines, group, index):
    """A copy of the subcircuit with the gate of each finger of one group on a new node, behind a series source.

    The source's positive end is on the old gate net, so a value of +d lowers the gate drive by d, which is a
    threshold shift of +d in the sense of the kit's delvto for both NMOS and PMOS."""
    nets = {word for line in lines[1:-1] for word in positional(line)[1:]}
    node = f"{group.gate}_shift{index}"
    source = f"vthshift{index}"
    if node in nets or any(line.split()[0].lower() == source for line in lines):
        raise BudgetError(f"the subcircuit already uses {node} or {source}")
    moved = list(lines)
    for finger in group.fingers:
        words = lines[finger.line].split()
        position = 1 + list(finger.nodes).index("g")
        if words[position] != group.gate:
            raise BudgetError(f"{finger.name} does not have its gate on {group.gate}")
        words[position] = node
        moved[finger.line] = " ".join(words)
    moved.insert(len(moved) - 1, f"{source} {group.gate} {node} dc 0")
    return moved, source


# Bench run

@dataclass
class Search:
    save: str
    source: str
    base: float
    low: float
    high: float
    count: int
    tran: str
    decision: list
    outcome: str
    threshold: float


@dataclass
class Run:
    folder: Path
    corner: str
    title: str
    header: str
    body: str
    control: list
    tail: str
    cells: str
    instance: str
    trip: float
    vdd: float
    mismatch_factor: float
    models_global: Path
    models_fet: Path


def deck_parameters(body):
    """The .param values of the bench's deck, names in lower case."""
    values = {}
    for line in logical_lines(body):
        if line.lower().startswith(".param"):
            for name, value in pairs(line).items():
                values[name] = evaluate(value, lambda other: unknown_name(other, "the bench's .param lines"))
    return values


def control_search(control, vdd, parameters=None):
    """The trip search of the bench's control section: its range, count, transient and decision. Names in its
    range and count are the deck's parameters."""
    text = "\n".join(control)
    parameters = parameters or {}

    def value(expression, what):
        def lookup(name):
            if name not in parameters:
                raise BudgetError(f"the bench's {what} names {name}, which no .param of the deck sets")
            return parameters[name]
        return evaluate(expression, lookup)

    def one(pattern, what, within=text):
        found = re.findall(pattern, within, re.M)
        if len(found) != 1:
            raise BudgetError(f"the bench's trip search has {len(found)} {what}, not one")
        return found[0]

    save = one(r"^save .*$", "save lines")
    loop = one(r"^while step < \w+$\n(?:.*\n)*?^destroy all$\n^let step = step \+ 1$\n^end$", "search loops")
    count = value(one(r"^while step < (\w+)$", "counts", loop), "count of trials")
    if count != int(count) or count < 1:
        raise BudgetError(f"the bench's trip search runs {count} trials")
    count = int(count)
    ahead = text[:text.index(loop)]
    low = re.findall(r"^let low = ([^=]+)$", ahead, re.M)
    high = re.findall(r"^let high = ([^=]+)$", ahead, re.M)
    if not low or not high:
        raise BudgetError("the bench's trip search has no starting range")
    low, high = value(low[-1], "range"), value(high[-1], "range")
    if not low < high:
        raise BudgetError(f"the bench's trip search runs from {low} to {high} V")
    base = one(rf"^let trial = ({NUMBER}) \+ \(low \+ high\)/2$", "trial levels", loop)
    source = one(r"^alter (\w+) dc = \$&trial$", "input sources", loop)
    tran = one(r"^tran .*$", "transients", loop)
    outcome, expression, time = one(r"^meas tran (\w+) find (\w+) at=(\S+)(?: > /dev/null)?$", "decisions", loop)
    gap = one(rf"^let {expression} = (.+)$", f"definitions of {expression}", loop)
    one(rf"^let {outcome} = -2\*vdd$", "settings of the value of a run that stopped short", loop)
    one(rf"^if {outcome} < -1.5\*vdd$", "tests of a run that stopped short", loop)
    half = one(rf"^if {outcome} > (\w+)$\n^let high = \(low \+ high\)/2$", "decisions that lower the top of the range",
               loop)
    divisor = one(rf"^let {half} = vdd/({NUMBER})$", f"definitions of {half}")
    decision = [f"let {expression} = {gap}", f"meas tran {outcome} find {expression} at={time} > /dev/null"]
    return Search(save, source, float(base), low, high, count, tran, decision, outcome, vdd / float(divisor))


def header_value(header, name):
    found = re.findall(rf"^\.param {name}=({NUMBER})$", header, re.M)
    if len(found) != 1:
        raise BudgetError(f"the run's header sets {name} {len(found)} times, not once")
    return float(found[0])


def header_include(header, name):
    found = [Path(path) for path in re.findall(r"^\.include\s+\"?(\S+?)\"?$", header, re.M) if Path(path).name == name]
    if len(found) != 1:
        raise BudgetError(f"the run's header includes {name} {len(found)} times, not once")
    return found[0]


def bench_trip(log):
    found = re.findall(rf"^trip_mv = ({NUMBER})$", log, re.M)
    if len(found) != 1:
        raise BudgetError(f"the bench's log prints trip_mv {len(found)} times, not once")
    return float(found[0]) * 1e-3


def read_run(folder, cell=CELL):
    """A run folder of the cmp_noise bench: its corner's header, deck, extracted cell and trip point."""
    folder = Path(folder).resolve()
    deck = read(folder / "run.sp", "the bench's deck")
    cells = read(folder / "cells.spice", "the bench's cells")
    log = read(folder / "run.log", "the bench's log")
    title = deck.split("\n", 1)[0]
    if not title.startswith("* run at "):
        raise BudgetError(f"{folder / 'run.sp'} does not begin with the corner's title line")
    parts = re.split(r"^\.include cells\.spice$\n", deck, flags=re.M)
    if len(parts) != 2:
        raise BudgetError("the bench's deck must include cells.spice once")
    header, rest = parts
    parts = re.split(r"^\.control$\n|^\.endc$\n", rest, flags=re.M)
    if len(parts) != 3:
        raise BudgetError("the bench's deck must hold one control section")
    body, control, tail = parts
    tail = re.sub(r"^\.end$\n?", "", tail, flags=re.M)
    instances = [line.split()[0] for line in logical_lines(body)
                 if line[0].lower() == "x" and positional(line)[-1].lower() == cell]
    if len(instances) != 1:
        raise BudgetError(f"the bench's deck holds {len(instances)} instances of {cell}, not one")
    if header_value(header, "MC_MM_SWITCH") != 0.0:
        raise BudgetError("the run folder is a mismatch sample; the budget needs the nominal devices")
    return Run(folder, folder.name, title, header, body, [line.strip() for line in control.splitlines()], tail,
               cells, instances[0].lower(), bench_trip(log), header_value(header, "vdd"),
               header_value(header, "mismatch_factor"), header_include(header, "models_global.spice"),
               header_include(header, "models_fet.spice"))


def sample_trips(folder, run):
    """The trip point in V of every mismatch sample of the same corner."""
    logs = sorted(Path(folder).glob(f"{run.corner}_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise BudgetError(f"{folder} holds {len(logs)} mismatch samples of {run.corner}; "
                          f"run cmp_noise with --samples 10 at {run.corner}")
    trips = []
    for log in logs:
        deck = read(log.with_name("run.sp"), "a sample's deck")
        header = re.split(r"^\.include cells\.spice$", deck, flags=re.M)[0]
        if deck.split("\n", 1)[0] != run.title or header_value(header, "MC_MM_SWITCH") != 1.0:
            raise BudgetError(f"{log.parent} is not a mismatch sample of {run.title[2:]}")
        try:
            trips.append(bench_trip(read(log, "a sample's log")))
        except BudgetError as error:
            raise BudgetError(f"{log.parent.name}: {error}") from None
    return trips


# Trip search

@dataclass
class Trip:
    low: float
    high: float
    decisions: int

    @property
    def value(self):
        return (self.low + self.high) / 2


def find_trip(decide, center, reach, tolerance, bounds, relative=0.0, origin=None, limit=DECISION_LIMIT):
    """Trip point by halving, as the bench finds it, in a range narrowed around an expected trip point.

    decide(x) is True where the decision is high, above the trip point. The range starts at center +- reach and
    widens eightfold on the side where the trip point lies, within the bench's own bounds. It is then halved
    until it is no wider than the tolerance, or the relative tolerance times its distance from the origin."""
    decisions = 0
    origin = center if origin is None else origin

    def ask(level):
        nonlocal decisions
        decisions += 1
        if decisions > limit:
            raise BudgetError(f"the trip search took more than {limit} decisions")
        return decide(level)

    floor, ceiling = bounds
    low, high = max(center - reach, floor), min(center + reach, ceiling)
    if not ask(high):
        while True:
            if high >= ceiling:
                raise BudgetError(f"the trip point lies above the bench's range at {ceiling * 1e3:.3f} mV")
            low, reach = high, reach * WIDEN
            high = min(center + reach, ceiling)
            if ask(high):
                break
    elif ask(low):
        while True:
            if low <= floor:
                raise BudgetError(f"the trip point lies below the bench's range at {floor * 1e3:.3f} mV")
            high, reach = low, reach * WIDEN
            low = max(center - reach, floor)
            if not ask(low):
                break
    while high - low > max(tolerance, relative * min(abs(low - origin), abs(high - origin))):
        middle = (low + high) / 2
        if ask(middle):
            high = middle
        else:
            low = middle
    return Trip(low, high, decisions)


class Simulator:
    """One ngspice process in pipe mode, holding the deck for every decision of its searches."""

    def __init__(self, deck, environment, label):
        self.label = label
        self.marker = 0
        self.log = open(deck.with_name(f"{label}.log"), "w")
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=deck.parent,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, env=environment)
        except OSError as error:
            raise BudgetError(f"can't run ngspice: {error.strerror}") from None

    def command(self, lines):
        self.marker += 1
        tag = f"@@done {self.marker}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {tag}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BudgetError(f"{self.label}: ngspice ended early; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == tag:
                break
            output.append(line)
        else:
            raise BudgetError(f"{self.label}: ngspice ended early; see {self.log.name}")
        errors = [line.strip() for line in output if ERROR_LINE.search(line)]
        if errors:
            # A collapsed time step also voids the measures that follow it
            kind = StepCollapse if any(STEP_COLLAPSE.search(line) for line in errors) else BudgetError
            raise kind(f"{self.label}: ngspice failed at {lines[0]!r}: {errors[0]}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def decider(simulator, search):
    def run(level, options=(), after=()):
        return simulator.command([f"alter {search.source} dc = {search.base + level:.12g}", *options, search.tran,
                                  *search.decision, f"print {search.outcome}", "destroy all", *after])

    def decide(level):
        try:
            output = run(level)
        except StepCollapse:
            RERUNS.append((simulator.label, level))
            output = run(level, [f"option gmin={RERUN_GMIN:g}"], [f"option gmin={DEFAULT_GMIN:g}"])
        found = [match[1] for line in output if (match := re.match(rf"^{search.outcome} = ({NUMBER})\s*$", line))]
        if len(found) != 1:
            raise BudgetError(f"{simulator.label}: no decision printed at {level * 1e3:.6f} mV")
        # Count a trial that has not decided as low, as the bench does
        return float(found[0]) > search.threshold
    return decide


@dataclass
class Sensitivity:
    plus: Trip
    minus: Trip
    nominal: float
    step: float

    @property
    def slope(self):
        return (self.plus.value - self.minus.value) / (2 * self.step)

    @property
    def slope_plus(self):
        return (self.plus.value - self.nominal) / self.step

    @property
    def slope_minus(self):
        return (self.nominal - self.minus.value) / self.step


def series_shift(simulator, source):
    """Threshold steps by the group's series gate source."""
    def shift(value):
        simulator.command([f"alter {source} dc = {value:.12g}"])
    return shift


def delvto_shift(simulator, names):
    """Threshold steps by the delvto of every finger of the group, from the value that the card gave it."""
    bases = []
    for name in names:
        output = simulator.command([f"print {name}"])
        found = [match[1] for line in output if (match := re.match(rf"^\S+ = ({NUMBER})\s*$", line))]
        if len(found) != 1:
            raise BudgetError(f"{simulator.label}: can't read {name}")
        bases.append(float(found[0]))

    def shift(value):
        simulator.command([f"alter {name} = {base + value:.12g}" for name, base in zip(names, bases)])
    return shift


def group_sensitivity(decide, shift, search, run, step, tolerance, relative, curvature, expected=None):
    """Trip points with the group's threshold raised and lowered by one step, the first one searched near
    an expected trip point where there is one."""
    bounds = (search.low, search.high)
    shift(step)
    if expected is None:
        plus = find_trip(decide, run.trip, tolerance / 2, tolerance, bounds, relative)
    else:
        reach = max(tolerance / 2, curvature * abs(expected - run.trip))
        plus = find_trip(decide, expected, reach, tolerance, bounds, relative, run.trip)
    shift(-step)
    mirrored = 2 * run.trip - plus.value
    minus = find_trip(decide, mirrored, max(tolerance / 2, curvature * abs(plus.value - run.trip)), tolerance,
                      bounds, relative, run.trip)
    shift(0.0)
    return Sensitivity(plus, minus, run.trip, step)


# Noise at the bench's bias point

def noise_deck(run, raw):
    """The bench's own deck, with the contributions of every noise generator written out after .noise."""
    control = list(run.control)
    lines = [index for index, line in enumerate(control) if line.startswith("noise ")]
    if len(lines) != 1:
        raise BudgetError(f"the bench's control section runs .noise {len(lines)} times, not once")
    words = control[lines[0]].split()
    if len(words) == 7:
        words.append("1")
    if len(words) != 8:
        raise BudgetError(f"can't read the bench's noise line: {control[lines[0]]}")
    control[lines[0]:lines[0] + 1] = [" ".join(words), "setplot noise1", "set filetype=ascii", f"write {raw}"]
    return (f"{run.header}.include {run.folder / 'cells.spice'}\n{run.body}.control\n" + "\n".join(control)
            + f"\n.endc\n{run.tail}.end\n")


def read_raw(text):
    """The vectors of an ngspice ASCII raw file of one real plot."""
    lines = text.splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BudgetError("the noise run wrote no readable raw file") from None
    names = [line.split()[1] for line in lines[start:start + variables]]
    try:
        numbers = np.array([float(word) for line in lines[values:] for word in line.split()])
    except ValueError:
        raise BudgetError("the noise run's raw file holds a value that is not a number") from None
    if len(names) != variables or numbers.size != points * (variables + 1):
        raise BudgetError(f"the noise run's raw file holds {numbers.size} numbers, not {points * (variables + 1)}")
    table = numbers.reshape(points, variables + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def window_variance(frequency, density, window):
    """The bench's sum: density squared weighted by an ideal integrator's sinc^2 over the window, trapezoids."""
    x = np.pi * frequency * window
    weighted = density ** 2 * (np.sin(x) / x) ** 2
    return float(np.sum(np.diff(frequency) * (weighted[1:] + weighted[:-1]) / 2))


def element_noise(vectors, window):
    """Input-referred variance over the window of every noise source, from its output noise and the gain."""
    frequency = vectors.get("frequency")
    output, inputs = vectors.get("onoise_spectrum"), vectors.get("inoise_spectrum")
    if frequency is None or output is None or inputs is None:
        raise BudgetError("the noise run wrote no total spectra")
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]
    if not totals:
        raise BudgetError("the noise run wrote no contribution of any device")
    squares = sum(vectors[name] ** 2 for name in totals)
    if not np.allclose(squares, output ** 2, rtol=1e-3, atol=0):
        raise BudgetError("the devices' output noise does not add up to the total")
    gain = output / inputs
    variances = {name: window_variance(frequency, vectors[name] / gain, window) for name in totals}
    return variances, window_variance(frequency, inputs, window)


def element_label(name, instance):
    """The finger name of a device inside the comparator, or the element's name outside it."""
    inside = re.match(rf"^onoise\.\w\.{re.escape(instance)}\.([^.]+)\.", name)
    if inside:
        return inside[1], True
    if name.startswith("onoise_"):
        return name[len("onoise_"):], False
    return ".".join(name.split(".")[2:-1]) or name, False


# Names, pairs and budget

def schematic_names(path, ports, cell=CELL):
    """{group key: device names} from the schematic's netlist."""
    _, lines, _ = subckt_lines(read(path, "the schematic's netlist"), cell)
    fingers, _ = instance_fingers(lines, ports)
    return {group.key: "+".join(finger.name[1:] if finger.name[0] in "xX" else finger.name
                                for finger in group.fingers)
            for group in group_fingers(fingers)}


def name_groups(groups, names):
    for group in groups:
        if group.key in names:
            group.name = names[group.key]
        elif len(group.fingers) == 1 and not re.fullmatch(r"[xX]\d+", group.fingers[0].name):
            group.name = group.fingers[0].name[1:]
        else:
            group.name = f"{group.model.replace('sky130_fd_pr__', '')} {group.nets}"


def mirror_pairs(groups, mirrors):
    """Groups in pairs whose nets map onto each other by the mirror table and the _p, _n suffixes."""
    table = {}
    for entry in mirrors:
        left, sep, right = entry.partition("=")
        if not sep or not left or not right:
            raise BudgetError(f"a mirror entry must read net=net, not {entry!r}")
        table[left], table[right] = right, left

    def mirror(net):
        if net in table:
            return table[net]
        if net.endswith("_p"):
            return net[:-2] + "_n"
        if net.endswith("_n"):
            return net[:-2] + "_p"
        return net

    by_key = {group.key: group for group in groups}
    result, seen = [], set()
    for group in groups:
        if id(group) in seen:
            continue
        key = (group.model, mirror(group.gate), tuple(sorted(mirror(net) for net in group.ends)))
        partner = by_key.get(key)
        if partner is not None and partner is not group and id(partner) not in seen \
                and partner.geometry == group.geometry:
            result.append(sorted([group, partner], key=lambda member: member.name, reverse=True))
            seen.update((id(group), id(partner)))
        else:
            result.append([group])
            seen.add(id(group))
    return result


def quadrature(contributions):
    """Total of independent contributions, and each one's share of its variance."""
    variance = sum(value ** 2 for value in contributions)
    if variance <= 0:
        raise BudgetError("the budget has no contribution")
    return math.sqrt(variance), [value ** 2 / variance for value in contributions]


def ranked(sets, variance):
    """Sets of rows by the sum of their variances, largest first."""
    return sorted(sets, key=lambda rows: -sum(variance(row) for row in rows))


# Run the budget

def simulator_environment(run):
    environment = dict(os.environ)
    spice = run.folder.parents[2] / "spice"
    if not (spice / ".spiceinit").is_file():
        raise BudgetError(f"the run has no ngspice start-up file at {spice / '.spiceinit'}")
    environment["SPICE_USERINIT_DIR"] = str(spice)
    return environment


def offset_worker(work, deck, environment, search, run, options, results, errors, label):
    simulator = None
    try:
        simulator = Simulator(deck, environment, label)
        simulator.command([search.save])

        # Check the copy against the bench's trip point
        decide = decider(simulator, search)
        width = (search.high - search.low) / 2 ** search.count
        if decide(run.trip - width) or not decide(run.trip + width):
            raise BudgetError(f"the copy with its series sources at zero does not trip within {width * 1e6:.2f} uV "
                              f"of the bench's {run.trip * 1e3:.5f} mV")

        while True:
            try:
                group, method, handles, expected = work.get_nowait()
            except queue.Empty:
                break
            if errors:
                break
            shift = series_shift(simulator, handles) if method == "series" else delvto_shift(simulator, handles)
            result = group_sensitivity(decide, shift, search, run, options.step_mv * 1e-3,
                                       options.tolerance_uv * 1e-6, options.relative, options.curvature, expected)
            results[id(group)] = result
            print(f"offset_budget: {group.name}, {method}: slope {result.slope:+.4f} ({result.slope_plus:+.4f} up, "
                  f"{result.slope_minus:+.4f} down), {result.plus.decisions + result.minus.decisions} decisions",
                  flush=True)
    except BudgetError as error:
        errors.append(str(error))
    finally:
        if simulator is not None:
            simulator.close()


def noise_worker(work_folder, run, environment, outcome, errors):
    deck = work_folder / "noise.sp"
    raw = work_folder / "noise.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(noise_deck(run, raw))
    print("offset_budget: running the bench's .noise with every contribution ...", flush=True)
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=work_folder, capture_output=True,
                              text=True, env=environment)
    except OSError as error:
        errors.append(f"can't run ngspice: {error.strerror}")
        return
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or failed:
        errors.append(f"the noise run failed (exit {done.returncode}): {(failed or ['no error line'])[0]}")
        return
    figures = {}
    for name in ("trip_mv", "noise_mv", "window_ns"):
        found = re.findall(rf"^{name} = ({NUMBER})$", log, re.M)
        if len(found) != 1:
            errors.append(f"the noise run prints {name} {len(found)} times, not once")
            return
        figures[name] = float(found[0])
    if abs(figures["trip_mv"] * 1e-3 - run.trip) > 1e-9:
        errors.append(f"the noise run trips at {figures['trip_mv']} mV, not at the bench's {run.trip * 1e3} mV")
        return
    if not raw.is_file():
        errors.append("the noise run wrote no raw file")
        return
    outcome.update(figures, raw=raw.read_text())


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def offset_report(run, sets, series, delvto, trips, kit, options):
    """The offset table. A device's contribution uses its delvto slope where that was measured."""
    def slope(group):
        return (delvto.get(id(group)) or series[id(group)]).slope

    contributions = {id(group): abs(slope(group)) * group.sigma for set_ in sets for group in set_}
    total, _ = quadrature(list(contributions.values()))
    series_total, _ = quadrature([abs(series[id(group)].slope) * group.sigma for set_ in sets for group in set_])
    rows = []
    for set_ in ranked(sets, lambda group: contributions[id(group)] ** 2):
        for group in set_:
            result = series[id(group)]
            share = contributions[id(group)] ** 2 / total ** 2
            widths = "+".join(sorted({f"{finger.width:g}" for finger in group.fingers}))
            rows.append([" / ".join(member.name for member in set_) if group is set_[0] else "", group.name,
                         f"{len(group.fingers)} x {widths}/{group.fingers[0].length:g}",
                         f"{result.slope_plus:+.4f}", f"{result.slope_minus:+.4f}", f"{result.slope:+.4f}",
                         f"{delvto[id(group)].slope:+.4f}" if id(group) in delvto else "",
                         f"{group.sigma * 1e3:.2f}", f"{contributions[id(group)] * 1e3:.3f}", f"{share * 100:.2f}"])
        if len(set_) > 1:
            pair = math.sqrt(sum(contributions[id(group)] ** 2 for group in set_))
            rows.append(["", "pair", "", "", "", "", "", "", f"{pair * 1e3:.3f}", f"{pair ** 2 / total ** 2 * 100:.2f}"])
    measured = statistics.stdev(trips)
    curved = [group.name for set_ in sets for group in set_
              if abs(series[id(group)].slope_plus - series[id(group)].slope_minus)
              > max(0.1 * abs(series[id(group)].slope), 0.002)]
    resolution = options.tolerance_uv * 1e-3 / options.step_mv
    text = [f"## Offset at {run.corner} ({run.title[len('* run at '):]})", "",
            f"Each device's threshold is stepped by +-{options.step_mv:g} mV from the nominal devices, whose trip "
            f"point is {run.trip * 1e3:+.4f} mV. The slopes are mV of trip point for each mV of threshold, found "
            f"with a source in series with the device's gate (up, down and their mean) and, for every device "
            f"above {options.delvto_above * 100:g} % of the total, again with the kit's own delvto of each finger. "
            f"Slopes are resolved to about {resolution:.3f}. The contribution is the delvto slope, or the series "
            f"slope where there is none, times the device's one-sigma threshold mismatch from the kit.", "",
            table(["Pair", "Device", "Fingers x W/L (um)", "Slope up", "Slope down", "Slope", "Slope, delvto",
                   "Sigma Vth (mV)", "Contribution (mV)", "Share (%)"], rows), "",
            f"Sum in quadrature: {total * 1e3:.2f} mV one sigma ({series_total * 1e3:.2f} mV with the series-source "
            f"slopes alone).",
            f"Measured over {len(trips)} mismatch samples of cmp_noise: {measured * 1e3:.2f} mV one sigma "
            f"(mean {statistics.mean(trips) * 1e3:+.2f} mV, {min(trips) * 1e3:+.2f} to {max(trips) * 1e3:+.2f} mV), "
            f"so the budget is {total / measured:.2f} times the measured sigma. A sigma from {len(trips)} samples is "
            f"uncertain by about {100 / math.sqrt(2 * (len(trips) - 1)):.0f} % one sigma.", ""]
    differing = [group.name for group in (group for set_ in sets for group in set_) if id(group) in delvto
                 and abs(delvto[id(group)].slope - series[id(group)].slope) > max(0.05 * abs(slope(group)), 0.002)]
    if differing:
        text += [f"The series source and delvto differ by more than 5 % in: {', '.join(differing)}. A gate source "
                 f"moves the gate drive alone, while delvto moves the card's threshold, which BSIM4 also uses in the "
                 f"vertical field of its mobility model, so the two can differ in strong inversion. The kit draws "
                 f"its mismatch on delvto, so the delvto slope sets the contribution.", ""]
    if curved:
        text += [f"The two series slopes differ by more than 10 % in: {', '.join(curved)}.", ""]
    text += ["Threshold mismatch of the kit, one finger:", "",
             table(["Model", "W/L (um)", "sw_mm_vth0 (mV um)", "Card sigma (mV)", "sw_mm_vth0/sqrt(WL) (mV)"],
                   kit), ""]
    return "\n".join(text)


def noise_report(run, groups, pairs_of_groups, noise):
    window = noise["window_ns"] * 1e-9
    variances, total = element_noise(read_raw(noise["raw"]), window)
    expected = (noise["noise_mv"] * 1e-3) ** 2
    if not math.isclose(total, expected, rel_tol=1e-3):
        raise BudgetError(f"the weighted sum of the noise run gives {math.sqrt(total) * 1e3:.5f} mV, "
                          f"not the bench's {noise['noise_mv']:.5f} mV")
    fingers = {finger.name.lower(): group for group in groups for finger in group.fingers}
    by_group = {id(group): 0.0 for group in groups}
    outside, unplaced = {}, {}
    for name, variance in variances.items():
        label, inside = element_label(name, run.instance)
        if inside and label in fingers:
            by_group[id(fingers[label])] += variance
        elif inside:
            unplaced[label] = unplaced.get(label, 0.0) + variance
        else:
            outside[label] = outside.get(label, 0.0) + variance
    rows = []
    for set_ in ranked(pairs_of_groups, lambda group: by_group[id(group)]):
        for group in set_:
            rows.append([" / ".join(member.name for member in set_) if group is set_[0] else "", group.name,
                         f"{math.sqrt(by_group[id(group)]) * 1e6:.2f}", f"{by_group[id(group)] / total * 100:.2f}"])
        if len(set_) > 1:
            pair = sum(by_group[id(group)] for group in set_)
            rows.append(["", "pair", f"{math.sqrt(pair) * 1e6:.2f}", f"{pair / total * 100:.2f}"])
    for label, variance in sorted({**unplaced, **outside}.items(), key=lambda item: -item[1]):
        where = "inside, not a FET" if label in unplaced else "outside the comparator"
        rows.append([where, label, f"{math.sqrt(variance) * 1e6:.2f}", f"{variance / total * 100:.2f}"])
    text = [f"## Noise at {run.corner}", "",
            f"Input-referred noise of each device from the bench's .noise across first_p and first_n at its "
            f"mid-window bias, weighted by the integration window of {noise['window_ns']:.4g} ns from 1 MHz as the "
            f"bench weighs it. This is an estimate from .noise, because ngspice has no periodic noise analysis "
            f"and its devices are silent in transient.", "",
            table(["Pair", "Device", "Noise (uV rms)", "Share (%)"], rows), "",
            f"Sum: {math.sqrt(total) * 1e3:.4f} mV rms, the bench's noise_mv {noise['noise_mv']:.4f} mV.", "",
            "Where this does not reach. The output of .noise is the first stage's differential voltage, so the "
            "second stage and the latch (the devices on latch_p, latch_n and after them) appear only through "
            "their small-signal coupling back onto first_p and first_n at one static bias. Their own noise "
            "enters at the decision, while the latch regenerates, and reaches the input divided by the first "
            "stage's gain at that moment. That path is time-varying, and ngspice has no periodic noise analysis "
            "and no device noise in transient, so it is left out here, and the offset slopes above are the only "
            "measure of how strongly those devices act at the input. The sum also starts at 1 MHz, so flicker "
            "noise below it, which acts as offset over a conversion, is not in it.", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and noise budget of the comparator by device")
    parser.add_argument("run", type=Path, help="run folder of cmp_noise at one corner (run.sp, cells.spice, run.log)")
    parser.add_argument("--samples", type=Path, help="folder of the mismatch samples of the same corner "
                        "(default: the run folder's parent)")
    parser.add_argument("--names", type=Path, help="schematic netlist that names the devices")
    parser.add_argument("--mirror", action="append", help="two nets that mirror each other, as net=net "
                        f"(default {' '.join(MIRROR_DEFAULT)})")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--step-mv", type=float, default=5.0)
    parser.add_argument("--tolerance-uv", type=float, default=5.0)
    parser.add_argument("--relative", type=float, default=0.01)
    parser.add_argument("--curvature", type=float, default=0.25)
    parser.add_argument("--delvto-above", type=float, default=0.01,
                        help="step delvto as well on devices above this fraction of the total")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, help="folder for the decks and logs (default build/offset_budget/CORNER)")
    options = parser.parse_args(argv)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        report = budget(options)
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    levels = ", ".join(f"{label} at {level * 1e3:.6f} mV" for label, level in RERUNS)
    report += (f"\nTrials run again with gmin {RERUN_GMIN:g} S after ngspice's time step collapsed: {len(RERUNS)}"
               f"{' (' + levels + ')' if RERUNS else ''}.\n")
    report += f"\nCPU time of the budget's ngspice runs: {seconds:.0f} s.\n"
    (options.work / "budget.md").write_text(report)
    print(report)
    print(f"offset_budget: wrote {options.work / 'budget.md'}", flush=True)
    return 0


def kit_rows(groups, cards, constants, run):
    """Each model and finger size of the budget: the card's sigma against the bare sw_mm_vth0/sqrt(WL)."""
    rows = {}
    for group in groups:
        for finger in group.fingers:
            key = (finger.model, finger.width, finger.length, finger.parameters.get("mult", 1.0))
            if key in rows:
                continue
            instance = {name: finger.parameters[name] for name in finger.parameters if name in ("w", "l", "mult", "nf")}
            card = threshold_sigma(cards[finger.model], instance, constants, run.mismatch_factor)
            bare = constants[finger.model] * run.mismatch_factor / math.sqrt(finger.width * finger.length * key[3])
            rows[key] = [finger.model.replace("sky130_fd_pr__", ""), f"{finger.width:g}/{finger.length:g}",
                         f"{constants[finger.model] * 1e3:.3f}", f"{card * 1e3:.2f}", f"{bare * 1e3:.2f}"]
    return [rows[key] for key in sorted(rows)]


def run_workers(options, phase, work, deck, environment, search, run, results, errors, noise=None):
    """Offset workers, with the noise run first when it is asked for, never more than the jobs at a time."""
    slots = threading.Semaphore(options.jobs)

    def held(target, *arguments):
        with slots:
            target(*arguments)

    threads = []
    if noise is not None:
        threads.append(threading.Thread(target=held, args=(noise_worker, options.work, run, environment, noise,
                                                           errors)))
    threads += [threading.Thread(target=held, args=(offset_worker, work, deck, environment, search, run, options,
                                                    results, errors, f"{phase}{number}"))
                for number in range(options.jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BudgetError(errors[0])


def budget(options):
    if options.jobs < 1 or options.step_mv <= 0 or options.tolerance_uv <= 0:
        raise BudgetError("jobs, step and tolerance must be positive")
    run = read_run(options.run, options.cell)
    trips = sample_trips(options.samples or run.folder.parent, run)
    options.work = (options.work or ROOT / "build/offset_budget" / run.corner).resolve()
    options.work.mkdir(parents=True, exist_ok=True)
    print(f"offset_budget: {run.corner}, nominal trip point {run.trip * 1e3:+.4f} mV, {len(trips)} samples", flush=True)

    # Read the kit's mismatch
    models_fet = read(run.models_fet, "the kit's FET models")
    ports = fet_ports(models_fet)
    constants = vth_constants(run.models_global)
    before, lines, after = subckt_lines(run.cells, options.cell)
    fingers, others = instance_fingers(lines, ports)
    cards = {model: model_card(models_fet, model) for model in sorted({finger.model for finger in fingers})}
    groups = group_fingers(fingers)
    for group in groups:
        group.sigma = device_sigma(group, cards, constants, run.mismatch_factor)
    name_groups(groups, schematic_names(options.names, ports, options.cell) if options.names else {})
    sets = mirror_pairs(groups, options.mirror if options.mirror is not None else MIRROR_DEFAULT)
    print(f"offset_budget: {len(fingers)} fingers in {len(groups)} devices, {len(sets)} pairs and singles", flush=True)
    others = [name for name in others if name[0].lower() != "c"]
    if others:
        print(f"offset_budget: instances that are neither FETs nor capacitors, left out: {', '.join(others)}",
              flush=True)

    # Write the netlist copy with every gate behind its series source
    sources = {}
    for index, group in enumerate(groups):
        lines, source = move_gate(lines, group, index)
        sources[id(group)] = f"v.{run.instance}.{source}"
    (options.work / "cells.spice").write_text(before + "\n".join(lines) + "\n" + after)
    deck = options.work / "offset.sp"
    deck.write_text(f"{run.header}.include cells.spice\n{run.body}{run.tail}.end\n")
    search = control_search(run.control, run.vdd, deck_parameters(run.body))
    environment = simulator_environment(run)

    # Step every gate source, with the noise run beside the first searches
    work = queue.Queue()
    for group in groups:
        work.put((group, "series", sources[id(group)], None))
    series, errors, noise = {}, [], {}
    run_workers(options, "series", work, deck, environment, search, run, series, errors, noise)
    if len(series) != len(groups):
        raise BudgetError(f"{len(groups) - len(series)} devices were left without a slope")

    # Step the kit's delvto of the devices that count
    total, _ = quadrature([abs(series[id(group)].slope) * group.sigma for group in groups])
    chosen = [group for group in groups if abs(series[id(group)].slope) * group.sigma >= options.delvto_above * total]
    work = queue.Queue()
    for group in chosen:
        card = cards[group.model]
        names = [f"@m.{run.instance}.{finger.name.lower()}.{card.device}[delvto]" for finger in group.fingers]
        work.put((group, "delvto", names, series[id(group)].plus.value))
    delvto = {}
    run_workers(options, "delvto", work, deck, environment, search, run, delvto, errors)
    if len(delvto) != len(chosen):
        raise BudgetError(f"{len(chosen) - len(delvto)} devices were left without a delvto slope")

    offset = offset_report(run, sets, series, delvto, trips, kit_rows(groups, cards, constants, run), options)
    return offset + "\n" + noise_report(run, groups, sets, noise)


if __name__ == "__main__":
    sys.exit(main())
