"""Sizing of the sense latch pfal2cmos_dlat_1 on a bench of its own, in ngspice."""

import argparse
import csv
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

from glace import ngspice, spice
from glace.sizing import (
    CORNERS, CYCLES, HIGH_SHARE, ROOT, RULE_SLOW_MHZ, RULE_TYPICAL_MHZ, SETTLE, STEPS_PER_PERIOD, WINDOW, WIRE_FF,
    SizingError, all_sizings, at, data_bits, head, instance, parse_um, pulse, pwl, rail_points, read_waves,
    sizing_tag, subckt_text, width_text,
)
from glace.sizing import load as load_pfal

# cells sized here rather than by glace.sizing
LATCHES = ("pfal2cmos_dlat_1",)

# a finger must hold a contact
MIN_WIDTH = 0.30
LOW_SHARE = 0.1

# the strobe inside the hold of pc0, as fractions of T, and its edges
STROBE_RISE = 5 / 16
STROBE_FALL = 7 / 16
EDGE = 50e-12
JUDGED = range(SETTLE, CYCLES)

COLUMNS = ["e_const", "e_alt", "strobe", "delay_slow_ps", "delay_typical_ps"]


@dataclass(frozen=True)
class Latch:
    name: str
    schematic: Path
    ports: tuple
    parameters: dict
    input: tuple
    strobe: str
    output: str
    driver: str
    receiver: str
    max_capacitance_ff: float
    widths: dict
    chosen: dict

    def text(self):
        return self.schematic.read_text()


@dataclass(frozen=True)
class Run:
    corner: str
    mhz: float
    load_ff: float
    pattern: str

    def tag(self):
        return f"{self.corner}_{self.mhz:g}mhz_{self.load_ff:g}ff_{self.pattern}"

    @property
    def period(self):
        return 1e-6 / self.mhz

    @property
    def vdd(self):
        return CORNERS[self.corner].vdd


def rule_runs(cell):
    cap = cell.max_capacitance_ff
    return {
        "slow": Run("slow", RULE_SLOW_MHZ, cap, "alt"),
        "typical": Run("typical", RULE_TYPICAL_MHZ, cap, "alt"),
    }


def energy_runs():
    return {f"energy {pattern}": Run("typical", RULE_TYPICAL_MHZ, WIRE_FF, pattern) for pattern in ("const", "alt")}


# configuration

def widths_of(values, key, path):
    if not isinstance(values, list) or not values:
        raise SizingError(f"{path}: widths of {key} must be a list of numbers of um")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise SizingError(f"{path}: widths of {key} must be a list of numbers of um")
    if min(values) < MIN_WIDTH:
        raise SizingError(f"{path}: widths of {key} must be at least {MIN_WIDTH} um")
    return [float(value) for value in values]


