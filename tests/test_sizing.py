import shutil
from pathlib import Path

import numpy as np
import pytest

from glace import latch_sizing, ngspice, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
FIXTURES = ROOT / "tests" / "fixtures" / "sizing"
CONFIG = ROOT / "benches" / "sizing" / "pfal_buf_1.toml"
# the wave of the recorded residue fixture, from its first line
RECORDED_WAVE = 6


def buffer():
    return sizing.load(CONFIG)


def variant(tmp_path, text=None, schematic=None, replace=()):
    """A copy of the buffer's configuration, with its own schematic and text changes."""
    config = text if text is not None else CONFIG.read_text()
    for old, new in replace:
        assert old in config
        config = config.replace(old, new)
    if schematic is not None:
        (tmp_path / "benches" / "sizing").mkdir(parents=True, exist_ok=True)
        shutil.copy(schematic, tmp_path / "benches" / "sizing" / "pfal_buf_1.spice")
    else:
        (tmp_path / "benches").mkdir(exist_ok=True)
        shutil.copytree(ROOT / "benches" / "sizing", tmp_path / "benches" / "sizing", dirs_exist_ok=True)
    path = tmp_path / "benches" / "sizing" / "pfal_buf_1.toml"
    path.write_text(config)
    return path


# configuration

def test_buffer_configuration():
    cell = buffer()
    assert cell.ports == ("A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS")
    assert sorted(cell.parameters) == ["w_discharge", "w_function", "w_latch_n", "w_latch_p"]
    assert cell.max_capacitance_ff == 10
    assert cell.other_outputs() == []
    assert all(cell.chosen[key] in values for key, values in cell.widths.items())


def test_missing_configuration(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing configuration"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_configuration(tmp_path):
    path = variant(tmp_path, text='cell = "pfal_buf_1\n')
    with pytest.raises(sizing.SizingError, match="pfal_buf_1.toml"):
        sizing.load(path, tmp_path)


@pytest.mark.parametrize("schematic, message", [
    ("no_parameters.spice", "has no width parameters"),
    ("fixed_width.spice", "a device has a fixed width"),
    ("unused_parameter.spice", r"no device width is \{w_latch_n\}"),
])
def test_schematic_without_width_parameters(tmp_path, schematic, message):
    path = variant(tmp_path, schematic=CASES / schematic)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path, tmp_path)


@pytest.mark.parametrize("replace, message", [
    (("max_capacitance_ff = 10", "max_capacitance_ff = 10\nspeed = 3"), "unknown key speed"),
    (("fanouts = [1, 1,", "fanouts = [0, 1,"), "fanouts must list"),
    (("driver = ", "drover = "), "missing driver"),
    (("w_discharge = [0.3", "w_discharge = [0.1"), "at least 0.15 um"),
    (("w_function = [", "w_gate = ["), "differ from the parameters"),
    (('input = ["A", "A_N"]', 'input = ["D", "D_N"]'), "D is not a port"),
])
def test_bad_configuration(tmp_path, replace, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(variant(tmp_path, replace=[replace]), tmp_path)


# the sense latch has a study of its own (tests/test_latch_sizing.py)
SIZED = sorted(path.stem for path in (ROOT / "benches" / "sizing").glob("*.toml") if path.stem not in latch_sizing.LATCHES)


def sized(name, root=ROOT):
    return sizing.load(root / "benches" / "sizing" / f"{name}.toml", root)


def studied(name):
    """The configuration of any sized cell, the sense latch too, and the format of its sweep."""
    study = latch_sizing if name in latch_sizing.LATCHES else sizing
    return study.load(ROOT / "benches" / "sizing" / f"{name}.toml"), study.SWEEP_FORMAT


def copy_benches(tmp_path):
    shutil.copytree(ROOT / "benches" / "sizing", tmp_path / "benches" / "sizing")
    return tmp_path / "benches" / "sizing"


def edited(tmp_path, name, old, new):
    """The configuration of name in a copy of the benches, old replaced by new."""
    path = copy_benches(tmp_path) / f"{name}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# decks

def test_chain_deck():
    cell = buffer()
    run = sizing.Run("typical", 10, 2, "alt", fanout=2)
    deck = sizing.chain_deck(cell, cell.chosen, run)
    stages = [line for line in deck.splitlines() if line.startswith("Xs") and "_fo" not in line.split()[0]]
    assert [line.split()[0] for line in stages] == [f"Xs{stage}" for stage in range(6)]
    dut = stages[sizing.DUT].split()
    assert dut[3] == "pc_dut" and dut[6] == "vdd_dut"
    assert "Vpc_dut pc_dut 0 pulse(0 1.2 5.000000e-08 " in deck
    assert "Vtie_dut vdd vdd_dut 0" in deck
    assert "i = -v(pc_dut)*i(Vpc_dut) + v(vdd)*i(Vtie_dut) + v(probe_in0)*i(Vprobe_in0)" in deck
    assert ".option trtol=1 reltol=1e-4" in deck
    assert "tran 2.000000e-10 1.200200e-06 0 2.000000e-10" in deck
    assert "find v(pins) at=4.000000e-07" in deck and "find v(pins) at=1.200000e-06" in deck
    assert "Cpins pins 0 1" in deck
    # every stage drives the next and one dummy; the last drives two dummies
    dummies = [line.split()[0] for line in deck.splitlines() if line.startswith("Xs") and "_fo" in line.split()[0]]
    assert len(dummies) == 7
    # the DUT's inputs and its three receivers' inputs are probed
    assert sum(line.startswith("Vprobe_") for line in deck.splitlines()) == 2 + 2 * 2


def test_rule_deck_loads_every_output_at_max_capacitance():
    cell = buffer()
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("slow", 100, cell.max_capacitance_ff, "alt"))
    loads = [line for line in deck.splitlines() if line[:3] in {f"Cs{stage}" for stage in range(6)} and "_fo" not in line]
    assert len(loads) == 12 and all(line.endswith(" 10f") for line in loads)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and "Vvdd vdd 0 1.08" in deck


