"""Sizing of the sense latch pfal2cmos_dlat_1 on a bench of its own, in ngspice."""

import argparse
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from glace import ngspice
from glace.sizing import (
    CORNERS, CYCLES, HIGH_SHARE, ROOT, RULE_SLOW_MHZ, RULE_TYPICAL_MHZ, SETTLE, WINDOW, WIRE_FF, Failures, SizingError,
    SweepFormat, at, configuration, control, data_bits, from_results, head, instance, mean_energy, pulse, pwl,
    rail_points, read_waves, schematic_parameters, sizing_tag, subckt_text, sweep, width_text,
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

# the search for the least strobe width, the typical corner's faster runs, and an EN that starts
# T/16 before pc0 reaches its top
BISECTION_STEPS = 10
FAST_MHZ = (500, 1000)
EARLY_RISE = 3 / 16

# the second reading's strobe inverter (um) and the capacitor that measures its own loss
INVERTER_N = 0.3
INVERTER_P = 0.6
CALIBRATION_FF = 1.0

# the second reading must agree with the first within these
STROBE_AGREEMENT = 0.05
ENERGY_AGREEMENT = 0.01
ENERGY_AGREEMENT_FJ = 0.05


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
    # (start of the rise, end of the fall) of EN in s after the start of each cycle; None is the rule's strobe
    strobe: tuple = None

    def tag(self):
        tag = f"{self.corner}_{self.mhz:g}mhz_{self.load_ff:g}ff_{self.pattern}"
        if self.strobe is None:
            return tag
        return tag + "_en{:.1f}_{:.1f}ps".format(*(time * 1e12 for time in self.strobe))

    @property
    def period(self):
        return 1e-6 / self.mhz

    @property
    def en(self):
        """EN's (start of the rise, end of the fall) in each cycle, checked against the period."""
        start, end = self.strobe or (STROBE_RISE * self.period, STROBE_FALL * self.period)
        if start < 0 or end > self.period or end - start < 2 * EDGE * (1 - 1e-9):
            raise SizingError(f"{self.tag()}: EN from {start:.4e} to {end:.4e} s does not fit in a cycle "
                              f"with two edges of {EDGE * 1e12:g} ps")
        return start, end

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
    required = ("cell", "schematic", "input", "strobe", "output", "driver", "receiver", "max_capacitance_ff",
                "widths")
    data = configuration(path, required, ("chosen",))
    name = data["cell"]
    schematic = root / data["schematic"]
    ports, parameters = schematic_parameters(schematic, name)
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

def centred(width, period):
    """(start of the rise, end of the fall) of an EN of width at half VDD, centred like the rule's strobe."""
    middle = (STROBE_RISE + STROBE_FALL) / 2 * period
    return (middle - (width + EDGE) / 2, middle + (width + EDGE) / 2)


def nominal_width(period):
    """The width at half VDD of the rule's strobe."""
    return (STROBE_FALL - STROBE_RISE) * period - EDGE


def strobe_times(wave, period, strobe=None):
    """(rise start, rise end, fall start, fall end) of the strobe of a wave."""
    rise, fall = strobe or (STROBE_RISE * period, STROBE_FALL * period)
    start = wave * period
    return start + rise, start + rise + EDGE, start + fall - EDGE, start + fall


def subckts(cell, root=ROOT):
    """The latch's .subckt, then those of its driver and its receiver, each once."""
    others = {other.name: other for other, _ in (neighbour(cell.driver, root), neighbour(cell.receiver, root))}
    return [subckt_text(cell)] + [subckt_text(other) for _, other in sorted(others.items())]


def neighbour_lines(cell, run, net, root=ROOT):
    """(sources, stages) around the latch, every node named by net.

    The sources are the supply, both power clocks and the data rails, and the stages the driver on
    pc0 and the next stage on pc1 with their wires.
    """
    period, vdd = run.period, run.vdd
    driver, driver_widths = neighbour(cell.driver, root)
    receiver, receiver_widths = neighbour(cell.receiver, root)
    bits = data_bits(run.pattern)
    sources = [
        f"V{net('vdd')} {net('vdd')} 0 {vdd:g}",
        f"V{net('pc0')} {net('pc0')} 0 {pulse(0, period, vdd)}",
        f"V{net('pc1')} {net('pc1')} 0 {pulse(1, period, vdd)}",
        f"V{net('data')} {net('data')} 0 {pwl(rail_points(bits, period, vdd))}",
        f"V{net('data_n')} {net('data_n')} 0 {pwl(rail_points(bits, period, vdd, low_rail=True))}",
    ]
    stages = [
        instance(net("driver"), driver, {
            driver.input[0]: net("data"), driver.input[1]: net("data_n"), "PC": net("pc0"),
            driver.output[0]: net("d"), driver.output[1]: net("d_n"), "VDD": net("vdd")}, driver_widths),
        f"C{net('d')} {net('d')} 0 {WIRE_FF:g}f",
        f"C{net('d_n')} {net('d_n')} 0 {WIRE_FF:g}f",
        instance(net("next"), receiver, {
            receiver.input[0]: net("d"), receiver.input[1]: net("d_n"), "PC": net("pc1"),
            receiver.output[0]: net("next"), receiver.output[1]: net("next_n"), "VDD": net("vdd")},
            receiver_widths),
        f"C{net('next')} {net('next')} 0 {WIRE_FF:g}f",
        f"C{net('next_n')} {net('next_n')} 0 {WIRE_FF:g}f",
    ]
    return sources, stages


def deck(cell, widths, run, root=ROOT):
    """The latch on D, D_N of a pfal_buf_1 on pc0 that also drives the ring's next stage on pc1.

    Integrators: the latch's VDD tie and its D, D_N pins into one 1 F capacitor, the charge into EN
    into another, read at each strobe's edges.
    """
    period, vdd = run.period, run.vdd
    rise, fall = run.en
    high, low = cell.input
    sources, stages = neighbour_lines(cell, run, lambda node: node, root)
    lines = head(f"sense latch bench of {cell.name}: {run.tag()}", CORNERS[run.corner]) + subckts(cell, root)
    lines += [
        "",
        *sources,
        f"Ven en 0 pulse(0 {vdd:g} {rise:.6e} {EDGE:.6e} {EDGE:.6e} {fall - rise - 2 * EDGE:.6e} {period:.6e})",
        "",
        *stages,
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
    # the last judged hold lasts until the strobe after the window
    lines += control(period, ["latch"], ["v(q)", "v(probe_en)", "v(d)", "v(d_n)"], past=run.en[0],
                     measures=strobe_measures(period, run.en))
    return "\n".join(lines) + "\n"


def measures():
    names = ["latch_start", "latch_end"]
    return names + [f"en{wave}_{edge}" for wave in JUDGED for edge in ("rise", "top", "fall")]


def strobe_measures(period, strobe):
    lines = []
    for wave in JUDGED:
        rise, top, fall, _ = strobe_times(wave, period, strobe)
        for edge, time in (("rise", rise), ("top", top), ("fall", fall)):
            lines.append(f"meas tran en{wave}_{edge} find v(strobe) at={time:.6e}")
    return lines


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


def cycles(waves, pattern, period, vdd, judged=JUDGED, strobe=None):
    """Delay and hold level of Q in each judged cycle."""
    for name in ("v(q)", "v(probe_en)"):
        if name not in waves:
            raise SizingError(f"waveform lacks {name}")
    bits = data_bits(pattern)
    found = []
    for wave in judged:
        rise, top, fall, _ = strobe_times(wave, period, strobe)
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
class Verdict(Failures):
    widths: dict
    failures: dict
    delays: dict
    # {check: (lowest Q holding a 1, highest Q holding a 0)} over its judged holds
    levels: dict
    energy: dict = field(default_factory=dict)


def judge_run(result):
    """(failures, worst delay, (lowest Q holding a 1, highest Q holding a 0)) of one run."""
    run = result.run
    found = cycles(result.waves, run.pattern, run.period, run.vdd, strobe=run.en)
    ones = [cycle.hold for cycle in found if cycle.bit]
    zeros = [cycle.hold for cycle in found if not cycle.bit]
    return (failures(found, run.vdd), max(cycle.delay for cycle in found),
            (min(ones, default=math.nan), max(zeros, default=math.nan)))


def judge(widths, results):
    """Verdict of {check: Result}; every check present must pass."""
    if not {"slow", "typical"} <= set(results):
        raise SizingError(f"the rule needs the slow and typical runs, not {', '.join(sorted(results))}")
    verdict = Verdict(widths, {}, {}, {})
    for check, result in results.items():
        run = result.run
        verdict.failures[check], verdict.delays[check], verdict.levels[check] = judge_run(result)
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


def table_figures(row):
    energies = [row["e_const"], row["e_alt"], mean_energy(row, SWEEP_FORMAT), row["strobe"]]
    delays = [row["delay_slow_ps"], row["delay_typical_ps"]]
    return [figure(value, 3) for value in energies] + [figure(value, 0) for value in delays]


def figure(value, digits):
    if math.isnan(value):
        return "none"
    if math.isinf(value):
        return "late"
    return f"{value:.{digits}f}"


SWEEP_FORMAT = SweepFormat(
    generator="glace/latch_sizing.py",
    units="energy in fJ per cycle, delay in ps from the rise of EN",
    columns=["e_const", "e_alt", "strobe", "delay_slow_ps", "delay_typical_ps"],
    energies=("e_const", "e_alt"),
    heading=["const (fJ)", "alt (fJ)", "a = 0.5 (fJ)", "strobe (fJ)", "delay slow (ps)", "delay typical (ps)"],
    figures=table_figures,
)


def under_test(study, widths):
    """The given widths, else the chosen ones."""
    widths = widths or study.cell.chosen
    if not widths:
        raise SizingError(f"{study.cell.name} has no chosen widths")
    return widths


def run_line(name, run, messages, delay, limit, ones, zeros):
    return (f"  {name} ({run.tag()}): {'pass' if not messages else 'FAIL'}, Q settled {delay * 1e12:.0f} ps after "
            f"EN rises (limit {limit * 1e12:.0f} ps); in hold Q at least {ones:.3f} V for a 1 and at most "
            f"{zeros:.3f} V for a 0")


def check(study, widths=None):
    widths = under_test(study, widths)
    verdict = study.rule(widths)
    print(f"{study.cell.name} {width_text(widths)}")
    for name, run in rule_runs(study.cell).items():
        messages = verdict.failures[name]
        ones, zeros = verdict.levels[name]
        limit = nominal_width(run.period)
        print(run_line(name, run, messages, verdict.delays[name], limit, ones, zeros)
              + f" (limits {HIGH_SHARE * run.vdd:.3f} and {LOW_SHARE * run.vdd:.3f} V)")
        for message in messages[:5]:
            print(f"    {message}")
    return verdict


def energy(study, widths=None):
    widths = under_test(study, widths)
    verdict = judge(widths, study.simulate(widths, {**rule_runs(study.cell), **energy_runs()}))
    for pattern in ("const", "alt"):
        total, strobe, high = verdict.energy[pattern]
        print(f"{pattern}: {total:.4f} fJ per cycle, of which strobe {strobe:.4f} fJ; "
              f"not counted, VDD times the charge into EN while high {high:.4f} fJ")
    print(f"a = 0.5: {0.5 * (verdict.energy['const'][0] + verdict.energy['alt'][0]):.4f} fJ")
    if not verdict.allowed:
        print(f"refused: {verdict.reason()}")
    return verdict


# strobe width and position

def bisect(passes, low, high, steps=BISECTION_STEPS):
    """(greatest failing, least passing) width after a fixed number of halvings of [low, high].

    low must fail and high must pass.
    """
    if not passes(high):
        raise SizingError(f"the latch fails with the widest strobe of the search, {high * 1e12:.1f} ps")
    if passes(low):
        raise SizingError(f"the latch passes with the narrowest strobe of the search, {low * 1e12:.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def least_width(study, widths, run, steps=BISECTION_STEPS):
    """Bisection on the width at half VDD of a centred EN, from a single pair of edges to the rule's strobe."""
    def passes(width):
        messages, _, _ = judge_run(study.run(widths, replace(run, strobe=centred(width, run.period))))
        return not messages

    return bisect(passes, EDGE, nominal_width(run.period), steps)


def early_strobes(period):
    """{name: (start of the rise, end of the fall)} of EN rising T/16 before pc0 reaches its top."""
    return {
        "early rise": (EARLY_RISE * period, STROBE_FALL * period),
        "early pulse": (EARLY_RISE * period, (EARLY_RISE + STROBE_FALL - STROBE_RISE) * period),
    }


def print_run(name, result):
    messages, delay, (ones, zeros) = judge_run(result)
    rise, fall = result.run.en
    print(run_line(name, result.run, messages, delay, fall - rise - EDGE, ones, zeros))
    for message in messages[:3]:
        print(f"    {message}")
    return messages


def strobe_study(study, widths=None):
    """The least strobe width at the rule's two checks, the faster typical runs, and an early strobe's energy."""
    widths = under_test(study, widths)
    print(f"{study.cell.name} {width_text(widths)}")
    searches = rule_runs(study.cell)
    print(f"least width of EN at half VDD, centred in hold, after {BISECTION_STEPS} halvings:")
    with ThreadPoolExecutor(max_workers=len(searches)) as pool:
        found = dict(zip(searches, pool.map(lambda run: least_width(study, widths, run), searches.values())))
    for name, run in searches.items():
        failing, passing = found[name]
        print(f"  {name} ({run.tag()}): passes at {passing * 1e12:.1f} ps, fails at {failing * 1e12:.1f} ps; "
              f"the rule's strobe is {nominal_width(run.period) * 1e12:.0f} ps")

    print("the rule's strobe, and EN over the whole hold of pc0, at the typical corner:")
    fast = {}
    for mhz in FAST_MHZ:
        run = Run("typical", mhz, study.cell.max_capacitance_ff, "alt")
        fast[f"{mhz} MHz"] = run
        fast[f"{mhz} MHz, whole hold"] = replace(run, strobe=(run.period / 4, run.period / 2))
    for name, result in study.simulate(widths, fast).items():
        print_run(name, result)

    print("energy at the typical corner and 10 MHz, fJ per cycle:")
    runs = {}
    for pattern in ("const", "alt"):
        run = energy_runs()[f"energy {pattern}"]
        runs[f"nominal {pattern}"] = run
        for name, en in early_strobes(run.period).items():
            runs[f"{name} {pattern}"] = replace(run, strobe=en)
    results = study.simulate(widths, runs)
    for name, result in results.items():
        print_run(name, result)
    for name in ["nominal", *early_strobes(1.0)]:
        const, alt = results[f"{name} const"], results[f"{name} alt"]
        print(f"  {name}: const {const.energy_fj:.4f} (strobe {const.strobe_fj:.4f}, while high "
              f"{const.strobe_high_fj:.4f}), alt {alt.energy_fj:.4f} (strobe {alt.strobe_fj:.4f}, while high "
              f"{alt.strobe_high_fj:.4f}), a = 0.5 {(const.energy_fj + alt.energy_fj) / 2:.4f}")
    return found, results


# second reading of the energy

def second_bench(name, cell, widths, run, load, root=ROOT):
    """One copy of the bench with sources of its own and no probes, EN driven by a kit-device inverter.

    load is "latch", "bare" (the bench without the latch) or "capacitor" (the inverter alone on
    CALIBRATION_FF). Returns the lines and the bench's integrators: every source, the inverter's
    supply and input, and its supply alone.
    """
    period, vdd = run.period, run.vdd
    rise, fall = run.en

    def net(node):
        return f"{name}_{node}"

    lines = [
        f"V{name}_inverter {net('inverter')} 0 {vdd:g}",
        f"V{name}_strobe {net('strobe')} 0 pulse({vdd:g} 0 {rise:.6e} {EDGE:.6e} {EDGE:.6e} "
        f"{fall - rise - 2 * EDGE:.6e} {period:.6e})",
        f"X{name}_inverter {net('strobe')} {net('en')} {net('inverter')} strobe_inverter",
    ]
    sources = ["inverter", "strobe"]
    if load == "capacitor":
        lines.append(f"C{name}_en {net('en')} 0 {CALIBRATION_FF:g}f")
    elif load in ("latch", "bare"):
        supplies, stages = neighbour_lines(cell, run, net, root)
        lines += supplies + stages
        sources += ["vdd", "pc0", "pc1", "data", "data_n"]
        if load == "latch":
            high, low = cell.input
            lines += [
                instance(f"{name}_latch", cell, {high: net("d"), low: net("d_n"), cell.strobe: net("en"),
                                                 cell.output: net("q"), "VDD": net("vdd")}, widths),
                f"C{name}_q {net('q')} 0 {run.load_ff:g}f",
            ]
    else:
        raise SizingError(f"unknown load '{load}' of the second reading")
    integrators = {"total": sources, "strobes": ["inverter", "strobe"], "driver": ["inverter"]}
    for node, counted in integrators.items():
        power = " ".join(f"- v({net(source)})*i(V{name}_{source})" for source in counted)
        lines += [f"B{name}_{node} 0 {net(node)} i = {power}", f"C{name}_{node} {net(node)} 0 1"]
    return lines, [net(node) for node in integrators]


def second_deck(cell, widths, run, root=ROOT):
    """The latch's bench, the same bench without the latch and the inverter on a capacitor, in one deck."""
    lines = head(f"second reading of the energy of {cell.name}: {run.tag()}", CORNERS[run.corner]) + subckts(cell, root)
    lines += [
        "",
        ".subckt strobe_inverter in out vdd",
        f"XMP out in vdd vdd sg13_lv_pmos w={INVERTER_P:g}u l=0.13u ng=1",
        f"XMN out in 0 0 sg13_lv_nmos w={INVERTER_N:g}u l=0.13u ng=1",
        ".ends strobe_inverter",
    ]
    integrators = []
    for load in ("latch", "bare", "capacitor"):
        bench, nodes = second_bench(load, cell, widths, run, load, root)
        lines += ["", *bench]
        integrators += nodes
    lines += [".ic " + " ".join(f"v({node})=0" for node in integrators)]
    lines += control(run.period, integrators, ["v(latch_q)", "v(latch_en)"], past=run.en[0])
    return "\n".join(lines) + "\n", integrators


@dataclass
class SecondReading:
    run: Run
    # fJ per cycle of the latch's bench less the bare one, from every source and from the inverter's supply
    total_fj: float
    driver_fj: float
    # the inverter's own loss on CALIBRATION_FF beyond C V^2, from its supply and input and from its supply
    total_excess_fj: float
    driver_excess_fj: float

    @property
    def energy_fj(self):
        return self.total_fj - self.total_excess_fj

    @property
    def strobe_fj(self):
        return self.driver_fj - self.driver_excess_fj


def second_reading(cell, widths, run, folder, spiceinit=None, root=ROOT):
    """The latch's energy from the sources of a second deck, after checking that its latch passes the rule."""
    deck, integrators = second_deck(cell, widths, run, root)
    names = [f"{node}_{end}" for node in integrators for end in ("start", "end")]
    found = ngspice.run(deck, folder, names, spiceinit=spiceinit)
    waves = read_waves(Path(folder) / "waves.txt")
    if "v(latch_q)" not in waves or "v(latch_en)" not in waves:
        raise SizingError(f"{folder}: waveform lacks the latch's Q or EN")
    judged = {"time": waves["time"], "v(q)": waves["v(latch_q)"], "v(probe_en)": waves["v(latch_en)"]}
    messages = failures(cycles(judged, run.pattern, run.period, run.vdd, strobe=run.en), run.vdd)
    if messages:
        raise SizingError(f"{folder}: the latch of the second reading fails its rule: {messages[0]}")

    def fj(node):
        return (found[f"{node}_end"] - found[f"{node}_start"]) / WINDOW * 1e15

    ideal = CALIBRATION_FF * run.vdd ** 2
    return SecondReading(
        run,
        total_fj=fj("latch_total") - fj("bare_total"),
        driver_fj=fj("latch_driver") - fj("bare_driver"),
        total_excess_fj=fj("capacitor_strobes") - fj("bare_strobes") - ideal,
        driver_excess_fj=fj("capacitor_driver") - fj("bare_driver") - ideal,
    )


def compare(first, second):
    """Messages for each figure of the first reading that the second does not confirm.

    The second reading also pays for the charge that enters EN while it is high, which the first
    prints apart, so that part is added to the first before comparing.
    """
    messages = []
    strobe = first.strobe_fj + first.strobe_high_fj
    limit = STROBE_AGREEMENT * abs(second.strobe_fj)
    if not abs(strobe - second.strobe_fj) <= limit:
        messages.append(f"{first.run.tag()}: strobe {strobe:.4f} fJ against {second.strobe_fj:.4f} fJ from the "
                        f"inverter (limit {limit:.4f} fJ)")
    energy = first.energy_fj + first.strobe_high_fj
    limit = ENERGY_AGREEMENT_FJ + ENERGY_AGREEMENT * abs(second.energy_fj)
    if not abs(energy - second.energy_fj) <= limit:
        messages.append(f"{first.run.tag()}: energy {energy:.4f} fJ against {second.energy_fj:.4f} fJ from every "
                        f"source (limit {limit:.4f} fJ)")
    return messages


def compare_readings(study, widths=None):
    """Both readings of the energy runs, side by side."""
    widths = under_test(study, widths)
    runs = energy_runs()

    def both(run):
        folder = study.out / study.cell.name / sizing_tag(widths) / run.tag()
        with study.slots:
            first = simulate(study.cell, widths, run, folder / "first", study.spiceinit, study.root)
        with study.slots:
            return first, second_reading(study.cell, widths, run, folder / "second", study.spiceinit, study.root)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        found = list(pool.map(both, runs.values()))
    messages = []
    for first, other in found:
        print(f"{first.run.pattern}: first {first.energy_fj:.4f} fJ, with the charge into EN while high "
              f"{first.energy_fj + first.strobe_high_fj:.4f} fJ; second {other.energy_fj:.4f} fJ "
              f"(every source {other.total_fj:.4f} fJ less the inverter's own loss {other.total_excess_fj:.4f} fJ)")
        print(f"  strobe: first {first.strobe_fj:.4f} fJ, with the charge into EN while high "
              f"{first.strobe_fj + first.strobe_high_fj:.4f} fJ; second {other.strobe_fj:.4f} fJ "
              f"(inverter supply {other.driver_fj:.4f} fJ less its own loss {other.driver_excess_fj:.4f} fJ)")
        messages += compare(first, other)
    for message in messages:
        print(f"  disagree: {message}")
    return messages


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
    parser.add_argument("command", choices=["check", "energy", "strobe", "second", "sweep", "table", "pick", "deck"])
    parser.add_argument("config")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--results", help="sweep results (csv) to write for sweep, or to read for table and pick")
    parser.add_argument("--widths", help="name=um,... in place of the chosen widths, for check and energy")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    try:
        cell = load(args.config)
        if args.command in ("check", "energy", "strobe", "second", "sweep"):
            ngspice.kit_folder()
        study = Study(cell, Path(args.out) / args.command, args.jobs)
        widths = given_widths(args.widths, cell) if args.widths else None
        if args.command == "check":
            return 0 if check(study, widths).allowed else 1
        if args.command == "energy":
            return 0 if energy(study, widths).allowed else 1
        if args.command == "strobe":
            strobe_study(study, widths)
            return 0
        if args.command == "second":
            return 1 if compare_readings(study, widths) else 0
        if args.command == "sweep":
            sweep(study, args.results or Path(args.out) / f"{cell.name}.csv", SWEEP_FORMAT)
            return 0
        if args.command in ("table", "pick"):
            from_results(args.command, cell, args.results, SWEEP_FORMAT)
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
