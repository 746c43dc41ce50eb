import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from glace import latch_sizing as latch, ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "sizing" / "pfal2cmos_dlat_1.toml"
SLOW = latch.Run("slow", 100, 10, "alt")
TYPICAL = latch.Run("typical", 10, 10, "alt")
# wave 6 writes a 1 and wave 7 a 0 with alternating data
ONE, ZERO = 6, 7


def cell():
    return latch.load(CONFIG)


def variant(tmp_path, old, new):
    benches = tmp_path / "benches" / "sizing"
    shutil.copytree(ROOT / "benches" / "sizing", benches)
    path = benches / "pfal2cmos_dlat_1.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# configuration

def test_configuration():
    found = cell()
    assert found.ports == ("D", "D_N", "EN", "Q", "VDD", "VSS")
    assert found.input == ("D", "D_N") and found.strobe == "EN" and found.output == "Q"
    assert min(min(values) for values in found.widths.values()) == latch.MIN_WIDTH
    assert sorted(found.chosen) == sorted(found.parameters)


def test_missing_configuration(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing configuration"):
        latch.load(tmp_path / "absent.toml")


def test_garbled_configuration(tmp_path):
    path = variant(tmp_path, 'strobe = "EN"', 'strobe = "EN')
    with pytest.raises(sizing.SizingError, match="pfal2cmos_dlat_1.toml"):
        latch.load(path, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("w_latch_n = [0.3, 0.5]", "w_latch_n = [0.29, 0.5]", "at least 0.3 um"),
    ("w_write = 0.5", "w_write = 0.29", "at least 0.3 um"),
    ("w_latch_n = [0.3, 0.5]", 'w_latch_n = ["0.3", 0.5]', "list of numbers"),
    ("w_out_n = [", "w_out = [", "differ from the parameters"),
    ('strobe = "EN"', 'strobe = "E"', "E is not a port"),
    ('driver = "pfal_buf_1"', 'drover = "pfal_buf_1"', "missing driver"),
    ("max_capacitance_ff = 10", "max_capacitance_ff = 10\nspeed = 3", "unknown key speed"),
])
def test_bad_configuration(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        latch.load(variant(tmp_path, old, new), tmp_path)


def test_least_width_is_allowed(tmp_path):
    found = latch.load(variant(tmp_path, "w_latch_n = [0.3, 0.5]", "w_latch_n = [0.3]"), tmp_path)
    assert found.widths["w_latch_n"] == [0.3]


@pytest.mark.parametrize("text", [
    "w_latch_p=0.3",
    "w_latch_p=x,w_latch_n=0.3,w_write=0.5,w_enable=0.5,w_out_p=0.3,w_out_n=0.3",
    "w_latch_p=0.3,w_latch_p=0.3,w_latch_n=0.3,w_write=0.5,w_enable=0.5,w_out_p=0.3,w_out_n=0.3",
    "w_latch_p=0.29,w_latch_n=0.3,w_write=0.5,w_enable=0.5,w_out_p=0.3,w_out_n=0.3",
])
def test_bad_given_widths(text):
    with pytest.raises(sizing.SizingError):
        latch.given_widths(text, cell())


# deck

def test_deck():
    found = cell()
    deck = latch.deck(found, found.chosen, SLOW)
    lines = deck.splitlines()
    assert ".option trtol=1 reltol=1e-4" in lines and ".lib cornerMOSlv.lib mos_ss" in lines
    # EN rises T/16 into the hold of pc0 and is low again T/16 before pc0 falls
    assert "Ven en 0 pulse(0 1.08 3.125000e-09 5.000000e-11 5.000000e-11 1.150000e-09 1.000000e-08)" in lines
    assert "Xlatch probe_d probe_d_n probe_en q vdd_latch 0 pfal2cmos_dlat_1 " in deck
    assert "Cq q 0 10f" in lines and "Cd d 0 2f" in lines and "Cd_n d_n 0 2f" in lines
    assert any(line.startswith("Xdriver data data_n pc0 d d_n vdd 0 pfal_buf_1 ") for line in lines)
    assert any(line.startswith("Xnext d d_n pc1 next next_n vdd 0 pfal_buf_1 ") for line in lines)
    assert "Blatch 0 latch i = v(vdd)*i(Vtie) + v(probe_d)*i(Vprobe_d) + v(probe_d_n)*i(Vprobe_d_n)" in lines
    assert "meas tran latch_start find v(latch) at=4.000000e-08" in lines
    assert "meas tran en4_top find v(strobe) at=4.317500e-08" in lines
    # the run lasts until the strobe after the window
    assert "tran 2.000000e-11 1.231450e-07 0 2.000000e-11" in lines
    assert not any("integ" in line for line in lines)


def test_deck_that_the_runner_refuses(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    found = cell()
    deck = latch.deck(found, found.chosen, SLOW).replace("pfal2cmos_dlat_1 w_", "no_such_latch w_")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.run(deck, tmp_path / "run", latch.measures())


# the judge, on drawn waveforms

def drawn(run, delay=400e-12, arrival=None, level=None, hold=None):
    """Q of an ideal latch: the new bit delay after each strobe starts, at 0 or VDD.

    arrival is (wave, samples after the fall of EN) at which Q takes that wave's bit instead, level
    is (wave, share of VDD) at which it then sits, and hold is (wave, share of VDD) that it visits
    halfway between the fall of EN and the next strobe.
    """
    period, vdd = run.period, run.vdd
    step = period / sizing.STEPS_PER_PERIOD
    edges = [time for wave in range(sizing.CYCLES + 1) for time in latch.strobe_times(wave, period, run.en)]
    stop = sizing.CYCLES * period + run.en[0] + step
    times = np.union1d(np.arange(0, stop, step), edges)
    bits = sizing.data_bits(run.pattern)
    q = np.zeros_like(times)
    en = np.zeros_like(times)
    for wave in range(sizing.CYCLES + 1):
        rise, top, fall, end = latch.strobe_times(wave, period, run.en)
        start = np.searchsorted(times, rise + delay)
        if arrival and arrival[0] == wave:
            start = np.searchsorted(times, fall) + arrival[1]
        value = bits[wave] * vdd
        if level and level[0] == wave:
            value = level[1] * vdd
        q[start:] = value
        en = np.maximum(en, np.interp(times, [rise, top, max(top, fall), end], [0, vdd, vdd, 0], left=0, right=0))
    if hold:
        _, _, fall, _ = latch.strobe_times(hold[0], period, run.en)
        middle = np.searchsorted(times, (fall + latch.strobe_times(hold[0] + 1, period, run.en)[0]) / 2)
        q[middle] = hold[1] * vdd
    return {"time": times, "v(q)": q, "v(probe_en)": en}


def verdict(slow=None, typical=None):
    results = {
        "slow": latch.Result(SLOW, 0.0, 0.0, 0.0, slow or drawn(SLOW)),
        "typical": latch.Result(TYPICAL, 0.0, 0.0, 0.0, typical or drawn(TYPICAL)),
    }
    return latch.judge({}, results)


def test_ideal_latch_passes():
    found = verdict()
    assert found.allowed, found.reason()
    assert found.delays["slow"] == pytest.approx(400e-12, abs=20e-12)
    assert found.levels["slow"] == (pytest.approx(1.08), pytest.approx(0.0))


@pytest.mark.parametrize("wave, share, allowed", [
    (ONE, 0.89, False), (ONE, 0.90, True), (ZERO, 0.11, False), (ZERO, 0.10, True),
])
def test_level_either_side_of_its_limit(wave, share, allowed):
    found = verdict(slow=drawn(SLOW, level=(wave, share)))
    assert found.allowed is allowed
    if not allowed:
        assert found.reason().startswith(f"slow: wave {wave}: Q has not reached")


@pytest.mark.parametrize("samples, allowed", [(0, True), (1, False)])
def test_arrival_at_the_fall_of_en(samples, allowed):
    found = verdict(slow=drawn(SLOW, arrival=(ONE, samples)))
    assert found.allowed is allowed
    if allowed:
        assert found.delays["slow"] == pytest.approx(latch.STROBE_FALL * SLOW.period - latch.EDGE
                                                     - latch.STROBE_RISE * SLOW.period, rel=0.02)
    else:
        assert math.isinf(found.delays["slow"])
        assert found.reason() == "slow: wave 6: Q has not reached 0.972 V when EN falls"


@pytest.mark.parametrize("wave, share, allowed, message", [
    (ONE, 0.85, False, "Q fell to 1.020 V in hold"),
    (ONE, 0.91, True, ""),
    (ZERO, 0.12, False, "Q rose to 0.144 V in hold"),
    (ZERO, 0.09, True, ""),
])
def test_droop_in_hold(wave, share, allowed, message):
    found = verdict(typical=drawn(TYPICAL, hold=(wave, share)))
    assert found.allowed is allowed
    if not allowed:
        assert found.reason() == f"typical: wave {wave}: {message}"


def test_judge_needs_both_runs():
    with pytest.raises(sizing.SizingError, match="slow and typical"):
        latch.judge({}, {"slow": latch.Result(SLOW, 0.0, 0.0, 0.0, drawn(SLOW))})


def test_waveform_without_q_fails():
    waves = drawn(SLOW)
    del waves["v(q)"]
    with pytest.raises(sizing.SizingError, match=r"lacks v\(q\)"):
        verdict(slow=waves)


def test_strobe_elsewhere_fails():
    waves = drawn(SLOW)
    waves["v(probe_en)"] = np.zeros_like(waves["time"])
    with pytest.raises(sizing.SizingError, match="EN is not high"):
        verdict(slow=waves)


def test_short_waveform_fails():
    waves = drawn(SLOW)
    keep = waves["time"] < sizing.CYCLES * SLOW.period
    with pytest.raises(sizing.SizingError, match="outside the waveform"):
        verdict(slow={name: vector[keep] for name, vector in waves.items()})


# energy reading

def measured(latch_fj=4.0, rise_fc=1.0, high_fc=0.1):
    found = {"latch_start": 1e-15, "latch_end": 1e-15 + latch_fj * sizing.WINDOW * 1e-15}
    for wave in latch.JUDGED:
        found[f"en{wave}_rise"] = -0.2e-15
        found[f"en{wave}_top"] = -0.2e-15 + rise_fc * 1e-15
        found[f"en{wave}_fall"] = -0.2e-15 + (rise_fc + high_fc) * 1e-15
    return found


def test_energy_reading():
    result = latch.reading(TYPICAL, measured(), {})
    assert result.latch_fj == pytest.approx(4.0)
    assert result.strobe_fj == pytest.approx(1.2)
    assert result.strobe_high_fj == pytest.approx(0.12)
    assert result.energy_fj == pytest.approx(5.2)


def test_missing_measure_fails():
    found = measured()
    del found["en9_top"]
    with pytest.raises(sizing.SizingError, match="no value for en9_top"):
        latch.reading(TYPICAL, found, {})


# strobe width and position

def test_rule_strobe_is_unchanged():
    assert SLOW.en == (pytest.approx(3.125e-9), pytest.approx(4.375e-9))
    assert latch.nominal_width(SLOW.period) == pytest.approx(1200e-12)
    assert latch.centred(latch.nominal_width(SLOW.period), SLOW.period) == (
        pytest.approx(SLOW.en[0]), pytest.approx(SLOW.en[1]))
    assert TYPICAL.tag() == "typical_10mhz_10ff_alt"


def test_centred_strobe_in_deck():
    found = cell()
    run = replace(SLOW, strobe=latch.centred(600e-12, SLOW.period))
    assert run.tag() == "slow_100mhz_10ff_alt_en3425.0_4075.0ps"
    lines = latch.deck(found, found.chosen, run).splitlines()
    # a width of 600 ps at half VDD is 650 ps from the start of the rise to the end of the fall
    assert "Ven en 0 pulse(0 1.08 3.425000e-09 5.000000e-11 5.000000e-11 5.500000e-10 1.000000e-08)" in lines
    assert "meas tran en4_rise find v(strobe) at=4.342500e-08" in lines
    assert "meas tran en4_fall find v(strobe) at=4.402500e-08" in lines
    assert "tran 2.000000e-11 1.234450e-07 0 2.000000e-11" in lines


@pytest.mark.parametrize("strobe, fits", [
    ((1e-9, 1.1e-9), True),
    ((1e-9, 1.0999e-9), False),
    ((0.0, 1e-9), True),
    ((-1e-12, 1e-9), False),
    ((9e-9, 10e-9), True),
    ((9e-9, 10.001e-9), False),
])
def test_strobe_that_does_not_fit(strobe, fits):
    run = replace(SLOW, strobe=strobe)
    if fits:
        assert run.en == strobe
    else:
        with pytest.raises(sizing.SizingError, match="does not fit"):
            run.en


def test_narrowest_centred_strobe_is_a_pair_of_edges():
    run = replace(SLOW, strobe=latch.centred(latch.EDGE, SLOW.period))
    rise, top, fall, end = latch.strobe_times(0, run.period, run.en)
    assert top == pytest.approx(fall) and end - rise == pytest.approx(2 * latch.EDGE)
    with pytest.raises(sizing.SizingError, match="does not fit"):
        replace(SLOW, strobe=latch.centred(0.9 * latch.EDGE, SLOW.period)).en


@pytest.mark.parametrize("samples, allowed", [(0, True), (1, False)])
def test_arrival_at_the_fall_of_a_narrow_strobe(samples, allowed):
    run = replace(SLOW, strobe=latch.centred(600e-12, SLOW.period))
    messages, delay, _ = latch.judge_run(latch.Result(run, 0.0, 0.0, 0.0, drawn(run, arrival=(ONE, samples))))
    assert (not messages) is allowed
    if allowed:
        assert delay == pytest.approx(600e-12, rel=0.02)
    else:
        assert messages == ["wave 6: Q has not reached 0.972 V when EN falls"]


def test_judge_follows_the_runs_strobe():
    run = replace(SLOW, strobe=latch.centred(600e-12, SLOW.period))
    with pytest.raises(sizing.SizingError, match="EN is not high"):
        latch.judge_run(latch.Result(run, 0.0, 0.0, 0.0, drawn(replace(SLOW, strobe=(0.0, 200e-12)))))


def test_bisection_takes_a_fixed_number_of_steps():
    tried = []

    def passes(width):
        tried.append(width)
        return width >= 0.3

    failing, passing = latch.bisect(passes, 0.0, 1.0, steps=10)
    assert len(tried) == 12
    assert failing < 0.3 <= passing and passing - failing == pytest.approx(1 / 1024)


@pytest.mark.parametrize("limit, message", [(1.01, "fails with the widest"), (0.0, "passes with the narrowest")])
def test_bisection_outside_its_bounds_fails(limit, message):
    with pytest.raises(sizing.SizingError, match=message):
        latch.bisect(lambda width: width >= limit, 0.0, 1.0)


def test_least_width_of_an_ideal_latch():
    class Drawn:
        def run(self, widths, run):
            return latch.Result(run, 0.0, 0.0, 0.0, drawn(run, delay=400e-12))

    failing, passing = latch.least_width(Drawn(), {}, SLOW)
    assert passing - failing == pytest.approx((1200e-12 - latch.EDGE) / 2 ** latch.BISECTION_STEPS)
    # Q is drawn on samples 20 ps apart, so it arrives up to a sample late
    assert 400e-12 < passing < 422e-12


def test_early_strobes_rise_in_evaluate():
    period = 1e-7
    found = latch.early_strobes(period)
    assert found["early rise"] == (pytest.approx(3 * period / 16), pytest.approx(7 * period / 16))
    assert found["early pulse"] == (pytest.approx(3 * period / 16), pytest.approx(5 * period / 16))


# second reading of the energy

ENERGY = latch.Run("typical", 10, 2, "alt")


def test_second_deck():
    found = cell()
    deck, integrators = latch.second_deck(found, found.chosen, ENERGY)
    lines = deck.splitlines()
    assert "XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1" in lines
    assert "XMN out in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1" in lines
    # the inverter's input is low while EN is high
    assert ("Vlatch_strobe latch_strobe 0 pulse(1.2 0 3.125000e-08 5.000000e-11 5.000000e-11 1.240000e-08 "
            "1.000000e-07)") in lines
    assert "Xlatch_latch latch_d latch_d_n latch_en latch_q latch_vdd 0 pfal2cmos_dlat_1 " in deck
    assert not any(line.startswith(("Xbare_latch", "Xcapacitor_latch", "Xcapacitor_driver")) for line in lines)
    assert any(line.startswith("Xbare_driver bare_data bare_data_n bare_pc0 bare_d bare_d_n bare_vdd 0 pfal_buf_1 ")
               for line in lines)
    assert "Ccapacitor_en capacitor_en 0 1f" in lines
    assert ("Blatch_total 0 latch_total i = - v(latch_inverter)*i(Vlatch_inverter) - v(latch_strobe)*i(Vlatch_strobe) "
            "- v(latch_vdd)*i(Vlatch_vdd) - v(latch_pc0)*i(Vlatch_pc0) - v(latch_pc1)*i(Vlatch_pc1) "
            "- v(latch_data)*i(Vlatch_data) - v(latch_data_n)*i(Vlatch_data_n)") in lines
    assert "Bcapacitor_driver 0 capacitor_driver i = - v(capacitor_inverter)*i(Vcapacitor_inverter)" in lines
    assert integrators == [f"{bench}_{node}" for bench in ("latch", "bare", "capacitor")
                           for node in ("total", "strobes", "driver")]
    assert not any("probe" in line for line in lines)


def test_second_bench_needs_a_known_load():
    found = cell()
    with pytest.raises(sizing.SizingError, match="unknown load 'resistor'"):
        latch.second_bench("x", found, found.chosen, ENERGY, "resistor")


def fake_second_run(tmp_path, monkeypatch, q=None, names=("time", "v(latch_q)", "v(latch_en)")):
    """A second reading on a drawn waveform, every integrator at 0 at the start of the window."""
    waves = drawn(ENERGY)
    columns = {"time": waves["time"], "v(latch_q)": waves["v(q)"] if q is None else q,
               "v(latch_en)": waves["v(probe_en)"]}

    def run(deck, folder, names_wanted, spiceinit=None):
        folder.mkdir(parents=True)
        table = np.column_stack([columns[name] for name in columns])
        np.savetxt(folder / "waves.txt", table, header=" ".join(names), comments="")
        return {name: (1e-15 if name.endswith("_end") else 0.0) for name in names_wanted}

    monkeypatch.setattr(latch.ngspice, "run", run)
    found = cell()
    return latch.second_reading(found, found.chosen, ENERGY, tmp_path / "second")


def test_second_reading_of_a_drawn_run(tmp_path, monkeypatch):
    found = fake_second_run(tmp_path, monkeypatch)
    # every bench reads alike, so only C V^2 of the calibration capacitor is left
    assert found.total_fj == pytest.approx(0.0) and found.driver_fj == pytest.approx(0.0)
    assert found.driver_excess_fj == pytest.approx(-1.44) and found.total_excess_fj == pytest.approx(-1.44)
    assert found.strobe_fj == pytest.approx(1.44) and found.energy_fj == pytest.approx(1.44)


def test_second_reading_whose_latch_fails(tmp_path, monkeypatch):
    with pytest.raises(sizing.SizingError, match="second reading fails its rule: wave 4"):
        fake_second_run(tmp_path, monkeypatch, q=np.zeros_like(drawn(ENERGY)["time"]))


def test_second_reading_without_q_fails(tmp_path, monkeypatch):
    with pytest.raises(sizing.SizingError, match="lacks the latch's Q"):
        fake_second_run(tmp_path, monkeypatch, names=("time", "v(q)", "v(latch_en)"))


def readings(strobe, strobe_high, energy, second_strobe, second_energy):
    first = latch.Result(ENERGY, energy - strobe, strobe, strobe_high, {})
    second = latch.SecondReading(ENERGY, total_fj=second_energy + 0.2, driver_fj=second_strobe + 0.1,
                          total_excess_fj=0.2, driver_excess_fj=0.1)
    return first, second


@pytest.mark.parametrize("strobe, agree", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_strobe_agreement_either_side_of_its_limit(strobe, agree):
    # 5% of a second reading of 1.0 fJ, with 0.1 fJ of it while EN is high
    first, second = readings(strobe - 0.1, 0.1, 10.0, 1.0, 10.0 + strobe - 1.0)
    messages = latch.compare(first, second)
    assert (messages == []) is agree
    if not agree:
        assert messages[0].startswith("typical_10mhz_2ff_alt: strobe")


@pytest.mark.parametrize("energy, agree", [(10.149, True), (10.151, False), (9.851, True), (9.849, False)])
def test_energy_agreement_either_side_of_its_limit(energy, agree):
    # 0.05 fJ and 1% of a second reading of 10.0 fJ
    first, second = readings(0.9, 0.1, energy - 0.1, 1.0, 10.0)
    messages = latch.compare(first, second)
    assert (messages == []) is agree
    if not agree:
        assert messages == [messages[0]] and messages[0].startswith("typical_10mhz_2ff_alt: energy")


def test_compare_with_a_negative_second_reading_fails():
    first, second = readings(0.9, 0.1, 10.0, -1.0, 10.0)
    assert latch.compare(first, second)[0].startswith("typical_10mhz_2ff_alt: strobe")


# A D probe counted the wrong way shows with alternating data only, where about 0.3 fJ per cycle
# crosses each of D and D_N.
def test_energy_matches_a_second_reading(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    found = cell()
    runs = list(latch.energy_runs().values())

    def first(run):
        return latch.simulate(found, found.chosen, run, tmp_path / "first" / run.pattern)

    def second(run):
        return latch.second_reading(found, found.chosen, run, tmp_path / "second" / run.pattern)

    with ThreadPoolExecutor(max_workers=2) as pool:
        firsts = [pool.submit(first, run) for run in runs]
        seconds = [pool.submit(second, run) for run in runs]
        pairs = [(one.result(), other.result()) for one, other in zip(firsts, seconds)]
    for one, other in pairs:
        assert other.strobe_fj > 1.0 and other.energy_fj > 1.0
        assert latch.compare(one, other) == []


# pick, results and table

def row(widths, const, alt, reason=""):
    names = sorted(cell().parameters)
    return {
        "widths": dict(zip(names, widths)), "e_const": const, "e_alt": alt, "strobe": 1.0,
        "delay_slow_ps": 600.0, "delay_typical_ps": 400.0, "allowed": not reason, "reason": reason,
    }


CHEAP = row((0.5, 0.3, 0.3, 0.3, 0.3, 0.5), 1.0, 14.0)
DEAR = row((0.5, 0.3, 0.3, 0.3, 0.3, 0.75), 1.0, 14.5)
REFUSED = row((0.3, 0.3, 0.5, 0.3, 0.3, 0.3), 0.5, 10.0, "slow: wave 4: Q has not reached 0.972 V when EN falls")


@pytest.mark.parametrize("rows", [[CHEAP, DEAR], [DEAR, CHEAP], [REFUSED, DEAR, CHEAP]])
def test_pick_takes_the_least_allowed_energy(rows):
    assert sizing.pick(rows, latch.SWEEP_FORMAT) is CHEAP


def test_pick_without_a_figure_fails():
    with pytest.raises(sizing.SizingError, match="has no figure e_alt"):
        sizing.pick([CHEAP, {**DEAR, "e_alt": math.nan}], latch.SWEEP_FORMAT)


def test_pick_without_an_allowed_sizing_fails():
    with pytest.raises(sizing.SizingError, match="no sizing passes"):
        sizing.pick([REFUSED], latch.SWEEP_FORMAT)


def test_results_round_trip(tmp_path):
    path = tmp_path / "rows.csv"
    refused = {**REFUSED, "e_const": math.nan, "e_alt": math.nan, "strobe": math.nan, "delay_slow_ps": math.inf}
    sizing.write_rows([CHEAP, refused], path, cell(), latch.SWEEP_FORMAT)
    assert path.read_text().startswith("# generated by glace/latch_sizing.py")
    back = sizing.read_rows(path, cell(), latch.SWEEP_FORMAT)
    assert sizing.pick(back, latch.SWEEP_FORMAT)["widths"] == CHEAP["widths"]
    assert math.isinf(back[1]["delay_slow_ps"]) and math.isnan(back[1]["e_alt"])
    sizing.write_table(back, tmp_path / "rows.rst", cell(), latch.SWEEP_FORMAT)
    text = (tmp_path / "rows.rst").read_text()
    assert text.startswith(".. generated by glace/latch_sizing.py")
    assert "     - 7.500\n     - 1.000\n     - 600\n     - 400\n     - chosen" in text
    assert "     - none\n     - late\n     - 400\n     - refused (slow)" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",yes,", ",maybe,"), "allowed must be yes or no"),
    (lambda text: text.replace(",14,", ",lots,"), "unreadable figure"),
    (lambda text: text.replace("strobe,", "strobes,"), "columns"),
    (lambda text: text.replace(",yes,", ",no,"), "only a refused one"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no sizings"),
])
def test_garbled_results(tmp_path, change, message):
    path = tmp_path / "rows.csv"
    sizing.write_rows([CHEAP], path, cell(), latch.SWEEP_FORMAT)
    path.write_text(change(path.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_rows(path, cell(), latch.SWEEP_FORMAT)


def test_missing_results(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sweep results"):
        sizing.read_rows(tmp_path / "absent.csv", cell(), latch.SWEEP_FORMAT)


# the schematic

def test_parameter_defaults_are_the_chosen_widths():
    found = cell()
    assert found.parameters == found.chosen


def test_make_dispatches_the_latch():
    dry = subprocess.run(["make", "-n", "sizing-check"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "-m glace.latch_sizing check benches/sizing/pfal2cmos_dlat_1.toml" in dry
    assert "-m glace.sizing check benches/sizing/pfal2cmos_dlat_1.toml" not in dry
    assert "-m glace.sizing check benches/sizing/pfal_buf_1.toml" in dry