def test_forced_deck_releases_at_each_evaluate():
    cell = buffer()
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("slow", 100, 10, "alt", force=0.8))
    assert "Vforce force 0 0.8" in deck
    switches = [line for line in deck.splitlines() if line.startswith("Sforce_")]
    assert sorted(line.split()[1] for line in switches) == ["s2_y", "s2_y_n"]
    # wave 4 holds a 1 on the DUT, so Y_N is held from 4 T + 3T/8 until its evaluate starts at 4 T + T/2
    control = next(line for line in deck.splitlines() if line.startswith("Vforce_s2yn"))
    assert "4.375000e-08 1 4.499900e-08 1 4.500000e-08 0" in control


def test_alternating_data_source():
    points = sizing.rail_points([1, 0, 1], 100e-9, 1.2)
    assert points[:3] == [(0.0, 1.2), (25e-9, 1.2), (50e-9, 0.0)]
    assert (200e-9, 1.2) in points and (175e-9, 0.0) in points
    low = sizing.rail_points([1, 0, 1], 100e-9, 1.2, low_rail=True)
    assert low[0] == (0.0, 0.0) and (100e-9, 1.2) in low


def test_unknown_pattern():
    with pytest.raises(sizing.SizingError, match="unknown data pattern"):
        sizing.data_bits("random")


# the study stops

def test_study_stops_on_another_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert sizing.main(["check", str(CONFIG), "--out", str(tmp_path), "--jobs", "1"]) == 1
    assert "PDK is 'nokit'" in capsys.readouterr().err


def test_extracted_check_needs_its_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    absent = tmp_path / "absent.spice"
    assert sizing.main(["check", str(CONFIG), "--out", str(tmp_path), "--netlist", str(absent)]) == 1
    assert f"no extracted netlist at {absent}" in capsys.readouterr().err


def test_extracted_chain_includes_the_netlist_and_the_neighbours(tmp_path):
    netlist = tmp_path / "pfal_nand2_1.spice"
    netlist.write_text(".subckt pfal_nand2_1 A A_N B B_N PC Y Y_N VDD VSS\n.ends\n")
    cell = sized("pfal_nand2_1")
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("slow", 100, 10, "alt"), netlist=netlist)
    assert f".include {netlist.resolve()}" in deck
    assert ".subckt pfal_buf_1 " in deck and ".subckt pfal_nand2_1 " not in deck
    dut = next(line for line in deck.splitlines() if line.startswith("Xs2 "))
    assert dut.split()[-1] == "pfal_nand2_1"


@pytest.mark.parametrize("old, new, message", [
    ("meas tran pins_end find v(pins) at=", "meas tran pins_end find v(pins) at=1+", "failed"),
    ("meas tran pins_end", "* meas tran pins_end", "printed no value for pins_end"),
])
def test_study_stops_on_a_failed_measure(monkeypatch, tmp_path, capsys, old, new, message):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    original = sizing.chain_deck

    def broken(*args, **kwargs):
        deck = original(*args, **kwargs)
        assert old in deck
        return deck.replace(old, new)

    monkeypatch.setattr(sizing, "chain_deck", broken)
    cell = buffer()
    run = sizing.Run("typical", 100, 2, "const")
    with pytest.raises(ngspice.SimulationError, match=message):
        sizing.simulate(cell, cell.chosen, run, tmp_path / "run")


