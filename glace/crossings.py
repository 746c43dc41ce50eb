"""Cells at every crossing of supply, temperature and process, each input pair driven as in the counter."""

import argparse
import csv
import hashlib
import itertools
import os
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glace import ngspice, pending, spice
from glace.sizing import SizingError, at, read_waves

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.08, 1.20, 1.32)
TEMPERATURES = (-40, 25, 125)
FREQUENCIES = (10, 100)
LIGHT_FF = 1.0

STEPS_PER_PERIOD = 500
WIRE_FF = 2.0
PHASE_OHMS = 50
EDGE = 50e-12
HIGH_SHARE = 0.9
LOW_SHARE = 0.1
# waves before this one fill the path and are not judged
FIRST_JUDGED = 1

CONVERTER = "cmos2pfal_1"
BUFFER = "pfal_buf_1"
DRIVER = "sg13g2_buf_1"

# the strobe of a latch, as fractions of the period after the start of its wave
STROBE_RISE = 5 / 16
STROBE_FALL = 7 / 16

NAMES = re.compile(r"\b[A-Z]\w*")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    mhz: float
    # None is the cell's max_capacitance
    load_ff: float = None

    def load(self, dut):
        return dut.max_capacitance_ff if self.load_ff is None else self.load_ff

    def tag(self):
        load = "max" if self.load_ff is None else f"{self.load_ff:g}fF"
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{self.vdd:.2f}V_{temp}C_{self.mhz:g}MHz_{load}".replace(".", "p")

    @property
    def period(self):
        return 1e-6 / self.mhz


def matrix():
    """Every crossing of the specification's supplies and temperatures with the three processes."""
    return [
        Crossing(process, vdd, temp, mhz, load)
        for process, vdd, temp, mhz, load in itertools.product(
            PROCESSES, SUPPLIES, TEMPERATURES, FREQUENCIES, (LIGHT_FF, None))
    ]


def by_tag(tag):
    found = {crossing.tag(): crossing for crossing in matrix()}
    if tag not in found:
        raise CrossingError(f"no crossing is named {tag}")
    return found[tag]


@dataclass(frozen=True)
class Dut:
    cell: str
    inputs: tuple
    # {output: expression of the inputs} of every output pair, or {"Q": input} of a latch
    outputs: dict
    max_capacitance_ff: float
    latch: bool = False
    ci: tuple = ()

    def value(self, output, bits):
        """The bit of an output pair for {input: bit}."""
        return int(bool(eval(self.outputs[output], {"__builtins__": {}}, dict(bits))))

    def sequence(self):
        """{input: bits} of every wave: the first fills the path, the rest take every transition of the inputs."""
        count = len(self.inputs)
        order = de_bruijn(2 ** count, 2 if count > 1 else 3)
        words = [0] + order + order[:max(1, 3 - count)]
        return {name: [(word >> (count - 1 - index)) & 1 for word in words] for index, name in enumerate(self.inputs)}


def de_bruijn(symbols, length):
    """A de Bruijn sequence: every word of the given length appears once, cyclically."""
    sequence = []
    word = [0] * (length + 1)

    def extend(position, period):
        if position > length:
            if length % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def check_expression(text, inputs, where):
    names = set(NAMES.findall(text))
    if not names or not names <= set(inputs):
        raise CrossingError(f"{where}: '{text}' must be written in the inputs {', '.join(inputs)}")
    if re.search(r"[^A-Za-z ()!=^&|]", text) or re.search(r"\b(?!not\b|and\b|or\b)[a-z]\w*", text):
        raise CrossingError(f"{where}: '{text}' holds more than inputs, not, and, or, ^ and ==")


