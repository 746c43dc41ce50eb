import pytest

from glace import ngspice

DIVIDER = """* divider
V1 in 0 1.2
R1 in out 1k
R2 out 0 1k
.control
op
print v(out)
let half = v(out)
echo "half = $&half"
.endc
.end
"""

MOS = """* one nmos
.lib cornerMOSlv.lib mos_tt
V1 d 0 1.2
V2 g 0 1.2
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let current = -i(V1)
echo "current = $&current"
.endc
.end
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def test_values_are_read(tmp_path):
    assert ngspice.run(DIVIDER, tmp_path / "run", ["half"]) == {"half": pytest.approx(0.6)}


def test_kit_models_load(tmp_path):
    current = ngspice.run(MOS, tmp_path / "run", ["current"])["current"]
    assert 1e-4 < current < 1e-3


def test_missing_name_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="printed no value for other"):
        ngspice.run(DIVIDER, tmp_path / "run", ["half", "other"])


def test_unreachable_measure_fails(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran late find v(out) at=20n\n")
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.run(deck, tmp_path / "run", ["half"])


def test_error_in_log_fails(tmp_path):
    deck = DIVIDER.replace("R2 out 0 1k", "R2 out 0 1k\nXU1 out 0 no_such_subckt")
    with pytest.raises(ngspice.SimulationError, match="deck.sp"):
        ngspice.run(deck, tmp_path / "run", ["half"])


def test_other_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.SimulationError, match="PDK is 'nokit'"):
        ngspice.run(MOS, tmp_path / "run", ["current"])


def test_garbled_spiceinit_fails(tmp_path):
    kit_init = (ngspice.kit_folder() / ".spiceinit").read_text()
    cut = kit_init.index("osdi") + 20
    garbled = tmp_path / "garbled.spiceinit"
    garbled.write_text(kit_init[:cut])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(MOS, tmp_path / "run", ["current"], spiceinit=garbled)


def test_missing_spiceinit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no .spiceinit"):
        ngspice.run(MOS, tmp_path / "run", ["current"], spiceinit=tmp_path / "absent")


def test_run_folder_gets_its_own_spiceinit(tmp_path):
    ngspice.run(DIVIDER, tmp_path / "run", ["half"])
    assert (tmp_path / "run" / ".spiceinit").read_text() == (ngspice.kit_folder() / ".spiceinit").read_text()


@pytest.mark.parametrize("line, found", [
    ("half = 6.000000e-01", {"half": 0.6}),
    ("e4                  =  3.983600e-15", {"e4": 3.9836e-15}),
    ("ipc_avg = -1.2e-08 from=  4.0e-07 to=  1.2e-06", {}),
    ("half = nan", {}),
])
def test_value_lines(line, found):
    assert ngspice.values(line) == found