def test_study_stops_on_a_missing_waveform(tmp_path):
    with pytest.raises(sizing.SizingError, match="no waveform"):
        sizing.read_waves(tmp_path / "waves.txt")


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1 nan\n", "not a number"),
    ("time v(a)\n0 1\n1 2 3\n", "unreadable"),
    ("v(a) v(b)\n0 1\n1 2\n", "no time column"),
    ("time v(a)\n1 1\n0 2\n", "backwards"),
])
def test_garbled_waveform(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_waves(path)


# the pick

def row(energy, allowed, alt=None, widths=None):
    return {
        "widths": widths or {"w_function": energy},
        "e10_const": energy,
        "e10_alt": energy if alt is None else alt,
        "allowed": allowed,
    }


def test_pick_least_energy_in_both_orders():
    low, high = row(0.3, True), row(0.4, True)
    assert sizing.pick([low, high]) is low
    assert sizing.pick([high, low]) is low


def test_pick_uses_the_mean_of_both_patterns():
    # constant data alone would pick the first
    first, second = row(0.2, True, alt=0.6), row(0.3, True, alt=0.3)
    assert sizing.pick([first, second]) is second
    assert sizing.pick([second, first]) is second


def test_refused_sizing_never_wins():
    refused, allowed = row(0.1, False), row(0.5, True)
    assert sizing.pick([refused, allowed]) is allowed
    assert sizing.pick([allowed, refused]) is allowed


def test_pick_with_nothing_allowed():
    with pytest.raises(sizing.SizingError, match="no sizing passes"):
        sizing.pick([row(0.1, False)])


def test_pick_with_a_missing_figure():
    broken = row(0.1, True)
    broken["e10_alt"] = float("nan")
    with pytest.raises(sizing.SizingError, match="no figure e10_alt"):
        sizing.pick([row(0.5, True), broken])


def swept(widths, const, alt, residue, reason=""):
    """A row of the sweep; the 100 MHz figures are 0.3 fJ above the 10 MHz ones."""
    return {
        "widths": dict(zip(["w_function", "w_latch_n", "w_latch_p"], widths), w_discharge=0.3),
        "e10_const": const, "e10_alt": alt, "e100_const": const + 0.3, "e100_alt": alt + 0.3,
        "residue": residue, "allowed": not reason, "reason": reason,
    }


def test_results_round_trip(tmp_path):
    cell = buffer()
    rows = [swept((1.0, 0.15, 0.3), 0.4, 0.3, 0.5), swept((0.5, 0.15, 0.3), 0.3, 0.2, 0.55, "forced: stage 3")]
    path = tmp_path / "rows.csv"
    sizing.write_rows(rows, path, cell)
    assert path.read_text().startswith("# generated by glace/sizing.py")
    back = sizing.read_rows(path, cell)
    assert [entry["allowed"] for entry in back] == [True, False]
    assert sizing.pick(back)["widths"] == rows[0]["widths"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",yes,", ",maybe,"), "allowed must be yes or no"),
    (lambda text: text.replace("0.4,", "lots,", 1), "unreadable figure"),
    (lambda text: text.replace("residue,", "resid,"), "columns"),
    (lambda text: text.replace(",yes,", ",no,"), "only a refused one"),
    (lambda text: text.splitlines()[0] + "\n" + text.splitlines()[1] + "\n", "no sizings"),
])
def test_garbled_results(tmp_path, change, message):
    cell = buffer()
    path = tmp_path / "rows.csv"
    sizing.write_rows([swept((1.0, 0.15, 0.3), 0.4, 0.3, 0.5)], path, cell)
    path.write_text(change(path.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_rows(path, cell)


def test_missing_results(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sweep results"):
        sizing.read_rows(tmp_path / "absent.csv", buffer())


@pytest.mark.parametrize("name", ["pfal_buf_1", *latch_sizing.LATCHES])
@pytest.mark.parametrize("command", ["table", "pick"])
def test_results_commands_without_results(name, command, capsys):
    study = latch_sizing if name in latch_sizing.LATCHES else sizing
    assert study.main([command, str(ROOT / "benches" / "sizing" / f"{name}.toml")]) == 1
    assert f"{command} reads the sweep's results, given by --results" in capsys.readouterr().err


# the residue reading

def test_residue_is_read_at_the_end_of_recover():
    waves = sizing.read_waves(FIXTURES / "residue_waves.txt")
    period = 1e-6 / sizing.RULE_SLOW_MHZ
    end = sizing.recover_end(RECORDED_WAVE, period)
    reading = sizing.residue(waves, "v(s2_y)", "v(pc_dut)", end)
    assert reading == pytest.approx(float(np.interp(end, waves["time"], waves["v(s2_y)"])))
    # the rail decays in wait, so the start of the next evaluate reads lower
    later = float(np.interp(end + period / 4, waves["time"], waves["v(s2_y)"]))
    assert 0.3 < reading < 0.8
    assert later < reading - 0.02


def test_residue_refuses_an_instant_that_is_not_the_end_of_recover():
    waves = sizing.read_waves(FIXTURES / "residue_waves.txt")
    period = 1e-6 / sizing.RULE_SLOW_MHZ
    with pytest.raises(sizing.SizingError, match="not at 0 V"):
        sizing.residue(waves, "v(s2_y)", "v(pc_dut)", sizing.recover_end(RECORDED_WAVE, period) - period / 8)


def test_residue_needs_its_vectors():
    waves = sizing.read_waves(FIXTURES / "residue_waves.txt")
    with pytest.raises(sizing.SizingError, match="lacks"):
        sizing.residue(waves, "v(s9_y)", "v(pc_dut)", 0.0)


# the rule, on drawn waveforms

def trapezoid(times, phase, period, vdd):
    """The power clock of a phase."""
    local = np.mod(times - phase * period / 4, period) / (period / 4)
    return vdd * np.select([local < 1, local < 2, local < 3], [local, 1.0, 3.0 - local], 0.0)


def drawn(cell, pattern, run, residue=0.45, edits=(), stages=None, stage_residues=None):
    """Ideal rails of the six stages: the high rail follows PC down to the residue, which the next evaluate clears.

    residue is a level, or {output: level}. edits are (stage, wave, rail, level) of the chained
    output or (stage, wave, rail, level, output): that rail sits at level through the hold of that wave.
    """
    period = 1e-6 / run.mhz
    vdd = sizing.CORNERS[run.corner].vdd
    times = np.linspace(0, sizing.CYCLES * period, sizing.CYCLES * 400 + 1)
    stages = stages or sizing.stage_cells(cell, cell.chosen)
    expected = sizing.output_bits(pattern, stages)
    waves = {"time": times}
    for stage, (stage_cell, _) in enumerate(stages):
        pc = trapezoid(times, stage % 4, period, vdd)
        for port, high, low in sizing.output_rails(stage, stage_cell):
            level = residue[port] if isinstance(residue, dict) else residue
            level = (stage_residues or {}).get(stage, level)
            rails = {0: np.zeros_like(times), 1: np.zeros_like(times)}
            for wave in range(-1, sizing.CYCLES):
                start = wave * period + stage * period / 4
                bit = expected[(stage, port)][max(wave, 0)]
                live = (times >= start) & (times < start + 3 * period / 4)
                rails[bit][live] = np.maximum(pc[live], level)
                rest = (times >= start + 3 * period / 4) & (times < start + period)
                rails[bit][rest] = level
                rails[bit][(times >= start) & (times < start + period / 4) & (pc < level)] = level
                rails[1 - bit][live & (times >= start)] = 0.0
            for edit in edits:
                edit_stage, wave, rail, value = edit[:4]
                if edit_stage == stage and (edit[4:] or (stage_cell.output[0],))[0] == port:
                    hold = (times >= wave * period + (stage + 1) * period / 4) & (times <= wave * period + (stage + 2) * period / 4)
                    rails[rail][hold] = value
            waves[high], waves[low] = rails[1], rails[0]
        if stage == sizing.DUT:
            waves["v(pc_dut)"] = pc
        waves[f"v(pc{stage % 4})"] = pc
    return waves


def result(cell, run, **options):
    return sizing.Result(run, 0.0, 0.0, drawn(cell, run.pattern, run, **options))


def rule_runs(cell, slow_edits=(), residue=0.45, cold_edits=(), cold_light_edits=()):
    cap = cell.max_capacitance_ff
    return [
        result(cell, sizing.Run("slow", 100, cap, "alt"), edits=slow_edits, residue=residue),
        result(cell, sizing.Run("typical", 10, cap, "alt"), residue=residue),
        result(cell, sizing.Run("slow", 100, 2, "alt"), residue=residue - 0.05),
        result(cell, sizing.Run("cold", 100, cap, "alt"), edits=cold_edits, residue=residue + 0.08),
        result(cell, sizing.Run("cold", 10, 1, "alt"), edits=cold_light_edits, residue=residue),
    ]


def forced_run(cell, edits=(), residue=0.45):
    run = sizing.Run("slow", 100, cell.max_capacitance_ff, "alt", force=residue + sizing.FORCE_MARGIN)
    return result(cell, run, edits=edits, residue=residue)


def judge(cell, results, forced):
    return sizing.judge(cell, cell.chosen, results, forced, sizing.stage_cells(cell, cell.chosen))


def test_drawn_chain_passes():
    cell = buffer()
    verdict = judge(cell, rule_runs(cell), forced_run(cell))
    assert verdict.allowed, verdict.reason()
    assert verdict.residue == pytest.approx(0.45)
    assert verdict.residues[2] == pytest.approx(0.40)


# wave 6 holds a 1 on the DUT (stage 3): Y is its high rail and Y_N its low one
@pytest.mark.parametrize("rail, level, allowed", [
    (1, 0.9 * 1.08 - 0.003, False),
    (1, 0.9 * 1.08 + 0.003, True),
    (0, 0.45 + 0.003, False),
    (0, 0.45 - 0.003, True),
])
def test_forced_case_either_side_of_its_margin(rail, level, allowed):
    cell = buffer()
    verdict = judge(cell, rule_runs(cell), forced_run(cell, edits=[(sizing.DUT, 6, rail, level)]))
    assert verdict.allowed is allowed
    assert not verdict.failures["slow"] and not verdict.failures["typical"]
    if not allowed:
        assert verdict.reason().startswith("forced: stage 3 wave 6")


def test_sizing_that_fails_only_at_max_capacitance_is_refused():
    cell = buffer()
    runs = rule_runs(cell, slow_edits=[(4, 3, 1 - sizing.chain_bits("alt", sizing.stage_cells(cell, cell.chosen))[4][3], 0.7)])
    assert not sizing.hold_failures(runs[2].waves, sizing.stage_cells(cell, cell.chosen), "alt", 1e-8, 1.08, 0.45)
    verdict = judge(cell, runs, forced_run(cell))
    assert not verdict.allowed
    assert verdict.reason().startswith("slow: stage 5 wave 3")


def test_rule_needs_its_runs_at_max_capacitance():
    cell = buffer()
    runs = rule_runs(cell)
    with pytest.raises(sizing.SizingError, match="no run for the rule's checks at slow 100 MHz 10 fF$"):
        judge(cell, runs[1:], forced_run(cell))
    low_force = sizing.Result(sizing.Run("slow", 100, 10, "alt", force=0.5), 0.0, 0.0, runs[0].waves)
    with pytest.raises(sizing.SizingError, match="below the residue plus 0.2 V"):
        judge(cell, runs, low_force)


@pytest.mark.parametrize("missing, named", [(3, "cold 100 MHz 10 fF"), (4, "cold 10 MHz 1 fF")])
def test_rule_needs_both_cold_runs(missing, named):
    cell = buffer()
    runs = rule_runs(cell)
    with pytest.raises(sizing.SizingError, match=f"at {named}$"):
        judge(cell, runs[:missing] + runs[missing + 1:], forced_run(cell))


# wave 5 holds a 0 on the DUT (stage 3): Y_N is its high rail and Y its low one
@pytest.mark.parametrize("edit, allowed", [
    ((sizing.DUT, 5, 0, 0.9 * 1.08 - 0.003), False),
    ((sizing.DUT, 5, 0, 0.9 * 1.08 + 0.003), True),
    ((sizing.DUT, 5, 1, 0.45 + 0.003), False),
    ((sizing.DUT, 5, 1, 0.45 - 0.003), True),
])
@pytest.mark.parametrize("run", ["cold_edits", "cold_light_edits"])
def test_cold_check_either_side_of_its_limits(edit, allowed, run):
    cell = buffer()
    verdict = judge(cell, rule_runs(cell, **{run: [edit]}), forced_run(cell))
    assert verdict.allowed is allowed
    assert not any(verdict.failures[name] for name in ("slow", "typical", "forced"))
    if not allowed:
        assert verdict.reason().startswith("cold: stage 3 wave 5")


def test_cold_residue_does_not_move_the_forced_level():
    cell = buffer()
    verdict = judge(cell, rule_runs(cell, residue=0.45), forced_run(cell))
    assert verdict.residue == pytest.approx(0.45)
    assert sorted(verdict.residues) == [2, 10]


def test_worst_residue_over_loads_in_both_orders():
    cell = buffer()
    stages = sizing.stage_cells(cell, cell.chosen)
    light = result(cell, sizing.Run("slow", 100, 1, "alt"), residue=0.52)
    heavy = result(cell, sizing.Run("slow", 100, 10, "alt"), residue=0.47)
    assert max(sizing.residue_table([light, heavy], stages).values()) == pytest.approx(0.52)
    assert max(sizing.residue_table([heavy, light], stages).values()) == pytest.approx(0.52)


# the energy reading against a second simulation

# The NAND2 takes constant data, because the swapped link of an alternating ring drives its
# asymmetric inputs the other way round at one stage only, so that the stages differ. Its ring
# holds A at 1 in two stages and at 0 in the other two, which cost 2.53 and 1.73 fJ apart, so the
# ring is compared with the mean of the chain's two senses.
@pytest.mark.parametrize("name, patterns", [("pfal_buf_1", ["alt"]), ("pfal_nand2_1", ["const", "zero"])])
def test_pin_energy_matches_a_ring(tmp_path, monkeypatch, name, patterns):
    """At one point the DUT's pin reading equals a four-stage ring's total energy per stage.

    The ring has no probes and no own sources, so a wrong sign, term or window in the
    chain's reading shows up here. The NAND2's held input B counts in both.
    """
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    cell = sized(name)
    ring = sizing.ring_energy(cell, cell.chosen, sizing.Run("typical", 10, sizing.WIRE_FF, patterns[0]),
                              tmp_path / "ring")
    chain = [sizing.simulate(cell, cell.chosen, sizing.Run("typical", 10, sizing.WIRE_FF, pattern),
                             tmp_path / f"chain_{pattern}", stages=sizing.stage_cells(cell, cell.chosen)).energy_fj
             for pattern in patterns]
    assert ring > 0.05
    assert sum(chain) / len(chain) == pytest.approx(ring, rel=0.02)


def test_zero_pattern_is_the_other_sense():
    assert sizing.data_bits("zero", 3) == [0, 0, 0]
    assert sizing.data_bits("const", 3) == [1, 1, 1]


def ring_with(monkeypatch, edit):
    original = sizing.ring_deck

    def edited(*args):
        deck, stages = original(*args)
        return edit(deck), stages

    monkeypatch.setattr(sizing, "ring_deck", edited)


def test_ring_that_carries_the_other_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    ring_with(monkeypatch, lambda deck: deck.replace(" data start 0 ", " swap start 0 ")
              .replace(" data_n start 0 ", " data start 0 ").replace(" swap start 0 ", " data_n start 0 "))
    cell = buffer()
    with pytest.raises(sizing.SizingError, match="lost its data"):
        sizing.ring_energy(cell, cell.chosen, sizing.Run("typical", 100, 2, "alt"), tmp_path / "ring")


# With the discharge network a ring started with both rails low takes a rail at start-up and keeps
# it, and at this point that rail is the one expected, so the check finds no lost data.
@pytest.mark.xfail(raises=pytest.fail.Exception, strict=True,
                   reason="an unstarted ring of pfal_buf_1 picks up the expected data by itself")
def test_ring_that_loses_its_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    ring_with(monkeypatch, lambda deck: deck.replace("Sstart_y ", "* Sstart_y ").replace("Sstart_y_n ", "* Sstart_y_n "))
    cell = buffer()
    with pytest.raises(sizing.SizingError, match="lost its data"):
        sizing.ring_energy(cell, cell.chosen, sizing.Run("typical", 100, 2, "alt"), tmp_path / "ring")


def test_ring_takes_one_receiver():
    cell = buffer()
    with pytest.raises(sizing.SizingError, match="one receiver"):
        sizing.ring_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt", fanout=2))


def test_ring_takes_one_output_pair():
    cell = sized("pfal_ha_1")
    with pytest.raises(sizing.SizingError, match="one output pair"):
        sizing.ring_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt"))


def test_ring_counts_the_held_sources():
    cell = sized("pfal_nand2_1")
    deck, _ = sizing.ring_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt"))
    assert "- v(held3)*i(Vheld3)" in deck
    assert "Xs1 s0_y s0_y_n held1 0 pc1 s1_y s1_y_n vdd 0 pfal_nand2_1" in deck


def test_sweep_table_marks_the_pick(tmp_path):
    cell = buffer()
    rows = [
        swept((2.0, 1.0, 1.5), 0.9, 0.3, 0.46),
        swept((0.5, 0.15, 0.15), 0.4, 0.2, 0.59, "slow: stage 1 wave 1: low | forced: stage 3 wave 4: low"),
    ]
    path = tmp_path / "sweep.rst"
    sizing.write_table(rows, path, cell)
    text = path.read_text()
    assert text.startswith(".. generated by glace/sizing.py")
    assert "     - 0.600\n     - 1.200\n     - 0.600\n     - 0.460\n     - chosen" in text
    assert "refused (slow, forced)" in text


@pytest.mark.parametrize("name", SIZED + list(latch_sizing.LATCHES))
def test_chosen_widths_are_the_sweeps_pick(name):
    cell, sweep_format = studied(name)
    rows = sizing.read_rows(ROOT / "doc" / "sizing" / f"{name}_sweep.csv", cell, sweep_format)
    assert sizing.all_sizings(cell) == [entry["widths"] for entry in rows]
    assert sizing.pick(rows, sweep_format)["widths"] == cell.chosen


@pytest.mark.parametrize("name", SIZED + list(latch_sizing.LATCHES))
def test_schematic_matches_the_chosen_sizing_of_every_cell(name):
    """Each cell's own schematic is its parameterised one at the chosen widths, device by device."""
    cell, _ = studied(name)
    assert cell.chosen, f"{name} has no chosen widths"
    chosen = {}
    for _, line in spice.lines(sizing.subckt_text(cell)):
        words = line.split()
        if words[0].upper().startswith("XM"):
            fields = dict(word.split("=") for word in words[6:])
            chosen[words[0]] = (words[1:6], cell.chosen[fields.pop("w").strip("{}")], fields)
    drawn_devices = {}
    schematic = ROOT / "cells" / name / f"{name}.spice"
    for _, line in spice.lines(schematic.read_text()):
        words = line.split()
        if words[0].upper().startswith("XM"):
            fields = dict(word.split("=") for word in words[6:])
            drawn_devices[words[0]] = (words[1:6], sizing.parse_um(fields.pop("w"), "schematic"), fields)
    assert drawn_devices == chosen
    assert spice.ports(schematic, name) == list(cell.ports)


# the counter's logic cells in their chains

def test_chains_follow_the_counter():
    names = {name: [stage.name for stage, _ in sizing.chain_of(sized(name), sized(name).chosen)] for name in SIZED}
    assert names["pfal_buf_1"] == ["pfal_buf_1"] * 6
    assert names["pfal_nand2_1"] == ["pfal_buf_1", "pfal_buf_1", "pfal_nand2_1", "pfal_buf_1", "pfal_buf_1", "pfal_buf_1"]
    assert names["pfal_ha_1"] == ["pfal_buf_1", "pfal_buf_1", "pfal_ha_1", "pfal_nand2_1", "pfal_buf_1", "pfal_buf_1"]
    assert names["cmos2pfal_1"] == ["cmos2pfal_1"] * 3 + ["pfal_ha_1", "pfal_nand2_1", "pfal_buf_1"]


def test_chain_puts_the_widths_under_test_on_the_dut_only():
    cell = sized("pfal_ha_1")
    trial = {key: 9.0 for key in cell.parameters}
    stages = sizing.chain_of(cell, trial)
    assert stages[sizing.DUT] == (cell, trial)
    assert stages[sizing.DUT + 1][1] == sized("pfal_nand2_1").chosen


def test_neighbour_without_chosen_widths_fails(tmp_path):
    benches = copy_benches(tmp_path)
    text = (benches / "pfal_nand2_1.toml").read_text()
    (benches / "pfal_nand2_1.toml").write_text(text[:text.index("[chosen]")])
    cell = sized("pfal_ha_1", tmp_path)
    with pytest.raises(sizing.SizingError, match="pfal_nand2_1 has no chosen widths"):
        sizing.chain_of(cell, cell.chosen, tmp_path)


def test_missing_neighbour_fails(tmp_path):
    benches = copy_benches(tmp_path)
    (benches / "pfal_nand2_1.toml").unlink()
    cell = sized("pfal_ha_1", tmp_path)
    with pytest.raises(sizing.SizingError, match="no sizing configuration"):
        sizing.chain_of(cell, cell.chosen, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("other_inverting = { CO = false }\n", "", "other_inverting must give true or false for each of the other outputs"),
    ("other_inverting = { CO = false }", "other_inverting = { CO = false, S = true }", "and nothing else"),
    ("other_inverting = { CO = false }", 'other_inverting = { CO = "no" }', "true or false"),
    ('held = { B = "high" }', 'held = { B = "up" }', "held input B must be"),
])
def test_bad_half_adder_configuration(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(edited(tmp_path, "pfal_ha_1", old, new), tmp_path)


def test_half_adder_outputs_and_senses():
    cell = sized("pfal_ha_1")
    assert cell.other_outputs() == [("CO", "CO_N")]
    assert cell.judged_outputs() == [("S", "S_N", True), ("CO", "CO_N", False)]
    stages = sizing.chain_of(cell, cell.chosen)
    bits = sizing.output_bits("alt", stages)
    chained = sizing.chain_bits("alt", stages)
    # with B held high, S = !A and CO = A, where A is the bit of the stage before
    assert bits[(sizing.DUT, "CO")] == chained[sizing.DUT - 1]
    assert bits[(sizing.DUT, "S")] == [1 - bit for bit in chained[sizing.DUT - 1]]
    assert bits[(sizing.DUT + 1, "Y")] == [1 - bit for bit in chained[sizing.DUT]]


def test_half_adder_deck():
    cell = sized("pfal_ha_1")
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("slow", 100, 10, "alt", force=0.8))
    lines = deck.splitlines()
    assert sum(line.startswith(".subckt") for line in lines) == 3
    assert sum(line.startswith("Vforce ") for line in lines) == 1
    switches = sorted(line.split()[1] for line in lines if line.startswith("Sforce_"))
    assert switches == ["s2_co", "s2_co_n", "s2_s", "s2_s_n"]
    # in a check the carry carries max_capacitance alone
    assert not [line for line in lines if line.startswith("Xs") and "_co_fo" in line.split()[0]]
    assert "Cs2_co s2_co 0 10f" in lines and "Cs2_co_n s2_co_n 0 10f" in lines
    # in an energy run it has its fanout, at the DUT only, and 2 fF of wire
    energy = sizing.chain_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt", fanout=1)).splitlines()
    dummies = [line.split()[0] for line in energy if line.startswith("Xs") and "_co_fo" in line.split()[0]]
    assert dummies == ["Xs2_co_fo0"]
    assert "Cs2_co s2_co 0 2f" in energy
    dut = next(line for line in lines if line.startswith("Xs2 "))
    # B is held high by the trapezoid of the phase before, B_N at 0 V, both through probes
    assert dut.split()[1:7] == ["probe_in0", "probe_in1", "probe_held_b", "probe_held_b_n", "s2_co", "s2_co_n"]
    assert "Vprobe_held_b held2 probe_held_b 0" in lines and "Vprobe_held_b_n 0 probe_held_b_n 0" in lines
    assert "+ v(probe_held_b)*i(Vprobe_held_b) + v(probe_held_b_n)*i(Vprobe_held_b_n)" in deck
    assert "v(s2_co) v(s2_co_n)" in deck


def test_nand2_deck_holds_b_high():
    cell = sized("pfal_nand2_1")
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "const", fanout=2))
    dut = next(line for line in deck.splitlines() if line.startswith("Xs2 ")).split()
    assert dut[1:8] == ["probe_in0", "probe_in1", "probe_held_b", "probe_held_b_n", "pc_dut", "s2_y", "s2_y_n"]
    assert "Vheld2 held2 0 pulse(0 1.2 2.500000e-08 " in deck
    receivers = [next(word for word in line.split() if word.startswith("pfal_"))
                 for line in deck.splitlines() if line.startswith("Xs2_y_fo")]
    assert receivers == ["pfal_buf_1"]


