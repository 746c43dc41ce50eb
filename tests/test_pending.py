from pathlib import Path

import pytest

from glace import pending, sizing

CASES = Path(__file__).resolve().parent / "cases" / "pending"
ROOT = Path(__file__).resolve().parents[1]


def test_rows():
    rows = pending.rows(CASES / "listed.txt")
    assert rows == {
        "plan:cell:pfal_nor2_1": "not built yet",
        "plan:miss:pfal_buf_1_cold": "the cold check fails",
        "plan:miss:pfal_buf_1_extracted_forced": "the forced case fails on the extracted cell",
    }


def test_project_list_reads():
    assert pending.rows(ROOT / "signoff" / "pending")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no pending list"),
    ("garbled.txt", r"garbled.txt:2: a row is a key and its reason"),
    ("twice.txt", r"twice.txt:2: plan:miss:pfal_buf_1_cold is listed twice"),
])
def test_bad_list(name, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.rows(CASES / name)


def test_keys():
    assert pending.miss_key("pfal_buf_1", "cold") == "plan:miss:pfal_buf_1_cold"
    assert pending.miss_key("pfal_buf_1", "forced", "extracted") == "plan:miss:pfal_buf_1_extracted_forced"


@pytest.mark.parametrize("failing, variant, expected", [
    # a listed failure is a miss
    (["cold"], "", (["cold"], [], [])),
    # a failure with no row fails, and so does a row over a check that passes
    (["slow"], "", ([], ["slow"], ["cold"])),
    ([], "", ([], [], ["cold"])),
    (["cold", "slow"], "", (["cold"], ["slow"], [])),
    (["slow", "cold"], "", (["cold"], ["slow"], [])),
    # the extracted cell has rows of its own
    (["cold"], "extracted", ([], ["cold"], ["forced"])),
    (["forced"], "extracted", (["forced"], [], [])),
])
def test_settle(failing, variant, expected):
    listed = pending.rows(CASES / "listed.txt")
    keys = {name: pending.miss_key("pfal_buf_1", name, variant) for name in sizing.CHECKS}
    settled = pending.settle([keys[name] for name in failing], list(keys.values()), listed)
    names = {key: name for name, key in keys.items()}
    assert tuple([names[key] for key in part] for part in settled) == expected


def test_settle_refuses_a_failure_that_was_not_judged():
    with pytest.raises(pending.PendingError, match="plan:miss:pfal_buf_1_fast failed but was not judged"):
        pending.settle(["plan:miss:pfal_buf_1_fast"], ["plan:miss:pfal_buf_1_cold"], {})


class Rule:
    """A study whose rule returns a verdict with the given failing checks."""

    def __init__(self, failing):
        self.cell = sizing.load(ROOT / "benches" / "sizing" / "pfal_buf_1.toml")
        self.failing = failing

    def rule(self, widths):
        failures = {name: ([f"stage 3 wave 5: {name}"] if name in self.failing else []) for name in sizing.CHECKS}
        levels = {name: (1.0, 0.0) for name in sizing.CHECKS}
        return sizing.Verdict(widths, 0.45, {10: 0.45}, failures, levels, 0.45)


# the row over the cold check is stale when it passes
@pytest.mark.parametrize("failing, passes", [([], False), (["cold"], True), (["slow"], False),
                                             (["cold", "forced"], False)])
def test_check_passes_with_listed_misses_only(failing, passes, capsys):
    listed = {"plan:miss:pfal_buf_1_cold": "the cold check fails"}
    assert sizing.check(Rule(failing), listed) is passes
    printed = capsys.readouterr().out
    if "cold" in failing:
        assert "cold: FAIL, listed in signoff/pending as plan:miss:pfal_buf_1_cold" in printed
    else:
        assert "plan:miss:pfal_buf_1_cold, but that check passes: remove the row" in printed


@pytest.mark.parametrize("failing, passes", [([], True), (["cold"], False)])
def test_check_without_a_list(failing, passes):
    assert sizing.check(Rule(failing)) is passes


def test_check_reads_the_list(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    status = sizing.main(["check", str(ROOT / "benches" / "sizing" / "pfal_buf_1.toml"),
                          "--pending", str(CASES / "garbled.txt"), "--out", str(tmp_path)])
    assert status == 1
    assert "a row is a key and its reason" in capsys.readouterr().err
