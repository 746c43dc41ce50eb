"""Sizing study of a PFAL cell: chains of its schematic at each allowed width, in ngspice."""

import argparse
import csv
import itertools
import math
import os
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from glace import ngspice, pending, spice

ROOT = Path(__file__).resolve().parents[1]

STAGES = 6
DUT = 2
SETTLE = 4
WINDOW = 8
CYCLES = SETTLE + WINDOW
STEPS_PER_PERIOD = 500
WIRE_FF = 2.0
HIGH_SHARE = 0.9
FORCE_MARGIN = 0.2
MIN_WIDTH = 0.15
# waves whose holds the checks judge; wave 0 starts from an empty chain
CHECKED_WAVES = range(1, CYCLES - 1)

# the rule's frequencies and loads
RULE_SLOW_MHZ = 100
RULE_TYPICAL_MHZ = 10
RESIDUE_LOADS_FF = (1, 2, 5)
ENERGY_MHZ = (10, 100)
FMAX_MHZ = (200, 500, 1000)

# a static CMOS input changes in the middle of the wait interval of its stage, with the edge of a
# kit buffer; "cmos" as a driver names such a source
CMOS = "cmos"
CMOS_EDGE = 50e-12
# the driver's share of a CMOS input is read while its edge rises and settles
CMOS_RISE_WINDOW = 1 / 16


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typical": Corner("typ_1p20V_25C", "tt", 1.20, 25),
    "slow": Corner("slow_1p08V_125C", "ss", 1.08, 125),
    # slow devices at the lowest supply and temperature, where the residue is highest
    "cold": Corner("ss_1p08V_m40C", "ss", 1.08, -40),
}

# runs of the cold check, (MHz, load in fF); None is max_capacitance
COLD_RUNS = ((RULE_SLOW_MHZ, None), (RULE_TYPICAL_MHZ, 1))

# the checks of the rule, in the order they are printed
CHECKS = ("slow", "typical", "cold", "forced")


@dataclass(frozen=True)
class Cell:
    name: str
    schematic: Path
    ports: tuple
    parameters: dict
    input: tuple
    output: tuple
    inverting: bool
    fanouts: tuple
    max_capacitance_ff: float
    driver: str
    widths: dict
    chosen: dict
    held: dict = field(default_factory=dict)
    # {output: inverting} of each output pair besides the chained one, against the chained input
    others: dict = field(default_factory=dict)
    # the cell that the chained output drives in the counter
    receiver: str = ""

    def text(self):
        return self.schematic.read_text()

    @property
    def cmos_input(self):
        return self.driver == CMOS

    def fanout_weights(self):
        """{fanout: share} of the cell's instances in the counter."""
        return {fanout: self.fanouts.count(fanout) / len(self.fanouts) for fanout in sorted(set(self.fanouts))}

    def other_outputs(self):
        """Output pairs besides the chained one: every (X, X_N) port pair that is no input."""
        inputs = {self.input[0], self.output[0], *self.held}
        return [
            (port, port + "_N")
            for port in self.ports
            if port + "_N" in self.ports and port not in inputs
        ]

    def judged_outputs(self):
        """(high, low, inverting) of every output pair, the chained one first."""
        return [(*self.output, self.inverting)] + [
            (high, low, self.others[high]) for high, low in self.other_outputs()
        ]


@dataclass(frozen=True)
class Run:
    """One chain simulation."""

    corner: str
    mhz: float
    load_ff: float
    pattern: str
    # receivers of each output in an energy run; a check (None) gives the chained output the next
    # stage alone and the other outputs their explicit load alone
    fanout: int = None
    force: float = None

    def tag(self):
        receivers = f"fo{self.fanout}" if self.fanout else "check"
        tag = f"{self.corner}_{self.mhz:g}mhz_{self.load_ff:g}ff_{self.pattern}_{receivers}"
        return tag + (f"_force{self.force:.3f}" if self.force is not None else "")


def width_text(widths):
    return " ".join(f"{name}={value:g}u" for name, value in sorted(widths.items()))


def sizing_tag(widths):
    return "_".join(f"{value:g}" for _, value in sorted(widths.items()))


# configuration

def parse_um(text, path):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)u", text.strip().lower())
    if not match:
        raise SizingError(f"{path}: width '{text}' is not a number of um")
    return float(match.group(1))