def half_adder_runs(residue=0.45, slow_edits=(), forced_edits=()):
    cell = sized("pfal_ha_1")
    stages = sizing.chain_of(cell, cell.chosen)
    cap = cell.max_capacitance_ff
    runs = [
        result(cell, sizing.Run("slow", 100, cap, "alt"), residue=residue, edits=slow_edits, stages=stages),
        result(cell, sizing.Run("typical", 10, cap, "alt"), residue=residue, stages=stages),
        *(result(cell, sizing.Run("cold", mhz, load, "alt"), residue=residue, stages=stages)
          for mhz, load in ((100, cap), (10, 1))),
    ]
    worst = max(residue.values()) if isinstance(residue, dict) else residue
    forced = result(cell, sizing.Run("slow", 100, cap, "alt", force=worst + sizing.FORCE_MARGIN), residue=residue,
                    edits=forced_edits, stages=stages)
    return sizing.judge(cell, cell.chosen, runs, forced, stages)


def test_drawn_half_adder_chain_passes():
    verdict = half_adder_runs()
    assert verdict.allowed, verdict.reason()


# wave 6 holds a 1 on the DUT's carry, whose high rail is CO
@pytest.mark.parametrize("rail, level, allowed", [
    (1, 0.9 * 1.08 - 0.003, False),
    (1, 0.9 * 1.08 + 0.003, True),
    (0, 0.45 + 0.003, False),
    (0, 0.45 - 0.003, True),
])
def test_forced_carry_either_side_of_its_margin(rail, level, allowed):
    cell = sized("pfal_ha_1")
    stages = sizing.chain_of(cell, cell.chosen)
    assert sizing.output_bits("alt", stages)[(sizing.DUT, "CO")][6] == 1
    verdict = half_adder_runs(forced_edits=[(sizing.DUT, 6, rail, level, "CO")])
    assert verdict.allowed is allowed
    if not allowed:
        assert verdict.reason().startswith("forced: stage 3 wave 6: v(s2_co")