def load(path=CONFIG, root=ROOT):
    """{cell: Dut} of the configuration, each with the ratings of its sizing file."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no crossing configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"dut"})
    if unknown or not data.get("dut"):
        raise CrossingError(f"{path}: holds [[dut]] tables and nothing else")
    found = {}
    for table in data["dut"]:
        extra = sorted(set(table) - {"cell", "inputs", "outputs", "latch", "ci"})
        missing = [key for key in ("cell", "inputs", "outputs") if key not in table]
        if extra or missing:
            raise CrossingError(f"{path}: a [[dut]] needs cell, inputs and outputs, and takes latch and ci"
                                + (f"; unknown {', '.join(extra)}" if extra else ""))
        cell = table["cell"]
        inputs = tuple(table["inputs"])
        if not 1 <= len(inputs) <= 2:
            raise CrossingError(f"{path}: {cell} must take one or two input pairs")
        outputs = dict(table["outputs"])
        latch = bool(table.get("latch", False))
        for output, text in outputs.items():
            check_expression(text, inputs, f"{path}: {cell} {output}")
        if latch and (len(inputs) != 1 or list(outputs) != ["Q"] or outputs["Q"] != inputs[0]):
            raise CrossingError(f"{path}: the latch {cell} takes one input pair and Q follows it")
        ci = tuple(by_tag(tag) for tag in table.get("ci", ()))
        found[cell] = Dut(cell, inputs, outputs, rating(cell, root), latch, ci)
    return found


def rating(cell, root=ROOT):
    """max_capacitance of the cell's outputs, from its sizing file."""
    path = root / "benches" / "sizing" / f"{cell}.toml"
    if not path.is_file():
        raise CrossingError(f"{cell} has no sizing file at {path}, which gives its max_capacitance")
    data = tomllib.loads(path.read_text())
    if "max_capacitance_ff" not in data:
        raise CrossingError(f"{path} gives no max_capacitance_ff")
    return float(data["max_capacitance_ff"])


# decks

def netlists(dut, schematic, root=ROOT):
    """{cell: netlist} of every cell of the path: the extracted ones, or the schematics."""
    names = [CONVERTER, BUFFER] + ([dut.cell] if dut.cell not in (CONVERTER, BUFFER) else [])
    found = {}
    for name in names:
        path = root / ("cells/{0}/{0}.spice" if schematic else "build/extracted/{0}.spice").format(name)
        if not path.is_file():
            raise CrossingError(f"no netlist of {name} at {path}" + ("" if schematic else "; run make extracted"))
        found[name] = path.resolve()
    return found


def kit_driver():
    """The .subckt text of sg13g2_buf_1 from the kit's netlist, which is read and never copied here."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not path.is_file():
        raise CrossingError(f"no kit netlist at {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt {DRIVER} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CrossingError(f"{path} holds no {DRIVER}")
    return match.group(0)


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CrossingError(f"{cell}: no net for {', '.join(missing)}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {cell}"


def cmos_points(bits, start, period, vdd):
    """PWL of a CMOS source that takes bit w at start + w T, with an edge of 50 ps."""
    points = [(0.0, vdd * bits[0])]
    for wave in range(1, len(bits)):
        if bits[wave] != bits[wave - 1]:
            time = start + wave * period
            points += [(time, vdd * bits[wave - 1]), (time + EDGE, vdd * bits[wave])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def phase_of(dut):
    """Phases of the converter, the buffer and the cell under test: a latch is strobed in the buffer's hold."""
    return (3, 0, None) if dut.latch else (0, 1, 2)


def stop_time(dut, crossing):
    waves = len(next(iter(dut.sequence().values())))
    # the last hold or the strobe after the last wave ends inside the run
    return (waves + 1) * crossing.period