def configuration(path, required, optional):
    """The table of a sizing configuration, which holds every required key and no unknown one."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    missing = [key for key in required if key not in data]
    if missing:
        raise SizingError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(required) - set(optional))
    if unknown:
        raise SizingError(f"{path}: unknown key {', '.join(unknown)}")
    return data


def schematic_parameters(schematic, name):
    """(ports, {parameter: um}) of a parameterised .subckt, every device width of which is a parameter."""
    try:
        ports = tuple(spice.ports(schematic, name))
        parameters = {key: parse_um(value, schematic) for key, value in spice.parameters(schematic, name).items()}
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None
    if not parameters:
        raise SizingError(f"{schematic}: .subckt {name} has no width parameters")
    text = schematic.read_text()
    for parameter in parameters:
        if not re.search(r"\bw\s*=\s*\{\s*" + re.escape(parameter) + r"\s*\}", text):
            raise SizingError(f"{schematic}: no device width is {{{parameter}}}")
    if re.findall(r"\bw\s*=\s*[0-9.]", text, re.IGNORECASE):
        raise SizingError(f"{schematic}: a device has a fixed width; every width must be a parameter")
    return ports, parameters


def load(path, root=ROOT):
    """The sizing configuration of one cell, checked against its parameterised schematic."""
    required = ("cell", "schematic", "input", "output", "fanouts", "max_capacitance_ff", "driver", "widths")
    data = configuration(path, required, ("inverting", "chosen", "held", "other_inverting", "receiver"))
    name = data["cell"]
    schematic = root / data["schematic"]
    ports, parameters = schematic_parameters(schematic, name)
    widths = {key: [float(value) for value in values] for key, values in data["widths"].items()}
    if sorted(widths) != sorted(parameters):
        raise SizingError(
            f"{path}: swept widths {sorted(widths)} differ from the parameters of {schematic}: {sorted(parameters)}"
        )
    for key, values in widths.items():
        if not values or min(values) < MIN_WIDTH:
            raise SizingError(f"{path}: widths of {key} must be given and at least {MIN_WIDTH} um")

    chosen = {key: float(value) for key, value in data.get("chosen", {}).items()}
    if chosen and sorted(chosen) != sorted(parameters):
        raise SizingError(f"{path}: chosen widths {sorted(chosen)} differ from {sorted(parameters)}")
    for pin in list(data["input"]) + list(data["output"]):
        if pin not in ports:
            raise SizingError(f"{path}: {pin} is not a port of {name}")
    if len(data["input"]) != (1 if data["driver"] == CMOS else 2):
        raise SizingError(f"{path}: input must name one pin for a {CMOS} driver and a rail pair otherwise")
    fanouts = tuple(data["fanouts"])
    if not fanouts or not all(isinstance(fanout, int) and fanout >= 1 for fanout in fanouts):
        raise SizingError(f"{path}: fanouts must list the fanout, at least 1, of each instance in the counter")
    held = dict(data.get("held", {}))
    for pin, level in held.items():
        if pin not in ports or pin + "_N" not in ports or level not in ("high", "low"):
            raise SizingError(f"{path}: held input {pin} must be a port pair held 'high' or 'low'")
    others = dict(data.get("other_inverting", {}))
    cell = Cell(
        name=name,
        schematic=schematic,
        ports=ports,
        parameters=parameters,
        input=tuple(data["input"]),
        output=tuple(data["output"]),
        inverting=bool(data.get("inverting", False)),
        fanouts=fanouts,
        max_capacitance_ff=float(data["max_capacitance_ff"]),
        driver=data["driver"],
        widths=widths,
        chosen=chosen,
        held=held,
        others=others,
        receiver=data.get("receiver", name),
    )
    # every other output pair is judged, so each needs its sense
    pairs = [high for high, _ in cell.other_outputs()]
    if sorted(others) != sorted(pairs) or not all(isinstance(value, bool) for value in others.values()):
        raise SizingError(f"{path}: other_inverting must give true or false for each of the other outputs "
                          f"{pairs or 'none'}, and nothing else")
    return cell


def neighbour(cell, widths, name, root=ROOT):
    """(cell, widths) of a driver or receiver: the sizing under test for the cell itself, else the chosen one."""
    if name == cell.name:
        return cell, widths
    other = load(root / "benches" / "sizing" / f"{name}.toml", root)
    if not other.chosen:
        raise SizingError(f"{name} has no chosen widths, so it cannot be a neighbour of {cell.name} in its chain")
    return other, other.chosen


def chain_of(cell, widths, root=ROOT):
    """(cell, widths) of each stage, as in the counter: drivers before the DUT, receivers after it."""
    stages = [(cell, widths)]
    for _ in range(DUT):
        before = stages[0][0]
        # stages before a CMOS-driven cell are copies of it, each with its own source
        if before.cmos_input:
            stages.insert(0, stages[0])
            continue
        stages.insert(0, neighbour(cell, widths, before.driver, root))
    while len(stages) < STAGES:
        after = stages[-1][0]
        stages.append(neighbour(cell, widths, after.receiver, root))
    return stages


# decks

def data_bits(pattern, count=CYCLES + 1):
    if pattern == "const":
        return [1] * count
    # constant data of the other sense, for the second reading of a cell whose senses differ
    if pattern == "zero":
        return [0] * count
    if pattern == "alt":
        return [1 - wave % 2 for wave in range(count)]
    raise SizingError(f"unknown data pattern '{pattern}'")


def chain_bits(pattern, stages):
    """The bit that each stage holds in each wave, from the data and the senses of the stages' cells."""
    bits = data_bits(pattern)
    held = []
    for stage_cell, _ in stages:
        if stage_cell.cmos_input:
            bits = data_bits(pattern)
        bits = [1 - bit for bit in bits] if stage_cell.inverting else list(bits)
        held.append(bits)
    return held


def output_bits(pattern, stages):
    """{(stage, high rail port): bits} of every output pair of every stage."""
    chained = chain_bits(pattern, stages)
    found = {}
    for stage, (stage_cell, _) in enumerate(stages):
        inputs = chained[stage - 1] if stage and not stage_cell.cmos_input else data_bits(pattern)
        for high, _, inverting in stage_cell.judged_outputs():
            found[(stage, high)] = [1 - bit for bit in inputs] if inverting else list(inputs)
    return found


def stage_cells(cell, widths):
    """(cell, widths) of each stage of a chain of the cell alone."""
    return [(cell, widths)] * STAGES


def rails(stage, stage_cell):
    """Waveform names of a stage's chained output pair."""
    return tuple(f"v(s{stage}_{pin.lower()})" for pin in stage_cell.output)


def output_rails(stage, stage_cell):
    """(high rail port, its waveform, the low rail's waveform) of every output pair of a stage."""
    return [(high, f"v(s{stage}_{high.lower()})", f"v(s{stage}_{low.lower()})")
            for high, low, _ in stage_cell.judged_outputs()]


def rail_points(bits, period, vdd, low_rail=False):
    """PWL points of one rail of the ideal input, which holds bit w from w T to w T + T/4."""
    quarter = period / 4
    points = [(0.0, vdd if (bits[0] ^ low_rail) else 0.0)]
    for wave, bit in enumerate(bits):
        if not (bit ^ low_rail):
            continue
        start = wave * period
        for time, value in ((start - quarter, 0.0), (start, vdd), (start + quarter, vdd), (start + 2 * quarter, 0.0)):
            if time > points[-1][0]:
                points.append((time, value))
    return points


def cmos_points(bits, stage, period, vdd):
    """PWL points of a CMOS input that presents bit w to its stage from the middle of the wait before wave w."""
    points = [(0.0, vdd * bits[0])]
    for wave in range(1, len(bits)):
        if bits[wave] == bits[wave - 1]:
            continue
        start = wave * period + stage * period / 4 - period / 8
        points += [(start, vdd * bits[wave - 1]), (start + CMOS_EDGE, vdd * bits[wave])]
    return points