def test_carry_of_a_receiving_stage_is_not_judged_but_the_nand2_is():
    verdict = half_adder_runs(slow_edits=[(sizing.DUT + 1, 5, 1, 0.5, "Y"), (sizing.DUT + 1, 5, 0, 0.5, "Y")])
    assert not verdict.allowed
    assert verdict.reason().startswith("slow: stage 4 wave 5: v(s3_y")


@pytest.mark.parametrize("sum_residue, carry_residue", [(0.52, 0.47), (0.47, 0.52)])
def test_worst_residue_over_outputs_in_both_orders(sum_residue, carry_residue):
    verdict = half_adder_runs(residue={"S": sum_residue, "CO": carry_residue, "Y": 0.3})
    assert verdict.residue == pytest.approx(0.52)


def test_sweep_skips_the_energy_of_refused_sizings(tmp_path):
    cell = buffer()
    rows = [
        {"widths": dict(cell.chosen), "e10_const": 1.0, "e10_alt": 0.5, "e100_const": 2.0, "e100_alt": 1.5,
         "residue": 0.46, "allowed": True, "reason": ""},
        {"widths": {**cell.chosen, "w_function": 0.5}, "e10_const": float("nan"), "e10_alt": float("nan"),
         "e100_const": float("nan"), "e100_alt": float("nan"), "residue": 0.5, "allowed": False,
         "reason": "forced: stage 3 wave 4: v(s2_y) fell to 0.100 V in hold"},
    ]
    path = tmp_path / "sweep.csv"
    sizing.write_rows(rows, path, cell)
    back = sizing.read_rows(path, cell)
    assert np.isnan(back[1]["e10_const"]) and sizing.pick(back)["widths"] == cell.chosen
    sizing.write_table(back, tmp_path / "sweep.rst", cell)
    assert "     - not run\n" in (tmp_path / "sweep.rst").read_text()
    back[0]["allowed"] = False
    back[1]["allowed"] = True
    with pytest.raises(sizing.SizingError, match="has no figure e10_const"):
        sizing.pick(back)


