import itertools
from pathlib import Path

import numpy as np
import pytest

from glace import crossings, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
COLD = crossings.by_tag("ss_1p08V_m40C_100MHz_max")


def duts():
    return crossings.load()


def trapezoid(times, offset, period, vdd):
    local = np.mod(times - offset * period / 4, period) / (period / 4)
    return vdd * np.select([local < 1, local < 2, local < 3], [local, 1.0, 3.0 - local], 0.0)


def ideal(dut, crossing, residues=None, edits=(), q_edits=()):
    """Rails of every stage as a working path leaves them, and Q of a latch.

    residues maps a stage's index to the level its high rail keeps from the end of recover until
    the next evaluate (0.45 V by default). edits are (stage, wave, "high" or "low", level): that rail
    of that stage sits at level through the hold of that wave. q_edits are (wave, level) of Q.
    """
    period, vdd = crossing.period, crossing.vdd
    stop = crossings.stop_time(dut, crossing)
    times = np.linspace(0, stop, int(round(stop / period)) * 400 + 1)
    waves = {"time": times}
    for index, stage in enumerate(crossings.stages(dut)):
        residue = (residues or {}).get(index, 0.45)
        pc = trapezoid(times, stage.offset, period, vdd)
        rails = {1: np.zeros_like(times), 0: np.zeros_like(times)}
        for wave, bit in enumerate(stage.bits):
            start = wave * period + stage.offset * period / 4
            live = (times >= start) & (times < start + period / 2)
            rails[bit][live] = pc[live]
            falling = (times >= start + period / 2) & (times < start + 3 * period / 4)
            rails[bit][falling] = np.maximum(pc[falling], residue)
            waiting = (times >= start + 3 * period / 4) & (times < start + period)
            rails[bit][waiting] = residue
        for edit_stage, wave, rail, level in edits:
            if edit_stage == index:
                start = wave * period + (stage.offset + 1) * period / 4
                hold = (times >= start) & (times <= start + period / 4)
                bit = stage.bits[wave] if rail == "high" else 1 - stage.bits[wave]
                rails[bit][hold] = level
        waves[stage.high], waves[stage.low] = rails[1], rails[0]
    if dut.latch:
        bits = dut.sequence()[dut.inputs[0]]
        q = np.zeros_like(times)
        for wave, bit in enumerate(bits):
            written = times >= wave * period + crossings.STROBE_RISE * period + 100e-12
            q[written] = vdd * bit
        for wave, level in q_edits:
            start = wave * period + crossings.STROBE_FALL * period - crossings.EDGE
            q[(times >= start) & (times <= (wave + 1) * period + crossings.STROBE_RISE * period)] = level
        waves["v(q)"] = q
    return waves


# sequences

@pytest.mark.parametrize("name", ["pfal_buf_1", "pfal_nand2_1", "pfal_ha_1", "pfal2cmos_dlat_1"])
def test_sequence_takes_every_transition(name):
    dut = duts()[name]
    sequence = dut.sequence()
    words = list(zip(*(sequence[pin] for pin in dut.inputs)))
    judged = words[crossings.FIRST_JUDGED - 1:]
    steps = set(zip(judged, judged[1:]))
    assert steps == set(itertools.product(set(words), repeat=2))
    assert len(set(words)) == 2 ** len(dut.inputs)


def test_de_bruijn():
    assert crossings.de_bruijn(2, 3) == [0, 0, 0, 1, 0, 1, 1, 1]
    order = crossings.de_bruijn(4, 2)
    cyclic = order + order[:1]
    assert len(order) == 16 and len(set(zip(cyclic, cyclic[1:]))) == 16