def deck(dut, crossing, cells, driver_text):
    """The path of every input pair into the cell under test, at one crossing."""
    period, vdd = crossing.period, crossing.vdd
    quarter = period / 4
    converter_phase, buffer_phase, dut_phase = phase_of(dut)
    ports = {name: spice.ports(path, name) for name, path in cells.items()}
    driver_ports = driver_text.split("\n", 1)[0].split()[2:]
    lines = [
        f"* {dut.cell} at {crossing.tag()}, each input pair from a kit buffer, a converter and a buffer",
        f".lib cornerMOSlv.lib mos_{crossing.process}",
        f".temp {crossing.temp:g}",
        ".option trtol=1 reltol=1e-4",
        *(f".include {path}" for path in cells.values()),
        driver_text,
        "",
        f"Vvdd vdd 0 {vdd:g}",
    ]
    for phase in range(4):
        lines.append(f"Vpc{phase} pcs{phase} 0 pulse(0 {vdd:g} {phase * quarter:.6e} {quarter:.6e} {quarter:.6e} "
                     f"{quarter:.6e} {period:.6e})")
        lines.append(f"Rpc{phase} pcs{phase} pc{phase} {PHASE_OHMS}")

    # each pair's CMOS bit changes in the middle of the wait of its converter's phase
    change = converter_phase * quarter - period / 8 - (period if converter_phase == 3 else 0)
    sequence = dut.sequence()
    saved = []
    dut_nets = {"VDD": "vdd", "VSS": "0"}
    for name in dut.inputs:
        net = name.lower()
        lines += [
            "",
            f"Vsource_{net} source_{net} 0 {cmos_points(sequence[name], change, period, vdd)}",
            instance(f"driver_{net}", DRIVER, driver_ports,
                     {"A": f"source_{net}", "X": f"cmos_{net}", "VDD": "vdd", "VSS": "0"}),
            instance(f"converter_{net}", CONVERTER, ports[CONVERTER],
                     {"A": f"cmos_{net}", "PC": f"pc{converter_phase}", "Y": f"c_{net}", "Y_N": f"c_{net}_n",
                      "VDD": "vdd", "VSS": "0"}),
            instance(f"buffer_{net}", BUFFER, ports[BUFFER],
                     {"A": f"c_{net}", "A_N": f"c_{net}_n", "PC": f"pc{buffer_phase}", "Y": f"b_{net}",
                      "Y_N": f"b_{net}_n", "VDD": "vdd", "VSS": "0"}),
        ]
        for rail in (f"c_{net}", f"c_{net}_n", f"b_{net}", f"b_{net}_n"):
            lines.append(f"C{rail} {rail} 0 {WIRE_FF:g}f")
        saved += [f"v(c_{net})", f"v(c_{net}_n)", f"v(b_{net})", f"v(b_{net}_n)"]
        dut_nets[name], dut_nets[name + "_N"] = f"b_{net}", f"b_{net}_n"

    lines.append("")
    load = f"{crossing.load(dut):g}f"
    if dut.latch:
        rise = STROBE_RISE * period
        width = (STROBE_FALL - STROBE_RISE) * period - 2 * EDGE
        lines.append(f"Ven en 0 pulse(0 {vdd:g} {rise:.6e} {EDGE:.6e} {EDGE:.6e} {width:.6e} {period:.6e})")
        dut_nets.update({"EN": "en", "Q": "q"})
        lines.append(instance("dut", dut.cell, ports[dut.cell], dut_nets))
        lines.append(f"Cq q 0 {load}")
        saved += ["v(q)", "v(en)"]
    else:
        dut_nets["PC"] = f"pc{dut_phase}"
        for output in dut.outputs:
            dut_nets[output], dut_nets[output + "_N"] = f"o_{output.lower()}", f"o_{output.lower()}_n"
        lines.append(instance("dut", dut.cell, ports[dut.cell], dut_nets))
        for output in dut.outputs:
            for rail in (f"o_{output.lower()}", f"o_{output.lower()}_n"):
                lines.append(f"C{rail} {rail} 0 {load}")
                saved.append(f"v({rail})")

    step = period / STEPS_PER_PERIOD
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {step:.6e} {stop_time(dut, crossing):.6e} 0 {step:.6e}",
        "wrdata waves.txt " + " ".join(saved + [f"v(pcs{phase})" for phase in range(4)]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# judging

@dataclass(frozen=True)
class Stage:
    name: str
    # quarters of a period from the start of a wave to the start of this stage's evaluate
    offset: int
    high: str
    low: str
    bits: tuple


def stages(dut):
    """Every stage with rails: the converter and buffer of each pair, then the outputs of the cell under test."""
    sequence = dut.sequence()
    converter, buffer, _ = (-1, 0, None) if dut.latch else (0, 1, 2)
    found = []
    for name in dut.inputs:
        net = name.lower()
        bits = tuple(sequence[name])
        found.append(Stage(f"{CONVERTER} on {name}", converter, f"v(c_{net})", f"v(c_{net}_n)", bits))
        found.append(Stage(f"{BUFFER} on {name}", buffer, f"v(b_{net})", f"v(b_{net}_n)", bits))
    if not dut.latch:
        waves = range(len(next(iter(sequence.values()))))
        for output in dut.outputs:
            bits = tuple(dut.value(output, {name: sequence[name][wave] for name in dut.inputs}) for wave in waves)
            rail = f"v(o_{output.lower()})"
            found.append(Stage(f"{dut.cell} {output}", 2, rail, f"v(o_{output.lower()}_n)", bits))
    return found


def window(waves, vector, start, end):
    times = waves["time"]
    if start < times[0] or end > times[-1] + 1e-15:
        raise CrossingError(f"interval {start:.3e} to {end:.3e} s lies outside the waveform, which ends at "
                            f"{times[-1]:.3e} s")
    inside = vector[(times > start) & (times < end)]
    return np.concatenate(([at(waves, vector, start)], inside, [at(waves, vector, end)]))


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise CrossingError(f"waveform lacks {', '.join(missing)}")


@dataclass
class Judgement:
    crossing: Crossing
    failures: list
    wrong_cycles: int
    lowest_high: float
    highest_low: float
    residue: float

    @property
    def passed(self):
        return not self.failures


def worst_residue(waves, found, period):
    """Worst residue of the stages that PFAL rails drive: the high rail when its power clock reaches 0 V."""
    worst = None
    for stage in found:
        if stage.name.startswith(CONVERTER):
            continue
        for wave in range(FIRST_JUDGED, len(stage.bits)):
            instant = wave * period + (stage.offset + 3) * period / 4
            if instant > waves["time"][-1]:
                continue
            value = at(waves, waves[stage.high if stage.bits[wave] else stage.low], instant)
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise CrossingError("no residue could be read")
    return worst


def judge(waves, dut, crossing):
    """Every stage holds its right rail through every judged hold; a latch's Q takes and keeps every bit.

    A rail must stay at 90% of VDD or more while it holds a 1 and at 10% or less while it holds a 0.
    The discharge network keeps a low rail within millivolts of 0 V, so a limit at the residue, half
    a volt at the cold corner, would pass a low rail that no longer follows the latch.
    """
    period, vdd = crossing.period, crossing.vdd
    found = stages(dut)
    need(waves, "time", *(name for stage in found for name in (stage.high, stage.low)))
    if waves["time"][-1] < stop_time(dut, crossing) * (1 - 1e-6):
        raise CrossingError(f"the run ends at {waves['time'][-1]:.4e} s, before {stop_time(dut, crossing):.4e} s")
    residue = worst_residue(waves, found, period)
    failures, wrong, highs, lows = [], 0, [], []
    for stage in found:
        for wave in range(FIRST_JUDGED, len(stage.bits)):
            start = wave * period + (stage.offset + 1) * period / 4
            end = start + period / 4
            up, down = (stage.high, stage.low) if stage.bits[wave] else (stage.low, stage.high)
            high = window(waves, waves[up], start, end)
            low = window(waves, waves[down], start, end)
            highs.append(float(high.min()))
            lows.append(float(low.max()))
            if highs[-1] < HIGH_SHARE * vdd:
                failures.append(f"{stage.name} wave {wave}: {up} fell to {highs[-1]:.3f} V in hold")
            if lows[-1] > LOW_SHARE * vdd:
                failures.append(f"{stage.name} wave {wave}: {down} rose to {lows[-1]:.3f} V in hold")
            later = slice(len(high) // 2, None)
            wrong += bool(np.any(high[later] < low[later]))
    if dut.latch:
        need(waves, "v(q)")
        bits = dut.sequence()[dut.inputs[0]]
        for wave in range(FIRST_JUDGED, len(bits)):
            start = wave * period + STROBE_FALL * period - EDGE
            end = (wave + 1) * period + STROBE_RISE * period
            level = window(waves, waves["v(q)"], start, end)
            if bits[wave]:
                highs.append(float(level.min()))
                ok = highs[-1] >= HIGH_SHARE * vdd
            else:
                lows.append(float(level.max()))
                ok = lows[-1] <= LOW_SHARE * vdd
            if not ok:
                failures.append(f"{dut.cell} Q wave {wave}: {'fell to' if bits[wave] else 'rose to'} "
                                f"{(highs if bits[wave] else lows)[-1]:.3f} V between strobes")
            wrong += bool((at(waves, waves["v(q)"], start) > vdd / 2) != bool(bits[wave]))
    return Judgement(crossing, failures, wrong, min(highs), max(lows), residue)


# runs

def simulate(dut, crossing, folder, cells, driver_text, spiceinit=None):
    ngspice.run(deck(dut, crossing, cells, driver_text), folder, [], spiceinit=spiceinit)
    return judge(read_waves(Path(folder) / "waves.txt"), dut, crossing)


def run_all(jobs_list, out, schematic, jobs, root=ROOT):
    """Judgements of [(dut, crossing)] in the same order, one ngspice per core."""
    driver_text = kit_driver()
    slots = threading.BoundedSemaphore(jobs)
    kind = "schematic" if schematic else "extracted"

    def one(job):
        dut, crossing = job
        cells = netlists(dut, schematic, root)
        with slots:
            return simulate(dut, crossing, Path(out) / kind / dut.cell / crossing.tag(), cells, driver_text)

    with ThreadPoolExecutor(max_workers=max(1, len(jobs_list))) as pool:
        return list(pool.map(one, jobs_list))


def miss_key(dut, crossing):
    return f"plan:crossing:{dut.cell}:{crossing.tag()}"


COLUMNS = ("crossing", "process", "vdd", "temp_c", "mhz", "load_ff", "result", "failed_holds", "wrong_cycles",
           "lowest_high_v", "highest_low_v", "residue_v", "first_failure")


def row(dut, judgement):
    crossing = judgement.crossing
    return {
        "crossing": crossing.tag(), "process": crossing.process, "vdd": f"{crossing.vdd:.2f}",
        "temp_c": f"{crossing.temp:g}", "mhz": f"{crossing.mhz:g}", "load_ff": f"{crossing.load(dut):g}",
        "result": "pass" if judgement.passed else "fail", "failed_holds": str(len(judgement.failures)),
        "wrong_cycles": str(judgement.wrong_cycles), "lowest_high_v": f"{judgement.lowest_high:.3f}",
        "highest_low_v": f"{judgement.highest_low:.3f}", "residue_v": f"{judgement.residue:.3f}",
        "first_failure": judgement.failures[0] if judgement.failures else "",
    }


def fingerprint(cells):
    """Short hashes of the netlists of a path, which tie its committed results to them."""
    return {name: hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16] for name, path in sorted(cells.items())}


def fingerprint_text(cells):
    return "# netlists: " + " ".join(f"{name}={digest}" for name, digest in fingerprint(cells).items())


def write_results(path, dut, judgements, command, cells):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write(fingerprint_text(cells) + "\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for judgement in judgements:
            writer.writerow(row(dut, judgement))


def read_results(path, cells):
    """{crossing: passed} of a cell's committed results, which must hold every crossing and come from these netlists."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no committed results at {path}; run make crossings")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by "):
        raise CrossingError(f"{path} does not begin with the line that names its generator")
    if lines[1] != fingerprint_text(cells):
        raise CrossingError(f"{path} was made from other netlists than {', '.join(sorted(cells))} of this build; "
                            "run make crossings")
    reader = csv.DictReader(lines[2:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise CrossingError(f"{path}: columns are not {', '.join(COLUMNS)}")
    found = {}
    known = {crossing.tag() for crossing in matrix()}
    for number, entry in enumerate(reader, 4):
        tag, result = entry["crossing"], entry["result"]
        if tag not in known or result not in ("pass", "fail") or tag in found:
            raise CrossingError(f"{path}:{number}: '{tag}' with result '{result}' is no new crossing with pass or fail")
        found[tag] = result == "pass"
    missing = sorted(known - set(found))
    if missing:
        raise CrossingError(f"{path} lacks {len(missing)} crossings, the first {missing[0]}")
    return found


def selected(dut, choice, tags):
    if tags:
        return [by_tag(tag) for tag in tags]
    if choice == "all":
        return matrix()
    if not dut.ci:
        raise CrossingError(f"{dut.cell} lists no crossings to run in CI")
    return list(dut.ci)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.crossings")
    parser.add_argument("cells", nargs="*", help="cells of the configuration, all of them by default")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--all", action="store_true", help="every crossing, not only the ones run in CI")
    parser.add_argument("--crossing", action="append", default=[], help="a crossing by its name, repeatable")
    parser.add_argument("--schematic", action="store_true", help="the schematics in place of the extracted cells")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--results", help="folder to write CELL.csv of the runs to")
    parser.add_argument("--committed", help="folder of the committed CELL.csv of every crossing, judged with the runs")
    parser.add_argument("--pending", help="signoff/pending, whose rows list the crossings that may fail")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        ngspice.kit_folder()
        duts = load(args.config)
        names = args.cells or list(duts)
        unknown = [name for name in names if name not in duts]
        if unknown:
            raise CrossingError(f"{', '.join(unknown)} is not in {args.config}")
        listed = pending.rows(args.pending) if args.pending else {}
        committed = {}
        if args.committed:
            for name in names:
                for tag, passed in read_results(Path(args.committed) / f"{name}.csv",
                                                netlists(duts[name], args.schematic)).items():
                    committed[miss_key(duts[name], by_tag(tag))] = passed
        jobs = [(duts[name], crossing) for name in names
                for crossing in selected(duts[name], "all" if args.all else "ci", args.crossing)]
        judgements = run_all(jobs, args.out, args.schematic, args.jobs)
        ran = {miss_key(dut, judgement.crossing): judgement.passed for (dut, _), judgement in zip(jobs, judgements)}
        differ = sorted(key for key, passed in ran.items() if key in committed and committed[key] != passed)
        passed_all = {**committed, **ran}
        failing = [key for key, passed in passed_all.items() if not passed]
        misses, unlisted, stale = pending.settle(failing, list(passed_all), listed)
        for (dut, _), judgement in zip(jobs, judgements):
            key = miss_key(dut, judgement.crossing)
            state = "pass" if judgement.passed else "FAIL"
            if key in misses:
                state += ", listed in signoff/pending"
            print(f"{dut.cell} {judgement.crossing.tag()}: {state}, high rails at least {judgement.lowest_high:.3f} V, "
                  f"low rails at most {judgement.highest_low:.3f} V, residue {judgement.residue:.3f} V, "
                  f"{len(judgement.failures)} failed holds, {judgement.wrong_cycles} wrong cycles")
            for message in judgement.failures[:3]:
                print(f"    {message}")
        if committed:
            print(f"committed results: {sum(committed.values())} of {len(committed)} crossings pass")
        for key in sorted(set(failing) - set(ran)):
            print(f"{key}: fails in the committed results" + (", listed in signoff/pending" if key in misses else ""))
        for key in differ:
            print(f"{key}: the run {'passes' if ran[key] else 'fails'}, but the committed result says otherwise")
        for key in stale:
            print(f"signoff/pending lists {key}, but that crossing passes: remove the row")
        if args.results:
            command = "python -m glace.crossings " + " ".join(argv if argv is not None else sys.argv[1:])
            for name in names:
                mine = [judgement for (dut, _), judgement in zip(jobs, judgements) if dut.cell == name]
                write_results(Path(args.results) / f"{name}.csv", duts[name], mine, command,
                              netlists(duts[name], args.schematic))
        if differ:
            return 1
        if args.pending:
            return 0 if not unlisted and not stale else 1
        return 0 if not failing else 1
    except (CrossingError, SizingError, spice.SpiceError, ngspice.SimulationError, pending.PendingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