def test_held_input_follows_the_phase_before():
    assert sizing.held_pulse(2, 1e-7, 1.2) == sizing.pulse(1, 1e-7, 1.2)
    # on phase 0 the trapezoid of phase 3 is high from the start, as if it had run before 0
    assert sizing.held_pulse(0, 1e-7, 1.2) == "pulse(1.2 0 2.500000e-08 2.500000e-08 2.500000e-08 2.500000e-08 1.000000e-07)"


# a cell with a static CMOS input

def converter():
    return sized("cmos2pfal_1")


@pytest.mark.parametrize("old, new, message", [
    ('input = ["A"]', 'input = ["A", "Y"]', "one pin for a cmos driver"),
    ('driver = "cmos"', 'driver = "pfal_buf_1"', "a rail pair otherwise"),
])
def test_converter_input_matches_its_driver(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(edited(tmp_path, "cmos2pfal_1", old, new), tmp_path)


def test_cmos_input_changes_in_the_middle_of_wait():
    period, vdd = 1e-7, 1.2
    points = sizing.cmos_points([1, 0, 0, 1], 2, period, vdd)
    # pc2 waits from T/4 to T/2 of each cycle
    assert points == [
        (0.0, 1.2),
        (period + 3 * period / 8, 1.2), (period + 3 * period / 8 + sizing.CMOS_EDGE, 0.0),
        (3 * period + 3 * period / 8, 0.0), (3 * period + 3 * period / 8 + sizing.CMOS_EDGE, 1.2),
    ]


def test_rise_window_covers_rising_edges_only():
    period = 1e-7
    window = sizing.rise_window([1, 0, 0, 1, 0, 1], 2, period)
    starts = [time for time, value in window if value == 1.0][::2]
    assert starts == pytest.approx([3 * period + 3 * period / 8, 5 * period + 3 * period / 8])


def test_converter_stages_hold_the_data():
    cell = converter()
    stages = sizing.chain_of(cell, cell.chosen)
    bits = sizing.chain_bits("alt", stages)
    assert bits[0] == bits[1] == bits[2] == sizing.data_bits("alt")
    assert sizing.output_bits("alt", stages)[(sizing.DUT, "Y")] == sizing.data_bits("alt")


def test_converter_deck():
    cell = converter()
    deck = sizing.chain_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt", fanout=2))
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip() and not line.startswith("*")}
    # the DUT takes A through the probe, and copies before it take their own sources
    assert lines["Xs2"].split()[1:3] == ["probe_in0", "pc_dut"]
    assert lines["Xs0"].split()[1] == "cmos0" and lines["Xs1"].split()[1] == "cmos1"
    assert lines["Vprobe_in0"].split()[1:3] == ["cmos2", "probe_in0"]
    # receivers are half adders, also behind the copies
    for name in ("Xs0_y_fo0", "Xs1_y_fo0", "Xs2_y_fo0", "Xs3"):
        assert " pfal_ha_1 " in lines[name]
    assert "Xs2_y_fo1" not in lines
    assert "+ 1.2*i(Vprobe_in0)*v(rise)" in lines["Bpins"]
    assert "v(probe_in0)*i(Vprobe_in0)" not in lines["Bpins"]