def rise_window(bits, stage, period):
    """PWL points of a 0/1 window that is 1 while the stage's CMOS input rises and settles."""
    points = [(0.0, 0.0)]
    edge = 1e-12
    for wave in range(1, len(bits)):
        if bits[wave] and not bits[wave - 1]:
            start = wave * period + stage * period / 4 - period / 8
            end = start + CMOS_RISE_WINDOW * period
            points += [(start - edge, 0.0), (start, 1.0), (end, 1.0), (end + edge, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def pulse(phase, period, vdd):
    quarter = period / 4
    return f"pulse(0 {vdd:g} {phase * quarter:.6e} {quarter:.6e} {quarter:.6e} {quarter:.6e} {period:.6e})"


def held_pulse(phase, period, vdd):
    """The power clock of the phase before, for a held input; on phase 0 it starts high, as if running before 0."""
    if phase % 4:
        return pulse(phase - 1, period, vdd)
    quarter = period / 4
    return f"pulse({vdd:g} 0 {quarter:.6e} {quarter:.6e} {quarter:.6e} {quarter:.6e} {period:.6e})"


def subckt_text(cell):
    """The cell's .subckt, and nothing else of its file."""
    keep = []
    inside = False
    for line in cell.text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell.name:
            inside = True
        if inside:
            keep.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(keep)


def instance(name, cell, connections, widths):
    """An X line; connections maps ports to nets, VDD and VSS default to vdd and 0."""
    nets = []
    for port in cell.ports:
        if port in connections:
            nets.append(connections[port])
        elif port == "VDD":
            nets.append("vdd")
        elif port == "VSS":
            nets.append("0")
        else:
            raise SizingError(f"{cell.name}: port {port} has no net in the chain")
    return f"X{name} {' '.join(nets)} {cell.name} {width_text(widths)}"


def head(title, corner):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        ".option trtol=1 reltol=1e-4",
        "",
    ]


def control(period, integrators, saved, past=0.0, measures=()):
    """The transient at T/500, each integrator read at both ends of the window, further measures, and the waveforms.

    The run lasts past seconds beyond the window.
    """
    step = period / STEPS_PER_PERIOD
    lines = [
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # one step more, so that the last reading lies inside the run
        f"tran {step:.6e} {CYCLES * period + past + step:.6e} 0 {step:.6e}",
    ]
    for node in integrators:
        lines.append(f"meas tran {node}_start find v({node}) at={SETTLE * period:.6e}")
        lines.append(f"meas tran {node}_end find v({node}) at={CYCLES * period:.6e}")
    return lines + list(measures) + ["wrdata waves.txt " + " ".join(saved), ".endc", ".end"]


def chain_deck(cell, widths, run, stages=None, netlist=None):
    """A deck of six stages; the DUT (stage 3) has its own PC source and a 0 V source in its VDD tie.

    stages holds (cell, widths) of each stage, the chain of chain_of by default. netlist replaces
    the cell's parameterised schematic with an extracted .subckt of the same name and ports.
    """
    corner = CORNERS[run.corner]
    period = 1e-6 / run.mhz
    vdd = corner.vdd
    stages = stages or chain_of(cell, widths)
    if stages[DUT][0].name != cell.name:
        raise SizingError(f"the DUT of a chain of {cell.name} is {stages[DUT][0].name}")
    if netlist is not None:
        stages = [(stage_cell, {} if stage_cell.name == cell.name else stage_widths)
                  for stage_cell, stage_widths in stages]
    bits = data_bits(run.pattern)
    load = f"{run.load_ff:g}f"
    lines = head(f"sizing chain of {cell.name}: {run.tag()}", corner) + [
        f".include {Path(netlist).resolve()}" if netlist is not None else subckt_text(cell),
    ]
    others = {stage_cell.name: stage_cell for stage_cell, _ in stages if stage_cell.name != cell.name}
    lines += [subckt_text(other) for _, other in sorted(others.items())]
    lines += [
        "",
        f"Vvdd vdd 0 {vdd:g}",
        *(f"Vpc{phase} pc{phase} 0 {pulse(phase, period, vdd)}" for phase in range(4)),
        f"Vpc_dut pc_dut 0 {pulse(DUT % 4, period, vdd)}",
        "Vtie_dut vdd vdd_dut 0",
        f"Vdata data 0 {pwl(rail_points(bits, period, vdd))}",
        f"Vdata_n data_n 0 {pwl(rail_points(bits, period, vdd, low_rail=True))}",
    ]
    # held inputs follow the power clock of the phase before their stage
    for phase in range(4 if any(stage_cell.held for stage_cell, _ in stages) else 0):
        lines.append(f"Vheld{phase} held{phase} 0 {held_pulse(phase, period, vdd)}")

    # 0 V probes at the DUT's inputs, held ones too, and at its receivers' inputs carry the energy
    # that crosses its pins
    probes = []

    def probe(net, name, into_dut):
        lines.append(f"Vprobe_{name} {net} probe_{name} 0")
        probes.append((f"probe_{name}", f"Vprobe_{name}", into_dut))
        return f"probe_{name}"

    def connect(stage_cell, stage, inputs, prefix, dut=False):
        phase = stage % 4
        nets = {"PC": "pc_dut" if dut else f"pc{phase}"}
        nets.update(zip(stage_cell.input, inputs))
        for pin, level in stage_cell.held.items():
            high, low = (f"held{phase}", "0") if level == "high" else ("0", f"held{phase}")
            nets[pin], nets[pin + "_N"] = high, low
            if dut:
                nets[pin] = probe(high, f"held_{pin.lower()}", True)
                nets[pin + "_N"] = probe(low, f"held_{pin.lower()}_n", True)
        for port in stage_cell.ports:
            if port not in nets and port not in ("VDD", "VSS"):
                nets[port] = f"{prefix}_{port.lower()}"
        if dut:
            nets["VDD"] = "vdd_dut"
        return nets

    chained = ("data", "data_n")
    driven = []
    for stage, (stage_cell, stage_widths) in enumerate(stages):
        prefix = f"s{stage}"
        if stage_cell.cmos_input:
            lines.append(f"Vcmos{stage} cmos{stage} 0 {pwl(cmos_points(bits, stage, period, vdd))}")
            chained = (f"cmos{stage}",)
        if stage == DUT and stage_cell.cmos_input:
            # a CMOS driver pays for the charge that enters the pin while it rises, and only then
            lines.append(f"Vrise rise 0 {pwl(rise_window(bits, stage, period))}")
            lines.append(f"Vprobe_in0 {chained[0]} probe_in0 0")
            driven.append(("probe_in0", "Vprobe_in0"))
            chained = ("probe_in0",)
        elif stage in (DUT, DUT + 1):
            side = "in" if stage == DUT else "out"
            chained = tuple(probe(net, f"{side}{index}", stage == DUT) for index, net in enumerate(chained))
        nets = connect(stage_cell, stage, chained, prefix, dut=stage == DUT)
        lines.append(instance(prefix, stage_cell, nets, stage_widths))
        for high, low in [tuple(stage_cell.output)] + stage_cell.other_outputs():
            for pin in (high, low):
                lines.append(f"C{prefix}_{pin.lower()} {nets[pin]} 0 {load}")
            # the next stage is one receiver of the chained pair, and dummies make up the fanout;
            # the other outputs have receivers at the DUT only, where the energy is read
            chained_pair = (high, low) == tuple(stage_cell.output)
            if not chained_pair and (stage != DUT or not run.fanout):
                continue
            # a stage with a CMOS input takes nothing from the stage before, which then drives the
            # receivers of the DUT
            next_stage = chained_pair and stage < STAGES - 1 and not stages[stage + 1][0].cmos_input
            receiver, receiver_widths = stages[min(stage + 1, STAGES - 1)]
            if chained_pair and stage < DUT and stages[stage + 1][0].cmos_input:
                receiver, receiver_widths = stages[DUT + 1]
            # receivers of the other outputs are copies of the cell
            if not chained_pair:
                receiver, receiver_widths = stage_cell, stage_widths
            for index in range((run.fanout or 1) - next_stage):
                dummy = f"{prefix}_{high.lower()}_fo{index}"
                inputs = (nets[high], nets[low])
                if stage == DUT:
                    inputs = tuple(probe(net, f"{dummy}_{rail}", False) for rail, net in enumerate(inputs))
                dummy_nets = connect(receiver, stage + 1, inputs, dummy)
                lines.append(instance(dummy, receiver, dummy_nets, receiver_widths))
                for pin in receiver.output:
                    lines.append(f"C{dummy}_{pin.lower()} {dummy_nets[pin]} 0 {WIRE_FF:g}f")
        chained = (nets[stage_cell.output[0]], nets[stage_cell.output[1]])

    if run.force is not None:
        expected = output_bits(run.pattern, stages)
        pairs = [
            (expected[(DUT, high)], (f"s{DUT}_{high.lower()}", f"s{DUT}_{low.lower()}"))
            for high, low, _ in cell.judged_outputs()
        ]
        lines += force_lines(pairs, period, run.force)

    saved = [
        wave
        for stage, (stage_cell, _) in enumerate(stages)
        for _, high, low in output_rails(stage, stage_cell)
        for wave in (high, low)
    ]
    # power into the DUT's pins: its own sources, plus what its inputs take from the driver, less
    # what its outputs give its receivers; the pins' probe nets hold the pins' voltages
    crossing = " ".join(
        f"{'+' if into_dut else '-'} v({net})*i({source})" for net, source, into_dut in probes
    )
    crossing += "".join(f" + {vdd:g}*i({source})*v(rise)" for _, source in driven)
    lines += [
        "",
        "* energy of the DUT: v i of its own sources into 1 F, and of all its pins into another",
        "Bsources 0 sources i = -v(pc_dut)*i(Vpc_dut) + v(vdd)*i(Vtie_dut)",
        "Csources sources 0 1",
        f"Bpins 0 pins i = -v(pc_dut)*i(Vpc_dut) + v(vdd)*i(Vtie_dut) {crossing}",
        "Cpins pins 0 1",
        ".ic v(sources)=0 v(pins)=0",
    ]
    lines += control(period, ["sources", "pins"], saved + ["v(pc_dut)", f"v(pc{(DUT + 1) % 4})"])
    return "\n".join(lines) + "\n"


def recover_end(wave, period):
    """The instant at which the DUT's power clock reaches 0 V in wave."""
    return wave * period + (DUT + 3) * period / 4


def force_lines(pairs, period, level):
    """Switches that hold each expected-low rail of the DUT at level until each evaluate of the window starts.

    pairs holds (expected bits, (high rail net, low rail net)) of each output pair.
    """
    quarter = period / 4
    edge = 1e-12
    lines = [
        "",
        "* forced residue",
        f"Vforce force 0 {level:.4g}",
        ".model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
    ]
    for expected, dut_nets in pairs:
        for net, high_bit in ((dut_nets[0], 1), (dut_nets[1], 0)):
            points = [(0.0, 0.0)]
            for wave in range(SETTLE, CYCLES):
                if expected[wave] == high_bit:
                    continue
                start = wave * period + DUT * quarter
                points += [(start - quarter / 2 - edge, 0.0), (start - quarter / 2, 1.0), (start - edge, 1.0),
                           (start, 0.0)]
            name = net.replace("_", "")
            lines.append(f"Vforce_{name} force_{name} 0 {pwl(points)}")
            lines.append(f"Sforce_{name} {net} force force_{name} 0 force_switch")
    return lines


def ring_deck(cell, widths, run):
    """Four stages of the cell in a ring, one per phase, with no probes: the second reading of the energy.

    The ring's first input is set from ideal rails through switches until its second stage evaluates.
    Alternating data swap the rails on the link from the last stage back to the first. Held inputs
    follow the power clock of the phase before their stage, and their sources count in the total.
    """
    if run.fanout not in (None, 1) or run.force is not None:
        raise SizingError("the ring has one receiver per stage and no forced rail")
    if cell.other_outputs():
        raise SizingError(f"{cell.name}: the ring carries one output pair per stage")
    if cell.cmos_input:
        raise SizingError(f"{cell.name}: a cell with a CMOS input cannot be a ring")
    corner = CORNERS[run.corner]
    period = 1e-6 / run.mhz
    vdd = corner.vdd
    quarter = period / 4
    stages = [(cell, widths)] * 4
    bits = data_bits(run.pattern)
    lines = head(f"ring of {cell.name}: {run.tag()}", corner) + [
        subckt_text(cell),
        "",
        f"Vvdd vdd 0 {vdd:g}",
        *(f"Vpc{phase} pc{phase} 0 {pulse(phase, period, vdd)}" for phase in range(4)),
        f"Vdata data 0 {pwl(rail_points(bits[:1] + [0] * 2, period, vdd))}",
        f"Vdata_n data_n 0 {pwl(rail_points(bits[:1] + [0] * 2, period, vdd, low_rail=True))}",
        f"Vstart start 0 pwl(0 1 {2 * quarter - 1e-12:.6e} 1 {2 * quarter:.6e} 0)",
        ".model start_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
    ]
    last = [f"s3_{pin.lower()}" for pin in cell.output]
    if run.pattern == "alt":
        last.reverse()
    lines += [f"Sstart_y {last[0]} data start 0 start_switch", f"Sstart_y_n {last[1]} data_n start 0 start_switch"]
    held_phases = range(4) if cell.held else range(0)
    lines += [f"Vheld{phase} held{phase} 0 {held_pulse(phase, period, vdd)}" for phase in held_phases]
    chained = tuple(last)
    for stage in range(4):
        nets = {"PC": f"pc{stage}", cell.input[0]: chained[0], cell.input[1]: chained[1]}
        for pin, level in cell.held.items():
            high, low = (f"held{stage}", "0") if level == "high" else ("0", f"held{stage}")
            nets[pin], nets[pin + "_N"] = high, low
        for port in cell.ports:
            if port not in nets and port not in ("VDD", "VSS"):
                nets[port] = f"s{stage}_{port.lower()}"
        lines.append(instance(f"s{stage}", cell, nets, widths))
        for port in cell.output:
            lines.append(f"Cs{stage}_{port.lower()} {nets[port]} 0 {run.load_ff:g}f")
        chained = (nets[cell.output[0]], nets[cell.output[1]])
    saved = [name for stage in range(4) for name in rails(stage, cell)]
    total = " ".join(f"- v(pc{phase})*i(Vpc{phase})" for phase in range(4))
    total += "".join(f" - v(held{phase})*i(Vheld{phase})" for phase in held_phases)
    lines += [
        "",
        "* energy of the whole ring",
        f"Btotal 0 total i = {total} - v(vdd)*i(Vvdd)",
        "Ctotal total 0 1",
        ".ic v(total)=0",
    ]
    lines += control(period, ["total"], saved)
    return "\n".join(lines) + "\n", stages


def ring_energy(cell, widths, run, folder, spiceinit=None):
    """fJ per stage and cycle of the ring, after checking that it carries the data."""
    deck, stages = ring_deck(cell, widths, run)
    found = ngspice.run(deck, folder, ["total_start", "total_end"], spiceinit=spiceinit)
    waves = read_waves(Path(folder) / "waves.txt")
    period = 1e-6 / run.mhz
    failures = hold_failures(waves, stages, run.pattern, period, CORNERS[run.corner].vdd, CORNERS[run.corner].vdd / 2,
                             stages=range(4))
    if failures:
        raise SizingError(f"{folder}: the ring lost its data: {failures[0]}")
    return (found["total_end"] - found["total_start"]) / WINDOW / 4 * 1e15


# waveforms

def read_waves(path):
    """{vector: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no waveform at {path}")
    with path.open() as handle:
        header = handle.readline().split()
        while header and header[0].startswith("#"):
            header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SizingError(f"{path}: unreadable waveform: {error}") from None
    if not header or header[0].lower() != "time" or table.shape[1] != len(header) or len(table) < 2:
        raise SizingError(f"{path}: waveform has no time column or does not match its header")
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{path}: waveform holds a value that is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SizingError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def at(waves, vector, time):
    return float(np.interp(time, waves["time"], vector))


def span(waves, vector, start, end):
    """Samples of vector from start to end, both ends included."""
    times = waves["time"]
    if start < times[0] or end > times[-1]:
        raise SizingError(f"interval {start:.3e} to {end:.3e} s lies outside the waveform")
    inside = vector[(times > start) & (times < end)]
    return np.concatenate(([at(waves, vector, start)], inside, [at(waves, vector, end)]))


def residue(waves, rail, pc, instant):
    """The rail's voltage when its power clock reaches 0 V at the end of recover."""
    if rail not in waves or pc not in waves:
        raise SizingError(f"waveform lacks {rail} or {pc}")
    if abs(at(waves, waves[pc], instant)) > 1e-3:
        raise SizingError(f"{pc} is not at 0 V at {instant:.4e} s, so that is not the end of recover")
    return at(waves, waves[rail], instant)


def dut_residue(waves, cells, pattern, period, checked=range(SETTLE, CYCLES - 1), stage=DUT):
    """Worst residue of the DUT's falling rails, of every output pair, over the window; or of another stage's."""
    expected = output_bits(pattern, cells)
    pc = "v(pc_dut)" if stage == DUT else f"v(pc{stage % 4})"
    worst = None
    for port, high, low in output_rails(stage, cells[stage][0]):
        for wave in checked:
            rail = high if expected[(stage, port)][wave] else low
            value = residue(waves, rail, pc, recover_end(wave, period) + (stage - DUT) * period / 4)
            worst = value if worst is None else max(worst, value)
    return worst


def hold_levels(waves, cells, pattern, period, stages=range(STAGES), checked=CHECKED_WAVES):
    """(stage, wave, high rail, low rail, lowest high, highest low) of every judged hold of every output pair."""
    expected = output_bits(pattern, cells)
    for stage in stages:
        for port, high, low in output_rails(stage, cells[stage][0]):
            yield from pair_levels(waves, stage, expected[(stage, port)], high, low, period, checked)


def pair_levels(waves, stage, expected, high, low, period, checked):
    if high not in waves or low not in waves:
        raise SizingError(f"waveform lacks {high} or {low} of stage {stage + 1}")
    for wave in checked:
        start = wave * period + (stage + 1) * period / 4
        end = start + period / 4
        up, down = (high, low) if expected[wave] else (low, high)
        lowest_high = float(span(waves, waves[up], start, end).min())
        highest_low = float(span(waves, waves[down], start, end).max())
        yield stage, wave, up, down, lowest_high, highest_low


def hold_failures(waves, cells, pattern, period, vdd, residue_limit, stages=range(STAGES), checked=CHECKED_WAVES):
    """Every stage and wave whose hold misses the right rail, as messages; empty when the chain works."""
    failures = []
    for stage, wave, up, down, lowest_high, highest_low in hold_levels(waves, cells, pattern, period, stages, checked):
        if lowest_high < HIGH_SHARE * vdd:
            failures.append(f"stage {stage + 1} wave {wave}: {up} fell to {lowest_high:.3f} V in hold")
        if highest_low >= residue_limit:
            failures.append(f"stage {stage + 1} wave {wave}: {down} rose to {highest_low:.3f} V in hold")
    return failures


# runs

@dataclass
class Result:
    run: Run
    energy_fj: float
    sources_fj: float
    waves: dict


def simulate(cell, widths, run, folder, stages=None, netlist=None, spiceinit=None):
    deck = chain_deck(cell, widths, run, stages=stages, netlist=netlist)
    names = ["sources_start", "sources_end", "pins_start", "pins_end"]
    found = ngspice.run(deck, folder, names, spiceinit=spiceinit)
    waves = read_waves(Path(folder) / "waves.txt")
    pins = (found["pins_end"] - found["pins_start"]) / WINDOW * 1e15
    sources = (found["sources_end"] - found["sources_start"]) / WINDOW * 1e15
    return Result(run, pins, sources, waves)


class Study:
    def __init__(self, cell, out, jobs=None, spiceinit=None, netlist=None):
        self.cell = cell
        self.out = Path(out)
        # an extracted .subckt in place of the parameterised schematic
        self.netlist = netlist
        self.jobs = jobs or os.cpu_count() or 1
        self.spiceinit = spiceinit
        # one ngspice per core, however many sizings are in flight
        self.slots = threading.BoundedSemaphore(self.jobs)

    def simulate_all(self, jobs):
        """Results of [(widths, run)] in the same order, run in parallel, one folder each."""
        def one(job):
            widths, run = job
            name = "extracted" if self.netlist else sizing_tag(widths)
            folder = self.out / self.cell.name / name / run.tag()
            with self.slots:
                return simulate(
                    self.cell, widths, run, folder, stages=self.stages(widths), netlist=self.netlist,
                    spiceinit=self.spiceinit,
                )

        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            return list(pool.map(one, jobs))

    def stages(self, widths):
        return chain_of(self.cell, widths)

    def rule(self, widths):
        """The sizing rule's runs at these widths, judged."""
        cap = self.cell.max_capacitance_ff
        runs = [Run("slow", RULE_SLOW_MHZ, cap, "alt"), Run("typical", RULE_TYPICAL_MHZ, cap, "alt")]
        runs += [Run("slow", RULE_SLOW_MHZ, load, "alt") for load in RESIDUE_LOADS_FF if load < cap]
        runs += [Run("cold", mhz, cap if load is None else load, "alt") for mhz, load in COLD_RUNS]
        results = self.simulate_all([(widths, run) for run in runs])
        stages = self.stages(widths)
        residues = residue_table(results, stages)
        run = Run("slow", RULE_SLOW_MHZ, cap, "alt", force=max(residues.values()) + FORCE_MARGIN)
        forced = self.simulate_all([(widths, run)])[0]
        return judge(self.cell, widths, results, forced, stages)

    def energy(self, widths, frequencies=ENERGY_MHZ):
        """{(mhz, pattern): fJ per cycle} at the typical corner with 2 fF of wire, weighted over the counter's fanouts."""
        weights = self.cell.fanout_weights()
        runs = [
            Run("typical", mhz, WIRE_FF, pattern, fanout=fanout)
            for mhz in frequencies
            for pattern in ("const", "alt")
            for fanout in weights
        ]
        results = self.simulate_all([(widths, run) for run in runs])
        energy = {}
        for result in results:
            key = (result.run.mhz, result.run.pattern)
            energy[key] = energy.get(key, 0.0) + weights[result.run.fanout] * result.energy_fj
        return energy

    def row(self, widths):
        """A row of the sweep: the rule and, for an allowed sizing, the energy."""
        verdict = self.rule(widths)
        # a refused sizing cannot be picked, so its energy is not simulated
        energy = self.energy(widths) if verdict.allowed else {}
        return {
            "widths": widths,
            "e10_const": energy.get((10, "const"), math.nan),
            "e10_alt": energy.get((10, "alt"), math.nan),
            "e100_const": energy.get((100, "const"), math.nan),
            "e100_alt": energy.get((100, "alt"), math.nan),
            "residue": verdict.residue,
            "allowed": verdict.allowed,
            "reason": verdict.reason(),
        }

def residue_table(results, cells, stage=DUT):
    """{load in fF: worst residue} of the slow runs at the rule's frequency, of the DUT or another stage."""
    table = {}
    for result in results:
        if result.run.corner == "slow" and result.run.mhz == RULE_SLOW_MHZ and result.run.force is None:
            table[result.run.load_ff] = dut_residue(result.waves, cells, result.run.pattern, 1e-6 / RULE_SLOW_MHZ,
                                                    stage=stage)
    if not table:
        raise SizingError("no slow run to read the residue from")
    return table


def low_rail_limit(cell, results, cells):
    """The level below which a low rail must stay in hold: the DUT's worst residue.

    A converter's input NMOS stays on through recover and pulls its falling rail to a few mV, so
    its own residue says nothing about what its receivers read as 0. Its limit is the worst residue
    of its receiver, read in the same runs.
    """
    residues = residue_table(results, cells, DUT + 1 if cell.cmos_input else DUT)
    return max(residues.values())


def judge(cell, widths, results, forced, cells):
    """Verdict from the rule's chain runs at max_capacitance, the cold runs and the forced-residue run."""
    cap = cell.max_capacitance_ff
    residues = residue_table(results, cells)
    worst = max(residues.values())
    wanted = {
        "slow": [("slow", RULE_SLOW_MHZ, cap)],
        "typical": [("typical", RULE_TYPICAL_MHZ, cap)],
        "cold": [("cold", mhz, cap if load is None else load) for mhz, load in COLD_RUNS],
    }
    found = {(result.run.corner, result.run.mhz, result.run.load_ff): result
             for result in results if result.run.force is None}
    missing = [f"{corner} {mhz:g} MHz {load:g} fF" for runs in wanted.values() for corner, mhz, load in runs
               if (corner, mhz, load) not in found]
    if missing:
        raise SizingError(f"no run for the rule's checks at {', '.join(missing)}")
    if forced.run.force is None or forced.run.load_ff != cap:
        raise SizingError(f"the forced-residue run must be forced and at max_capacitance ({cap:g} fF)")
    if forced.run.force < worst + FORCE_MARGIN - 1e-9:
        raise SizingError(f"the rail was forced to {forced.run.force:.3f} V, below the residue plus {FORCE_MARGIN} V")
    limit = low_rail_limit(cell, results, cells)

    judged = {name: [(found[key], range(STAGES), CHECKED_WAVES) for key in keys] for name, keys in wanted.items()}
    judged["forced"] = [(forced, [DUT], range(SETTLE, CYCLES - 1))]
    failures = {}
    levels = {}
    for name in CHECKS:
        failures[name] = []
        lowest, highest = [], []
        for result, judged_stages, checked in judged[name]:
            run = result.run
            period, vdd = 1e-6 / run.mhz, CORNERS[run.corner].vdd
            failures[name] += hold_failures(result.waves, cells, run.pattern, period, vdd, limit, judged_stages,
                                            checked)
            levels_found = list(hold_levels(result.waves, cells, run.pattern, period, judged_stages, checked))
            lowest.append(min(level[4] for level in levels_found))
            highest.append(max(level[5] for level in levels_found))
        levels[name] = (min(lowest), max(highest))
    return Verdict(widths, worst, residues, failures, levels, limit)


class Failures:
    """A verdict whose failures are {check: [message]}, allowed when every check passes."""

    @property
    def allowed(self):
        return not any(self.failures.values())

    def reason(self):
        """The first failure of each failing check."""
        return " | ".join(f"{check}: {messages[0]}" for check, messages in self.failures.items() if messages)


@dataclass
class Verdict(Failures):
    widths: dict
    residue: float
    residues: dict
    failures: dict
    # {check: (lowest high rail, highest low rail)} over its judged holds
    levels: dict = field(default_factory=dict)
    # the low rails' limit in hold, the residue unless the DUT is a converter
    limit: float = None


# sweep results

def all_sizings(cell):
    names = sorted(cell.widths)
    return [dict(zip(names, values)) for values in itertools.product(*(cell.widths[name] for name in names))]


@dataclass(frozen=True)
class SweepFormat:
    """The figures of a study's sweep, as its csv and its table hold them."""

    generator: str
    units: str
    columns: list
    # the constant and alternating figures whose mean the pick takes
    energies: tuple
    heading: list
    # a row's figures as the table prints them
    figures: object


def chain_figures(row):
    figures = [row["e10_const"], row["e10_alt"], mean_energy(row), row["e100_const"], row["e100_alt"]]
    return [figure_text(value) for value in figures] + [f"{row['residue']:.3f}"]


def figure_text(value):
    return f"{value:.3f}" if math.isfinite(value) else "not run"


SWEEP_FORMAT = SweepFormat(
    generator="glace/sizing.py",
    units="energy in fJ per cycle, residue in V",
    columns=["e10_const", "e10_alt", "e100_const", "e100_alt", "residue"],
    energies=("e10_const", "e10_alt"),
    heading=["10 MHz const (fJ)", "10 MHz alt (fJ)", "10 MHz a = 0.5 (fJ)", "100 MHz const (fJ)", "100 MHz alt (fJ)",
             "residue (V)"],
    figures=chain_figures,
)


def mean_energy(row, sweep_format=SWEEP_FORMAT):
    """Energy per cycle at activity 0.5, the mean of the constant and alternating figures."""
    const, alt = sweep_format.energies
    return 0.5 * (row[const] + row[alt])


def pick(rows, sweep_format=SWEEP_FORMAT):
    """The allowed row of least energy at activity 0.5."""
    allowed = [row for row in rows if row["allowed"]]
    if not allowed:
        raise SizingError("no sizing passes the rule")
    for row in allowed:
        for key in sweep_format.energies:
            value = row.get(key)
            if not isinstance(value, float) or not math.isfinite(value):
                raise SizingError(f"sizing {width_text(row['widths'])} has no figure {key}")
    return min(allowed, key=lambda row: mean_energy(row, sweep_format))


def sweep(study, out_csv, sweep_format=SWEEP_FORMAT):
    """The row of every sizing of the grid, written to out_csv."""
    def one(widths):
        row = study.row(widths)
        print(format_row(row, sweep_format), flush=True)
        return row

    with ThreadPoolExecutor(max_workers=study.jobs) as pool:
        rows = list(pool.map(one, all_sizings(study.cell)))
    write_rows(rows, out_csv, study.cell, sweep_format)
    return rows


def write_table(rows, path, cell, sweep_format=SWEEP_FORMAT):
    """The sweep as a reStructuredText list-table, for doc/sizing.rst to include."""
    names = sorted(cell.widths)
    heading = [name.replace("w_", "").replace("_", " ") + " (um)" for name in names]
    heading += sweep_format.heading + ["rule"]
    lines = [
        f".. generated by {sweep_format.generator} (make sizing-sweep CELL={cell.name}) from {cell.name}_sweep.csv",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    chosen = pick(rows, sweep_format) if any(row["allowed"] for row in rows) else None
    for cells in [heading] + [table_cells(row, names, row is chosen, sweep_format) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" for text in cells[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def table_cells(row, names, chosen, sweep_format):
    if row["allowed"]:
        verdict = "chosen" if chosen else "allowed"
    else:
        verdict = "refused (" + ", ".join(part.split(":")[0] for part in row["reason"].split(" | ")) + ")"
    return [f"{row['widths'][name]:g}" for name in names] + sweep_format.figures(row) + [verdict]


def format_row(row, sweep_format=SWEEP_FORMAT):
    figures = " ".join(f"{key}={row[key]:.4f}" for key in sweep_format.columns)
    state = "allowed" if row["allowed"] else f"refused ({row['reason']})"
    return f"{width_text(row['widths'])} {figures} {state}"


def write_rows(rows, path, cell, sweep_format=SWEEP_FORMAT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = sorted(cell.widths)
    columns = sweep_format.columns
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {sweep_format.generator} (make sizing-sweep CELL={cell.name}); "
                     f"{sweep_format.units}\n")
        writer = csv.writer(handle)
        writer.writerow(names + columns + ["allowed", "reason"])
        for row in rows:
            writer.writerow(
                [f"{row['widths'][name]:g}" for name in names]
                + [f"{row[key]:.5g}" for key in columns]
                + ["yes" if row["allowed"] else "no", row["reason"]]
            )


def read_rows(path, cell, sweep_format=SWEEP_FORMAT):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sweep results at {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = sorted(cell.widths)
    columns = sweep_format.columns
    reader = csv.DictReader(lines)
    if reader.fieldnames != names + columns + ["allowed", "reason"]:
        raise SizingError(f"{path}: columns {reader.fieldnames} are not those of {cell.name}'s sweep")
    rows = []
    for number, record in enumerate(reader, 3):
        try:
            row = {"widths": {name: float(record[name]) for name in names}}
            row.update({key: float(record[key]) for key in columns})
        except (TypeError, ValueError):
            raise SizingError(f"{path}:{number}: unreadable figure") from None
        if record["allowed"] not in ("yes", "no"):
            raise SizingError(f"{path}:{number}: allowed must be yes or no")
        row["allowed"] = record["allowed"] == "yes"
        row["reason"] = record["reason"]
        if row["allowed"] and row["reason"] or not row["allowed"] and not row["reason"]:
            raise SizingError(f"{path}:{number}: a refused sizing, and only a refused one, gives a reason")
        rows.append(row)
    if not rows:
        raise SizingError(f"{path}: no sizings")
    return rows


def from_results(command, cell, results, sweep_format=SWEEP_FORMAT):
    """The table or the pick of a sweep's results."""
    if not results:
        raise SizingError(f"{command} reads the sweep's results, given by --results")
    rows = read_rows(results, cell, sweep_format)
    if command == "table":
        write_table(rows, Path(results).with_suffix(".rst"), cell, sweep_format)
    else:
        row = pick(rows, sweep_format)
        print(f"{width_text(row['widths'])} {mean_energy(row, sweep_format):.4f} fJ")


# commands

def check(study, listed=None, variant=""):
    """The rule at the chosen widths, printed; True when it passes or fails only where pending lists a miss.

    listed holds the rows of signoff/pending; without it every failing check fails.
    """
    if not study.cell.chosen:
        raise SizingError(f"{study.cell.name} has no chosen widths")
    verdict = study.rule(study.cell.chosen)
    print(f"{study.cell.name} {width_text(study.cell.chosen)}")
    print(f"  residue (slow, {RULE_SLOW_MHZ} MHz, loads 1 fF to max_capacitance): "
          + ", ".join(f"{load:g} fF {value:.3f} V" for load, value in sorted(verdict.residues.items()))
          + f"; worst {verdict.residue:.3f} V, forced to {verdict.residue + FORCE_MARGIN:.3f} V")
    if verdict.limit != verdict.residue:
        print(f"  low rails judged against the receiver's worst residue, {verdict.limit:.3f} V")
    keys = {name: pending.miss_key(study.cell.name, name, variant) for name in CHECKS}
    failing = [keys[name] for name, messages in verdict.failures.items() if messages]
    misses, unlisted, stale = pending.settle(failing, list(keys.values()), listed or {})
    for name, messages in verdict.failures.items():
        lowest, highest = verdict.levels[name]
        state = "pass" if not messages else "FAIL"
        if keys[name] in misses:
            state += ", listed in signoff/pending as " + keys[name]
        print(f"  {name}: {state} (high rail at least {lowest:.3f} V, low rail at most {highest:.3f} V in hold)")
        for message in messages[:5]:
            print(f"    {message}")
    for key in stale:
        print(f"  signoff/pending lists {key}, but that check passes: remove the row")
    return not unlisted and not stale


def fmax(study):
    """{(corner, load, mhz): works} of the chosen widths, alternating data, judged as the rule's chains."""
    widths = study.cell.chosen
    verdict = study.rule(widths)
    runs = [
        Run(corner, mhz, load, "alt")
        for corner in ("typical", "slow")
        for load in (WIRE_FF, study.cell.max_capacitance_ff)
        for mhz in (RULE_TYPICAL_MHZ, RULE_SLOW_MHZ) + FMAX_MHZ
    ]
    results = study.simulate_all([(widths, run) for run in runs])
    cells = study.stages(widths)
    table = {}
    for result in results:
        run = result.run
        failures = hold_failures(result.waves, cells, "alt", 1e-6 / run.mhz, CORNERS[run.corner].vdd, verdict.limit)
        table[(run.corner, run.load_ff, run.mhz)] = not failures
        state = "works" if not failures else f"fails in {len(failures)} holds, first {failures[0]}"
        print(f"{run.corner} {run.load_ff:g} fF {run.mhz:g} MHz: {state}", flush=True)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.sizing")
    parser.add_argument("command", choices=["check", "sweep", "pick", "table", "energy", "fmax", "deck"])
    parser.add_argument("config")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--results", help="sweep results (csv) for pick, or to write for sweep")
    parser.add_argument("--netlist", help="an extracted netlist for energy, or for check in place of the schematic")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--pending", help="signoff/pending, whose rows list the checks that may fail")
    args = parser.parse_args(argv)

    try:
        cell = load(args.config)
        if args.command not in ("pick", "table"):
            ngspice.kit_folder()
        # a folder per command, so that two commands can run at once
        study = Study(cell, Path(args.out) / args.command, args.jobs)
        if args.command == "check":
            listed = pending.rows(args.pending) if args.pending else None
            variant = ""
            if args.netlist:
                study = Study(cell, Path(args.out) / "check_extracted", args.jobs, netlist=extracted(args.netlist))
                variant = "extracted"
            return 0 if check(study, listed, variant) else 1
        if args.command == "sweep":
            sweep(study, args.results or Path(args.out) / f"{cell.name}.csv")
            return 0
        if args.command in ("table", "pick"):
            from_results(args.command, cell, args.results)
            return 0
        if args.command == "energy":
            widths = cell.chosen
            print(format_energy(study.energy(widths), "schematic"))
            if args.netlist:
                print(format_energy(extracted_energy(study, args.netlist), "extracted"))
            return 0
        if args.command == "fmax":
            fmax(study)
            return 0
        if args.command == "deck":
            print(chain_deck(cell, cell.chosen, Run("typical", 10, WIRE_FF, "alt", fanout=max(cell.fanouts))), end="")
            return 0
    except (SizingError, ngspice.SimulationError, pending.PendingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 1


def format_energy(energy, label):
    return "\n".join(
        f"{label} {mhz:g} MHz {pattern}: {value:.4f} fJ" for (mhz, pattern), value in sorted(energy.items())
    )


def extracted(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"no extracted netlist at {netlist}")
    return netlist.resolve()


def extracted_energy(study, netlist):
    extracted_study = Study(study.cell, study.out, study.jobs, study.spiceinit, netlist=extracted(netlist))
    return extracted_study.energy(study.cell.chosen)


if __name__ == "__main__":
    sys.exit(main())