def load(path, root=ROOT):
    """The latch's sizing configuration, checked against its parameterised schematic."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    required = ("cell", "schematic", "input", "strobe", "output", "driver", "receiver", "max_capacitance_ff",
                "widths")
    missing = [key for key in required if key not in data]
    if missing:
        raise SizingError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(required) - {"chosen"})
    if unknown:
        raise SizingError(f"{path}: unknown key {', '.join(unknown)}")

    name = data["cell"]
    schematic = root / data["schematic"]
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

    if not isinstance(data["widths"], dict) or sorted(data["widths"]) != sorted(parameters):
        raise SizingError(f"{path}: swept widths differ from the parameters of {schematic}: {sorted(parameters)}")
    widths = {key: widths_of(values, key, path) for key, values in data["widths"].items()}
    chosen = data.get("chosen", {})
    if chosen:
        if sorted(chosen) != sorted(parameters):
            raise SizingError(f"{path}: chosen widths {sorted(chosen)} differ from {sorted(parameters)}")
        chosen = {key: widths_of([value], key, path)[0] for key, value in chosen.items()}

    pins = data["input"]
    if not (isinstance(pins, list) and len(pins) == 2):
        raise SizingError(f"{path}: input must be the pair of rails, high rail first")
    for pin in [*pins, data["strobe"], data["output"]]:
        if pin not in ports:
            raise SizingError(f"{path}: {pin} is not a port of {name}")
    cap = data["max_capacitance_ff"]
    if not isinstance(cap, (int, float)) or cap <= 0:
        raise SizingError(f"{path}: max_capacitance_ff must be a positive number")
    return Latch(
        name=name, schematic=schematic, ports=ports, parameters=parameters, input=tuple(pins),
        strobe=data["strobe"], output=data["output"], driver=data["driver"], receiver=data["receiver"],
        max_capacitance_ff=float(cap), widths=widths, chosen=chosen,
    )


def neighbour(name, root=ROOT):
    """A PFAL cell of the bench at its chosen widths."""
    other = load_pfal(root / "benches" / "sizing" / f"{name}.toml", root)
    if not other.chosen:
        raise SizingError(f"{name} has no chosen widths, so it cannot drive the latch's bench")
    return other, other.chosen


# deck

def strobe_times(wave, period):
    """(rise start, rise end, fall start, fall end) of the strobe of a wave."""
    start = wave * period
    return (start + STROBE_RISE * period, start + STROBE_RISE * period + EDGE,
            start + STROBE_FALL * period - EDGE, start + STROBE_FALL * period)


def deck(cell, widths, run, root=ROOT):
    """The latch on D, D_N of a pfal_buf_1 on pc0 that also drives the ring's next stage on pc1.

    Integrators: the latch's VDD tie and its D, D_N pins into one 1 F capacitor, the charge into EN
    into another, read at each strobe's edges.
    """
    corner = CORNERS[run.corner]
    period, vdd = run.period, corner.vdd
    driver, driver_widths = neighbour(cell.driver, root)
    receiver, receiver_widths = neighbour(cell.receiver, root)
    bits = data_bits(run.pattern)
    high, low = cell.input
    lines = head(f"sense latch bench of {cell.name}: {run.tag()}", corner)
    lines += [subckt_text(cell)]
    lines += [subckt_text(other) for other in sorted({driver.name: driver, receiver.name: receiver}.values(),
                                                      key=lambda other: other.name)]
    lines += [
        "",
        f"Vvdd vdd 0 {vdd:g}",
        f"Vpc0 pc0 0 {pulse(0, period, vdd)}",
        f"Vpc1 pc1 0 {pulse(1, period, vdd)}",
        f"Vdata data 0 {pwl(rail_points(bits, period, vdd))}",
        f"Vdata_n data_n 0 {pwl(rail_points(bits, period, vdd, low_rail=True))}",
        f"Ven en 0 pulse(0 {vdd:g} {STROBE_RISE * period:.6e} {EDGE:.6e} {EDGE:.6e} "
        f"{(STROBE_FALL - STROBE_RISE) * period - 2 * EDGE:.6e} {period:.6e})",
        "",
        instance("driver", driver, {driver.input[0]: "data", driver.input[1]: "data_n", "PC": "pc0",
                                    driver.output[0]: "d", driver.output[1]: "d_n"}, driver_widths),
        f"Cd d 0 {WIRE_FF:g}f",
        f"Cd_n d_n 0 {WIRE_FF:g}f",
        instance("next", receiver, {receiver.input[0]: "d", receiver.input[1]: "d_n", "PC": "pc1",
                                    receiver.output[0]: "next", receiver.output[1]: "next_n"}, receiver_widths),
        f"Cnext next 0 {WIRE_FF:g}f",
        f"Cnext_n next_n 0 {WIRE_FF:g}f",
        "",
        "Vprobe_d d probe_d 0",
        "Vprobe_d_n d_n probe_d_n 0",
        "Vprobe_en en probe_en 0",
        "Vtie vdd vdd_latch 0",
        instance("latch", cell, {high: "probe_d", low: "probe_d_n", cell.strobe: "probe_en", cell.output: "q",
                                 "VDD": "vdd_latch"}, widths),
        f"Cq q 0 {run.load_ff:g}f",
        "",
        "* energy into the latch's VDD and rail pins, and charge into its strobe pin",
        "Blatch 0 latch i = v(vdd)*i(Vtie) + v(probe_d)*i(Vprobe_d) + v(probe_d_n)*i(Vprobe_d_n)",
        "Clatch latch 0 1",
        "Bstrobe 0 strobe i = i(Vprobe_en)",
        "Cstrobe strobe 0 1",
        ".ic v(latch)=0 v(strobe)=0",
    ]
    lines += control(period)
    return "\n".join(lines) + "\n"


def measures():
    names = ["latch_start", "latch_end"]
    return names + [f"en{wave}_{edge}" for wave in JUDGED for edge in ("rise", "top", "fall")]


def control(period):
    step = period / STEPS_PER_PERIOD
    # the last judged hold lasts until the strobe after the window
    stop = CYCLES * period + STROBE_RISE * period + step
    lines = [
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"meas tran latch_start find v(latch) at={SETTLE * period:.6e}",
        f"meas tran latch_end find v(latch) at={CYCLES * period:.6e}",
    ]
    for wave in JUDGED:
        rise, top, fall, _ = strobe_times(wave, period)
        for edge, time in (("rise", rise), ("top", top), ("fall", fall)):
            lines.append(f"meas tran en{wave}_{edge} find v(strobe) at={time:.6e}")
    return lines + ["wrdata waves.txt v(q) v(probe_en) v(d) v(d_n)", ".endc", ".end"]


# judge

@dataclass
class Cycle:
    wave: int
    bit: int
    # from the start of the strobe until Q stays at its new level; inf when it is not there as EN falls
    delay: float
    # the worst level of Q from the fall of EN until the next strobe
    hold: float


def band(bit, vdd):
    """(low, high) bounds of Q holding bit."""
    return (HIGH_SHARE * vdd, math.inf) if bit else (-math.inf, LOW_SHARE * vdd)


def samples(waves, name, start, end):
    """(times, values) of a waveform from start to end, both ends interpolated."""
    times = waves["time"]
    if start < times[0] or end > times[-1]:
        raise SizingError(f"interval {start:.4e} to {end:.4e} s lies outside the waveform")
    inside = (times > start) & (times < end)
    vector = waves[name]
    return (np.concatenate(([start], times[inside], [end])),
            np.concatenate(([at(waves, vector, start)], vector[inside], [at(waves, vector, end)])))


def cycles(waves, pattern, period, vdd, judged=JUDGED):
    """Delay and hold level of Q in each judged cycle."""
    for name in ("v(q)", "v(probe_en)"):
        if name not in waves:
            raise SizingError(f"waveform lacks {name}")
    bits = data_bits(pattern)
    found = []
    for wave in judged:
        rise, top, fall, _ = strobe_times(wave, period)
        # the judge and the deck must place the strobe alike
        if at(waves, waves["v(probe_en)"], (top + fall) / 2) < HIGH_SHARE * vdd:
            raise SizingError(f"EN is not high in the middle of the strobe of wave {wave}")
        bit = bits[wave]
        low, high = band(bit, vdd)
        times, values = samples(waves, "v(q)", rise, fall)
        inside = (values >= low) & (values <= high)
        if not inside[-1]:
            delay = math.inf
        elif inside.all():
            delay = 0.0
        else:
            last = np.flatnonzero(~inside)[-1]
            level = low if bit else high
            share = (level - values[last]) / (values[last + 1] - values[last])
            delay = times[last] + share * (times[last + 1] - times[last]) - rise
        _, held = samples(waves, "v(q)", fall, rise + period)
        found.append(Cycle(wave, bit, delay, float(held.min() if bit else held.max())))
    return found


def failures(found, vdd):
    messages = []
    for cycle in found:
        low, high = band(cycle.bit, vdd)
        if math.isinf(cycle.delay):
            level = f"{low:.3f}" if cycle.bit else f"{high:.3f}"
            messages.append(f"wave {cycle.wave}: Q has not reached {level} V when EN falls")
        elif not low <= cycle.hold <= high:
            motion = "fell" if cycle.bit else "rose"
            messages.append(f"wave {cycle.wave}: Q {motion} to {cycle.hold:.3f} V in hold")
    return messages


@dataclass
class Result:
    run: Run
    # VDD tie plus D and D_N pins, the strobe driver's share over the rises of EN, and the charge
    # that enters EN while it is high (not counted), all in fJ per cycle
    latch_fj: float
    strobe_fj: float
    strobe_high_fj: float
    waves: dict

    @property
    def energy_fj(self):
        return self.latch_fj + self.strobe_fj


def reading(run, found, waves):
    """A Result from the printed measures of a run."""
    missing = [name for name in measures() if name not in found]
    if missing:
        raise SizingError(f"{run.tag()}: no value for {', '.join(missing)}")
    latch = (found["latch_end"] - found["latch_start"]) / WINDOW * 1e15
    rises = sum(found[f"en{wave}_top"] - found[f"en{wave}_rise"] for wave in JUDGED)
    highs = sum(found[f"en{wave}_fall"] - found[f"en{wave}_top"] for wave in JUDGED)
    vdd = run.vdd
    return Result(run, latch, vdd * rises / WINDOW * 1e15, vdd * highs / WINDOW * 1e15, waves)


def simulate(cell, widths, run, folder, spiceinit=None, root=ROOT):
    text = deck(cell, widths, run, root)
    found = ngspice.run(text, folder, measures(), spiceinit=spiceinit)
    return reading(run, found, read_waves(Path(folder) / "waves.txt"))


@dataclass
class Verdict:
    widths: dict
    failures: dict
    delays: dict
    # {check: (lowest Q holding a 1, highest Q holding a 0)} over its judged holds
    levels: dict
    energy: dict = field(default_factory=dict)

    @property
    def allowed(self):
        return not any(self.failures.values())

    def reason(self):
        return " | ".join(f"{check}: {messages[0]}" for check, messages in self.failures.items() if messages)


def judge(widths, results):
    """Verdict of {check: Result}; every check present must pass."""
    if not {"slow", "typical"} <= set(results):
        raise SizingError(f"the rule needs the slow and typical runs, not {', '.join(sorted(results))}")
    verdict = Verdict(widths, {}, {}, {})
    for check, result in results.items():
        run = result.run
        found = cycles(result.waves, run.pattern, run.period, run.vdd)
        verdict.failures[check] = failures(found, run.vdd)
        verdict.delays[check] = max(cycle.delay for cycle in found)
        ones = [cycle.hold for cycle in found if cycle.bit]
        zeros = [cycle.hold for cycle in found if not cycle.bit]
        verdict.levels[check] = (min(ones, default=math.nan), max(zeros, default=math.nan))
        if check.startswith("energy"):
            verdict.energy[run.pattern] = (result.energy_fj, result.strobe_fj, result.strobe_high_fj)
    return verdict


# study

class Study:
    def __init__(self, cell, out, jobs=None, spiceinit=None, root=ROOT):
        self.cell = cell
        self.out = Path(out)
        self.jobs = jobs or os.cpu_count() or 1
        self.spiceinit = spiceinit
        self.root = root
        # one ngspice per job, however many sizings are in flight
        self.slots = threading.BoundedSemaphore(self.jobs)

    def run(self, widths, run):
        folder = self.out / self.cell.name / sizing_tag(widths) / run.tag()
        with self.slots:
            return simulate(self.cell, widths, run, folder, self.spiceinit, self.root)

    def simulate(self, widths, runs):
        """{check: Result} of the runs, in parallel."""
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            return dict(zip(runs, pool.map(lambda run: self.run(widths, run), runs.values())))

    def rule(self, widths):
        return judge(widths, self.simulate(widths, rule_runs(self.cell)))

    def row(self, widths):
        """The rule and, for an allowed sizing, the energy; energy runs are judged as well."""
        results = self.simulate(widths, rule_runs(self.cell))
        verdict = judge(widths, results)
        # a refused sizing cannot be picked, so its energy is not simulated
        if verdict.allowed:
            verdict = judge(widths, {**results, **self.simulate(widths, energy_runs())})
        const, alt = (verdict.energy.get(pattern, (math.nan,) * 3) for pattern in ("const", "alt"))
        failed = {check for check, messages in verdict.failures.items() if messages}
        return {
            "widths": widths,
            "e_const": math.nan if "energy const" in failed else const[0],
            "e_alt": math.nan if "energy alt" in failed else alt[0],
            "strobe": 0.5 * (const[1] + alt[1]),
            "delay_slow_ps": verdict.delays["slow"] * 1e12,
            "delay_typical_ps": verdict.delays["typical"] * 1e12,
            "allowed": verdict.allowed,
            "reason": verdict.reason(),
        }


def mean_energy(row):
    return 0.5 * (row["e_const"] + row["e_alt"])


def pick(rows):
    """The allowed row of least energy at activity 0.5."""
    allowed = [row for row in rows if row["allowed"]]
    if not allowed:
        raise SizingError("no sizing passes the rule")
    for row in allowed:
        for key in ("e_const", "e_alt"):
            value = row.get(key)
            if not isinstance(value, float) or not math.isfinite(value):
                raise SizingError(f"sizing {width_text(row['widths'])} has no figure {key}")
    return min(allowed, key=mean_energy)


def sweep(study, out_csv):
    def one(widths):
        row = study.row(widths)
        print(format_row(row), flush=True)
        return row

    with ThreadPoolExecutor(max_workers=study.jobs) as pool:
        rows = list(pool.map(one, all_sizings(study.cell)))
    write_rows(rows, out_csv, study.cell)
    return rows


def format_row(row):
    figures = " ".join(f"{key}={row[key]:.4f}" for key in COLUMNS)
    state = "allowed" if row["allowed"] else f"refused ({row['reason']})"
    return f"{width_text(row['widths'])} {figures} {state}"


def write_rows(rows, path, cell):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = sorted(cell.widths)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by glace/latch_sizing.py (make sizing-sweep CELL={cell.name}); energy in fJ per "
                     "cycle, delay in ps from the rise of EN\n")
        writer = csv.writer(handle)
        writer.writerow(names + COLUMNS + ["allowed", "reason"])
        for row in rows:
            writer.writerow(
                [f"{row['widths'][name]:g}" for name in names]
                + [f"{row[key]:.5g}" for key in COLUMNS]
                + ["yes" if row["allowed"] else "no", row["reason"]]
            )


def read_rows(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sweep results at {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = sorted(cell.widths)
    reader = csv.DictReader(lines)
    if reader.fieldnames != names + COLUMNS + ["allowed", "reason"]:
        raise SizingError(f"{path}: columns {reader.fieldnames} are not those of {cell.name}'s sweep")
    rows = []
    for number, record in enumerate(reader, 3):
        try:
            row = {"widths": {name: float(record[name]) for name in names}}
            row.update({key: float(record[key]) for key in COLUMNS})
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


def write_table(rows, path, cell):
    names = sorted(cell.widths)
    heading = [name.replace("w_", "").replace("_", " ") + " (um)" for name in names] + [
        "const (fJ)", "alt (fJ)", "a = 0.5 (fJ)", "strobe (fJ)", "delay slow (ps)", "delay typical (ps)", "rule",
    ]
    lines = [
        f".. generated by glace/latch_sizing.py (make sizing-sweep CELL={cell.name}) from {cell.name}_sweep.csv",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    chosen = pick(rows) if any(row["allowed"] for row in rows) else None
    for cells in [heading] + [table_cells(row, names, row is chosen) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" for text in cells[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def table_cells(row, names, chosen):
    energies = [row["e_const"], row["e_alt"], mean_energy(row), row["strobe"]]
    delays = [row["delay_slow_ps"], row["delay_typical_ps"]]
    if row["allowed"]:
        verdict = "chosen" if chosen else "allowed"
    else:
        verdict = "refused (" + ", ".join(part.split(":")[0] for part in row["reason"].split(" | ")) + ")"
    return ([f"{row['widths'][name]:g}" for name in names] + [figure(value, 3) for value in energies]
            + [figure(value, 0) for value in delays] + [verdict])


def figure(value, digits):
    if math.isnan(value):
        return "none"
    if math.isinf(value):
        return "late"
    return f"{value:.{digits}f}"


def check(study, widths=None):
    widths = widths or study.cell.chosen
    if not widths:
        raise SizingError(f"{study.cell.name} has no chosen widths")
    verdict = study.rule(widths)
    print(f"{study.cell.name} {width_text(widths)}")
    for name, run in rule_runs(study.cell).items():
        messages = verdict.failures[name]
        ones, zeros = verdict.levels[name]
        limit = (STROBE_FALL - STROBE_RISE) * run.period - EDGE
        print(f"  {name} ({run.tag()}): {'pass' if not messages else 'FAIL'}, Q settled {verdict.delays[name] * 1e12:.0f} "
              f"ps after EN rises (limit {limit * 1e12:.0f} ps); in hold Q at least {ones:.3f} V for a 1 and at most "
              f"{zeros:.3f} V for a 0 (limits {HIGH_SHARE * run.vdd:.3f} and {LOW_SHARE * run.vdd:.3f} V)")
        for message in messages[:5]:
            print(f"    {message}")
    return verdict


def energy(study, widths=None):
    widths = widths or study.cell.chosen
    if not widths:
        raise SizingError(f"{study.cell.name} has no chosen widths")
    verdict = judge(widths, study.simulate(widths, {**rule_runs(study.cell), **energy_runs()}))
    for pattern in ("const", "alt"):
        total, strobe, high = verdict.energy[pattern]
        print(f"{pattern}: {total:.4f} fJ per cycle, of which strobe {strobe:.4f} fJ; "
              f"not counted, VDD times the charge into EN while high {high:.4f} fJ")
    print(f"a = 0.5: {0.5 * (verdict.energy['const'][0] + verdict.energy['alt'][0]):.4f} fJ")
    if not verdict.allowed:
        print(f"refused: {verdict.reason()}")
    return verdict


def given_widths(text, cell):
    """{parameter: um} from name=value,... which must give every parameter once."""
    widths = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        try:
            widths[name.strip()] = float(value)
        except ValueError:
            raise SizingError(f"width '{part}' is not name=um") from None
    if sorted(widths) != sorted(cell.parameters) or len(text.split(",")) != len(widths):
        raise SizingError(f"--widths must give each of {', '.join(sorted(cell.parameters))} once")
    if min(widths.values()) < MIN_WIDTH:
        raise SizingError(f"--widths must be at least {MIN_WIDTH} um")
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.latch_sizing")
    parser.add_argument("command", choices=["check", "energy", "sweep", "table", "pick", "deck"])
    parser.add_argument("config")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--results", help="sweep results (csv) to write for sweep, or to read for table and pick")
    parser.add_argument("--widths", help="name=um,... in place of the chosen widths, for check and energy")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    try:
        cell = load(args.config)
        if args.command in ("check", "energy", "sweep"):
            ngspice.kit_folder()
        study = Study(cell, Path(args.out) / args.command, args.jobs)
        widths = given_widths(args.widths, cell) if args.widths else None
        if args.command == "check":
            return 0 if check(study, widths).allowed else 1
        if args.command == "energy":
            return 0 if energy(study, widths).allowed else 1
        if args.command == "sweep":
            sweep(study, args.results or Path(args.out) / f"{cell.name}.csv")
            return 0
        if args.command in ("table", "pick") and not args.results:
            raise SizingError(f"{args.command} reads the sweep's results, given by --results")
        if args.command == "table":
            results = Path(args.results)
            write_table(read_rows(results, cell), results.with_suffix(".rst"), cell)
            return 0
        if args.command == "pick":
            row = pick(read_rows(args.results, cell))
            print(f"{width_text(row['widths'])} {mean_energy(row):.4f} fJ")
            return 0
        if args.command == "deck":
            print(deck(cell, cell.chosen, energy_runs()["energy alt"]), end="")
            return 0
    except (SizingError, ngspice.SimulationError) as error:
        print(f"latch sizing: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