def test_functions():
    found = duts()
    assert [found["pfal_nand2_1"].value("Y", {"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2)] \
        == [1, 1, 1, 0]
    half_adder = found["pfal_ha_1"]
    assert [(half_adder.value("S", {"A": a, "B": b}), half_adder.value("CO", {"A": a, "B": b}))
            for a, b in itertools.product((0, 1), repeat=2)] == [(0, 0), (1, 0), (1, 0), (0, 1)]


# configuration

def test_configuration():
    found = duts()
    assert sorted(found) == ["pfal2cmos_dlat_1", "pfal_buf_1", "pfal_ha_1", "pfal_nand2_1"]
    assert all(dut.max_capacitance_ff == 10 for dut in found.values())
    assert all(COLD in dut.ci for dut in found.values())
    assert found["pfal2cmos_dlat_1"].latch and not found["pfal_buf_1"].latch


def test_matrix():
    tags = [crossing.tag() for crossing in crossings.matrix()]
    assert len(tags) == len(set(tags)) == 3 * 3 * 3 * 2 * 2
    assert "tt_1p20V_25C_10MHz_1fF" in tags and "ff_1p32V_m40C_100MHz_max" in tags
    with pytest.raises(crossings.CrossingError, match="no crossing is named"):
        crossings.by_tag("ss_1p08V_m40C_50MHz_max")


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "no crossing configuration"),
    ("garbled.toml", "garbled.toml"),
    ("no_dut.toml", r"holds \[\[dut\]\] tables and nothing else"),
    ("unknown_key.toml", "unknown drive"),
    ("foreign_name.toml", "must be written in the inputs A, B"),
    ("call.toml", "holds more than inputs"),
    ("latch_function.toml", "Q follows it"),
    ("unknown_crossing.toml", "no crossing is named nokit"),
    ("three_inputs.toml", "one or two input pairs"),
])
def test_bad_configuration(name, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.load(CASES / name)


# judging

@pytest.mark.parametrize("name", ["pfal_buf_1", "pfal_nand2_1", "pfal_ha_1", "pfal2cmos_dlat_1"])
def test_ideal_path_passes(name):
    dut = duts()[name]
    judgement = crossings.judge(ideal(dut, COLD), dut, COLD)
    assert judgement.passed, judgement.failures
    assert judgement.wrong_cycles == 0
    assert judgement.residue == pytest.approx(0.45)


# stage 2 is the cell under test of a NAND2's path, after the pair A and the pair B
@pytest.mark.parametrize("rail, level, passes", [
    ("high", 0.9 * 1.08 - 0.003, False),
    ("high", 0.9 * 1.08 + 0.003, True),
    ("low", 0.1 * 1.08 + 0.003, False),
    ("low", 0.1 * 1.08 - 0.003, True),
])
@pytest.mark.parametrize("stage", [0, 3, 4])
def test_levels_either_side_of_the_limits(rail, level, passes, stage):
    dut = duts()["pfal_nand2_1"]
    judgement = crossings.judge(ideal(dut, COLD, edits=[(stage, 7, rail, level)]), dut, COLD)
    assert judgement.passed is passes
    if not passes:
        name = crossings.stages(dut)[stage].name
        assert judgement.failures == [f"{name} wave 7: " + judgement.failures[0].split(": ", 1)[1]]
        assert ("fell to" if rail == "high" else "rose to") in judgement.failures[0]
        assert (judgement.lowest_high if rail == "high" else judgement.highest_low) == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("residues", [{1: 0.52, 4: 0.47}, {1: 0.47, 4: 0.52}])
def test_residue_is_the_worst_in_both_orders(residues):
    dut = duts()["pfal_nand2_1"]
    judgement = crossings.judge(ideal(dut, COLD, residues={0: 0.3, 2: 0.3, **residues}), dut, COLD)
    assert judgement.residue == pytest.approx(0.52)
    assert judgement.passed


def test_converter_residue_is_not_counted():
    dut = duts()["pfal_buf_1"]
    judgement = crossings.judge(ideal(dut, COLD, residues={0: 0.60, 1: 0.40, 2: 0.42}), dut, COLD)
    assert judgement.residue == pytest.approx(0.42)


def test_low_rail_at_half_the_residue_fails():
    dut = duts()["pfal_buf_1"]
    judgement = crossings.judge(ideal(dut, COLD, edits=[(2, 5, "low", 0.25)]), dut, COLD)
    assert judgement.failures == ["pfal_buf_1 Y wave 5: v(o_y) rose to 0.250 V in hold"]


def test_wrong_cycle_is_counted():
    dut = duts()["pfal_buf_1"]
    judgement = crossings.judge(ideal(dut, COLD, edits=[(2, 4, "high", 0.3), (2, 4, "low", 0.5)]), dut, COLD)
    assert judgement.wrong_cycles == 1
    assert len(judgement.failures) == 2


def test_swapped_sense_fails_every_hold_of_the_cell():
    dut = duts()["pfal_buf_1"]
    waves = ideal(dut, COLD)
    swapped = crossings.Dut(dut.cell, dut.inputs, {"Y": "not A"}, dut.max_capacitance_ff)
    judgement = crossings.judge(waves, swapped, COLD)
    judged = len(dut.sequence()["A"]) - crossings.FIRST_JUDGED
    assert judgement.wrong_cycles == judged
    assert len([failure for failure in judgement.failures if failure.startswith("pfal_buf_1 Y")]) == 2 * judged


@pytest.mark.parametrize("bit, level, passes", [
    (1, 0.9 * 1.08 - 0.003, False),
    (1, 0.9 * 1.08 + 0.003, True),
    (0, 0.1 * 1.08 + 0.003, False),
    (0, 0.1 * 1.08 - 0.003, True),
])
def test_latch_output_either_side_of_its_bands(bit, level, passes):
    dut = duts()["pfal2cmos_dlat_1"]
    wave = dut.sequence()["D"].index(bit, 2)
    judgement = crossings.judge(ideal(dut, COLD, q_edits=[(wave, level)]), dut, COLD)
    assert judgement.passed is passes
    if not passes:
        assert judgement.failures[0].startswith(f"pfal2cmos_dlat_1 Q wave {wave}:")


def test_missing_rail_fails():
    dut = duts()["pfal_buf_1"]
    waves = ideal(dut, COLD)
    del waves["v(o_y_n)"]
    with pytest.raises(crossings.CrossingError, match=r"lacks v\(o_y_n\)"):
        crossings.judge(waves, dut, COLD)


def test_short_run_fails():
    dut = duts()["pfal_buf_1"]
    waves = ideal(dut, COLD)
    keep = waves["time"] < 0.8 * waves["time"][-1]
    with pytest.raises(crossings.CrossingError, match="the run ends at"):
        crossings.judge({name: vector[keep] for name, vector in waves.items()}, dut, COLD)


# decks

def test_deck():
    dut = duts()["pfal_nand2_1"]
    cells = crossings.netlists(dut, schematic=True)
    text = crossings.deck(dut, COLD, cells, crossings.kit_driver())
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp -40" in lines
    assert "Rpc2 pcs2 pc2 50" in lines and "Vvdd vdd 0 1.08" in lines
    assert text.count(".subckt sg13g2_buf_1 ") == 1
    assert "Xdriver_a cmos_a source_a vdd 0 sg13g2_buf_1" in lines
    assert "Xconverter_b cmos_b pc0 c_b c_b_n vdd 0 cmos2pfal_1" in lines
    assert "Xbuffer_b c_b c_b_n pc1 b_b b_b_n vdd 0 pfal_buf_1" in lines
    assert "Xdut b_a b_a_n b_b b_b_n pc2 o_y o_y_n vdd 0 pfal_nand2_1" in lines
    assert "Co_y o_y 0 10f" in lines and "Cb_a b_a 0 2f" in lines
    light = crossings.deck(dut, crossings.by_tag("ss_1p08V_m40C_10MHz_1fF"), cells, crossings.kit_driver())
    assert "Co_y_n o_y_n 0 1f" in light.splitlines()


def test_latch_deck():
    dut = duts()["pfal2cmos_dlat_1"]
    text = crossings.deck(dut, COLD, crossings.netlists(dut, schematic=True), crossings.kit_driver())
    lines = text.splitlines()
    assert "Xconverter_d cmos_d pc3 c_d c_d_n vdd 0 cmos2pfal_1" in lines
    assert "Xdut b_d b_d_n en q vdd 0 pfal2cmos_dlat_1" in lines
    assert "Ven en 0 pulse(0 1.08 3.125000e-09 5.000000e-11 5.000000e-11 1.150000e-09 1.000000e-08)" in lines
    assert "Cq q 0 10f" in lines


def test_cmos_source_changes_in_the_middle_of_wait():
    points = crossings.cmos_points([0, 1, 1, 0], -1.25e-9, 1e-8, 1.2)
    assert points == ("pwl(0.000000e+00 0 8.750000e-09 0 8.800000e-09 1.2 2.875000e-08 1.2 "
                      "2.880000e-08 0)")


def test_extracted_netlists_must_be_built(tmp_path):
    with pytest.raises(crossings.CrossingError, match="run make extracted"):
        crossings.netlists(duts()["pfal_buf_1"], schematic=False, root=tmp_path)


def test_kit_netlist_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(crossings.CrossingError, match="no kit netlist"):
        crossings.kit_driver()


# pending rows

def verdicts(failing):
    def run_all(jobs, out, schematic, jobs_count, root=crossings.ROOT):
        return [crossings.Judgement(crossing, ["x wave 1: y fell to 0.5 V in hold"] if crossing.tag() in failing
                                    else [], 0, 1.0, 0.0, 0.45) for _, crossing in jobs]
    return run_all


@pytest.mark.parametrize("failing, rows, status", [
    ([], "", 0),
    (["ss_1p08V_m40C_100MHz_max"], "plan:crossing:pfal_buf_1:ss_1p08V_m40C_100MHz_max  fails\n", 0),
    (["ss_1p08V_m40C_100MHz_max"], "", 1),
    ([], "plan:crossing:pfal_buf_1:ss_1p08V_m40C_100MHz_max  fails\n", 1),
    # a row over a crossing that did not run is not judged
    ([], "plan:crossing:pfal_buf_1:ff_1p32V_125C_100MHz_max  fails\n", 0),
])
def test_pending_rows(monkeypatch, tmp_path, capsys, failing, rows, status):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(crossings, "run_all", verdicts(failing))
    listed = tmp_path / "pending"
    listed.write_text(rows)
    assert crossings.main(["pfal_buf_1", "--pending", str(listed)]) == status
    if status and not failing:
        assert "remove the row" in capsys.readouterr().out


def test_without_pending_every_failure_fails(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(crossings, "run_all", verdicts(["ss_1p08V_125C_100MHz_max"]))
    assert crossings.main(["pfal_buf_1"]) == 1
    monkeypatch.setattr(crossings, "run_all", verdicts([]))
    assert crossings.main(["pfal_buf_1"]) == 0


def test_results_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(crossings, "run_all", verdicts(["ss_1p08V_25C_100MHz_1fF"]))
    crossings.main(["pfal_ha_1", "--schematic", "--results", str(tmp_path), "--crossing", "ss_1p08V_m40C_100MHz_max",
                    "--crossing", "ss_1p08V_25C_100MHz_1fF"])
    lines = (tmp_path / "pfal_ha_1.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python -m glace.crossings pfal_ha_1")
    assert lines[1] == crossings.fingerprint_text(crossings.netlists(duts()["pfal_ha_1"], schematic=True))
    assert lines[1].startswith("# netlists: cmos2pfal_1=") and " pfal_ha_1=" in lines[1]
    assert lines[2] == ",".join(crossings.COLUMNS)
    assert lines[3].startswith("ss_1p08V_m40C_100MHz_max,ss,1.08,-40,100,10,pass,0,0,")
    assert lines[4].startswith("ss_1p08V_25C_100MHz_1fF,ss,1.08,25,100,1,fail,1,0,")


# committed results of every crossing

def committed(tmp_path, monkeypatch, failing=(), cells=None):
    """Results of every crossing of the buffer on its schematics, written as make crossings writes them."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(crossings, "run_all", verdicts(list(failing)))
    folder = tmp_path / "committed"
    assert crossings.main(["pfal_buf_1", "--all", "--schematic", "--results", str(folder)]) == (1 if failing else 0)
    return folder / "pfal_buf_1.csv"


def test_committed_results_read_back(tmp_path, monkeypatch):
    path = committed(tmp_path, monkeypatch, failing=["ff_1p32V_125C_10MHz_1fF"])
    found = crossings.read_results(path, crossings.netlists(duts()["pfal_buf_1"], schematic=True))
    assert len(found) == 108 and sum(found.values()) == 107 and not found["ff_1p32V_125C_10MHz_1fF"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "does not begin with the line that names its generator"),
    (lambda lines: [lines[0], lines[1].replace("pfal_buf_1=", "pfal_buf_1=0")] + lines[2:], "other netlists"),
    (lambda lines: lines[:2] + [lines[2].replace("residue_v", "limit_v")] + lines[3:], "columns are not"),
    (lambda lines: lines[:4] + [lines[3]] + lines[5:], "is no new crossing"),
    (lambda lines: lines[:3] + [lines[3].replace(",pass,", ",maybe,")] + lines[4:], "is no new crossing"),
    (lambda lines: lines[:3] + [lines[3].replace("tt_1p08V", "nokit_1p08V")] + lines[4:], "is no new crossing"),
    (lambda lines: lines[:-1], "lacks 1 crossings"),
])
def test_bad_committed_results(tmp_path, monkeypatch, change, message):
    path = committed(tmp_path, monkeypatch)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.read_results(path, crossings.netlists(duts()["pfal_buf_1"], schematic=True))


def test_missing_committed_results(tmp_path):
    with pytest.raises(crossings.CrossingError, match="run make crossings"):
        crossings.read_results(tmp_path / "pfal_buf_1.csv", {})


@pytest.mark.parametrize("committed_failing, run_failing, rows, status", [
    ([], [], "", 0),
    # a committed failure needs its row, like a failure of the run
    (["ff_1p32V_125C_10MHz_1fF"], [], "plan:crossing:pfal_buf_1:ff_1p32V_125C_10MHz_1fF  fails\n", 0),
    (["ff_1p32V_125C_10MHz_1fF"], [], "", 1),
    # a row over a crossing that passes in the committed results is stale
    ([], [], "plan:crossing:pfal_buf_1:ff_1p32V_125C_10MHz_1fF  fails\n", 1),
    # a run that disagrees with the committed results fails, even where a row lists it
    ([], ["ss_1p08V_m40C_100MHz_max"], "plan:crossing:pfal_buf_1:ss_1p08V_m40C_100MHz_max  fails\n", 1),
    (["ss_1p08V_m40C_100MHz_max"], [], "plan:crossing:pfal_buf_1:ss_1p08V_m40C_100MHz_max  fails\n", 1),
])
def test_committed_results_are_judged_with_the_run(tmp_path, monkeypatch, capsys, committed_failing, run_failing, rows,
                                                   status):
    path = committed(tmp_path, monkeypatch, failing=committed_failing)
    monkeypatch.setattr(crossings, "run_all", verdicts(run_failing))
    listed = tmp_path / "pending"
    listed.write_text(rows)
    assert crossings.main(["pfal_buf_1", "--schematic", "--committed", str(path.parent), "--pending", str(listed)]) \
        == status
    printed = capsys.readouterr().out
    assert "committed results: " in printed
    if committed_failing != run_failing and (committed_failing or run_failing):
        if "ss_1p08V_m40C_100MHz_max" in committed_failing + run_failing:
            assert "but the committed result says otherwise" in printed


def test_unknown_cell(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    assert crossings.main(["pfal_nor2_1"]) == 1
    assert "pfal_nor2_1 is not in" in capsys.readouterr().err


# simulations

def simulate(tmp_path, cells, crossing, dut=None):
    dut = dut or duts()["pfal_buf_1"]
    crossings.simulate(dut, crossing, tmp_path / crossing.tag(), cells, crossings.kit_driver())
    return sizing.read_waves(tmp_path / crossing.tag() / "waves.txt")


def test_buffer_path_passes_and_its_sense_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    dut = duts()["pfal_buf_1"]
    crossing = crossings.by_tag("tt_1p20V_25C_100MHz_max")
    waves = simulate(tmp_path, crossings.netlists(dut, schematic=True), crossing)
    judgement = crossings.judge(waves, dut, crossing)
    assert judgement.passed, judgement.failures
    swapped = crossings.Dut(dut.cell, dut.inputs, {"Y": "not A"}, dut.max_capacitance_ff)
    judged = len(dut.sequence()["A"]) - crossings.FIRST_JUDGED
    assert crossings.judge(waves, swapped, crossing).wrong_cycles == judged


# the cells before their discharge network, each of which the cold crossing must fail; the NAND2
# and the half adder are driven by the mended buffer
@pytest.mark.parametrize("name", ["pfal_buf_1", "pfal_nand2_1", "pfal_ha_1"])
def test_cell_without_its_discharge_network_fails_cold(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    dut = duts()[name]
    cells = {**crossings.netlists(dut, schematic=True), name: CASES / f"{name}_undischarged.spice"}
    judgement = crossings.judge(simulate(tmp_path, cells, COLD, dut), dut, COLD)
    assert not judgement.passed
    assert any(failure.startswith(name) for failure in judgement.failures)


def test_ci_runs_the_listed_crossings_against_the_pending_list():
    import subprocess

    dry = subprocess.run(["make", "-n", "test"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "-m glace.crossings --jobs" in dry and "--pending signoff/pending" in dry
    assert "--all" not in next(line for line in dry.splitlines() if "-m glace.crossings" in line)