def test_ring_refuses_a_cmos_input():
    cell = converter()
    with pytest.raises(sizing.SizingError, match="CMOS input cannot be a ring"):
        sizing.ring_deck(cell, cell.chosen, sizing.Run("typical", 10, 2, "alt"))


def test_driver_share_of_a_capacitor(tmp_path, monkeypatch):
    """The window charges a CMOS driver C V^2 for each rise of a 10 fF pin, and nothing for a fall."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    period, vdd = 1e-7, 1.2
    bits = [0, 1, 0, 1, 1, 0]
    deck = "\n".join([
        "* driver share",
        f"Vcmos cmos 0 {sizing.pwl(sizing.cmos_points(bits, 2, period, vdd))}",
        f"Vrise rise 0 {sizing.pwl(sizing.rise_window(bits, 2, period))}",
        "Vprobe cmos pin 0",
        "Rdriver pin load 1k",
        "Cload load 0 10f",
        f"Bshare 0 share i = {vdd:g}*i(Vprobe)*v(rise)",
        "Cshare share 0 1",
        ".ic v(share)=0",
        ".control",
        f"tran 10p {len(bits) * period:.6e}",
        f"meas tran share find v(share) at={len(bits) * period - 1e-9:.6e}",
        ".endc",
        ".end",
    ])
    share = ngspice.run(deck, tmp_path / "run", ["share"])["share"]
    assert share == pytest.approx(2 * 10e-15 * vdd ** 2, rel=0.02)


def converter_rule(dut_residue, receiver_residue, slow_edits=(), cell=None):
    """Drawn rule runs of a chain whose DUT and receiver leave the given residues."""
    cell = cell or converter()
    stages = sizing.chain_of(cell, cell.chosen)
    residues = {sizing.DUT: dut_residue, sizing.DUT + 1: receiver_residue}
    cap = cell.max_capacitance_ff

    def one(run, edits=()):
        waves = drawn(cell, run.pattern, run, edits=edits, stages=stages, stage_residues=residues)
        return sizing.Result(run, 0.0, 0.0, waves)

    runs = [one(sizing.Run("slow", 100, cap, "alt"), slow_edits), one(sizing.Run("typical", 10, cap, "alt")),
            one(sizing.Run("slow", 100, 2, "alt")), one(sizing.Run("cold", 100, cap, "alt")),
            one(sizing.Run("cold", 10, 1, "alt"))]
    forced = one(sizing.Run("slow", 100, cap, "alt", force=dut_residue + sizing.FORCE_MARGIN))
    return sizing.judge(cell, cell.chosen, runs, forced, stages)


# wave 6 holds a 1 on the DUT, so Y_N is its low rail
@pytest.mark.parametrize("level, allowed", [(0.45 - 0.003, True), (0.45 + 0.003, False)])
def test_converter_low_rail_against_its_receivers_residue(level, allowed):
    verdict = converter_rule(0.01, 0.45, slow_edits=[(sizing.DUT, 6, 0, level)])
    assert verdict.residue == pytest.approx(0.01)
    assert verdict.limit == pytest.approx(0.45)
    assert verdict.allowed is allowed


def test_converter_limit_is_the_receivers_in_both_orders():
    assert converter_rule(0.01, 0.45).limit == pytest.approx(0.45)
    assert converter_rule(0.45, 0.30).limit == pytest.approx(0.30)
    assert converter_rule(0.45, 0.30).residue == pytest.approx(0.45)


def test_pfal_limit_stays_the_duts_residue():
    cell = sized("pfal_nand2_1")
    verdict = converter_rule(0.45, 0.30, cell=cell)
    assert verdict.limit == pytest.approx(0.45)
    verdict = converter_rule(0.30, 0.45, cell=cell)
    assert verdict.limit == pytest.approx(0.30)


def test_buffer_without_its_discharge_network_fails_the_cold_check(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    config = variant(tmp_path, schematic=CASES / "pfal_buf_1_undischarged.spice",
                     replace=[("w_discharge = [0.3, 0.5, 0.75]\n", ""), ("w_discharge = 0.3\n", "")])
    cell = sizing.load(config, tmp_path)
    stages = sizing.stage_cells(cell, cell.chosen)
    run = sizing.Run("cold", 100, cell.max_capacitance_ff, "alt")
    result = sizing.simulate(cell, cell.chosen, run, tmp_path / "cold", stages=stages)
    failures = sizing.hold_failures(result.waves, stages, "alt", 1e-8, 1.08, 0.45)
    assert failures and failures[0].startswith("stage 1 wave 1:")
