"""The behavioural pump's enable transient, run in ngspice on the compiled model."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "wq_pump.osdi"

DECK = """* wq_pump with up held high
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.8
ven en 0 {enable}
vup up 0 1.8
vdn dn 0 0
vc0 i0 0 0
vc1 i1 0 1.8
vc2 i2 0 0
vpre vpre 0 0
vsel vpsel 0 0
vmid vmid 0 0.85
vend vend 0 0.45
vcp vcp 0 0.9
n1 up dn en i0 i1 i2 vpre vpsel vmid vend vcp vdd 0 pm
.model pm wq_pump iunit=100u vknee=0.01 {params}
.tran 0.1n 400n
.control
run
{measures}
.endc
.end
"""

TIMES_NS = (50, 110, 160, 400)
STATIC = 300e-6


def currents(tmp_path, enable, params):
    if shutil.which("ngspice") is None or not OSDI.exists():
        pytest.fail("ngspice or build/model/wq_pump.osdi is missing (run make build)")
    measures = "\n".join(f"meas tran i{t} find i(vcp) at={t}n" for t in TIMES_NS)
    deck = tmp_path / "pump.sp"
    deck.write_text(DECK.format(osdi=OSDI, enable=enable, params=params, measures=measures))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    found = dict(re.findall(r"^i(\d+)\s*=\s*(\S+)", out, re.MULTILINE))
    if len(found) != len(TIMES_NS):
        pytest.fail(f"ngspice gave {found}:\n{out[-2000:]}")
    return {int(t): float(value) for t, value in found.items()}


STEP_ON = "pwl(0 0 10n 0 10.01n 1.8)"
TRANSIENT = "enable_excess=0.1 enable_at=100n enable_tau=50n"


def test_excess_holds_until_enable_at_then_decays(tmp_path):
    found = currents(tmp_path, STEP_ON, TRANSIENT)
    assert found[50] == pytest.approx(STATIC * 1.1, rel=1e-3)
    assert found[110] == pytest.approx(STATIC * 1.1, rel=1e-3)
    assert found[160] == pytest.approx(STATIC * (1 + 0.1 * 0.3679), rel=1e-3)
    assert found[400] == pytest.approx(STATIC, rel=1e-3)


def test_no_transient_by_default(tmp_path):
    found = currents(tmp_path, STEP_ON, "")
    assert all(value == pytest.approx(STATIC, rel=1e-4) for value in found.values())


def test_enabled_from_the_operating_point_has_no_excess(tmp_path):
    found = currents(tmp_path, "1.8", TRANSIENT)
    assert all(value == pytest.approx(STATIC, rel=1e-4) for value in found.values())


def test_a_second_enable_starts_the_transient_again(tmp_path):
    found = currents(tmp_path, "pwl(0 1.8 100n 1.8 100.1n 0 140n 0 140.1n 1.8)", TRANSIENT)
    assert found[110] == pytest.approx(0, abs=1e-9)
    assert found[160] == pytest.approx(STATIC * 1.1, rel=1e-3)
