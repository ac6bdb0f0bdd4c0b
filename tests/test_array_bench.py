import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "array.sp"
CASES = REPO / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

EVEN = (1, 2, 4, 8)
STANDIN = {"unit": "20f", "fixed_i": "100f", "fixed_q": "90f", "pair_current": "0.6m", "fail_code": -1}


def bank_capacitance(weights, code):
    """Units left across the tank at a band code: a low bit closes its switch."""
    return sum(weight for bit, weight in enumerate(weights) if not (code >> bit) & 1)


def expected_step_pct(weights):
    caps = [bank_capacitance(weights, code) for code in range(16)]
    steps = [caps[code] - caps[code + 1] for code in range(15)]
    mean = (caps[0] - caps[15]) / 15
    return max(abs(step) for step in steps) / mean * 100


def run_bench(folder, weights_i=EVEN, weights_q=EVEN, standin="array_standin.spice", **overrides):
    """Runs the deck on the stand-in in its own folder, as signoff would: vdd and the cells
    ahead of the deck's body, signoff's ngbehavior, and the project on the source path."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    values = dict(STANDIN, **overrides)
    for bit in range(4):
        values[f"weight_i{bit}"] = weights_i[bit]
        values[f"weight_q{bit}"] = weights_q[bit]
    title, body = DECK.read_text().split("\n", 1)
    head = [title, ".param vdd=1.8"]
    head += [f".param {name}={value}" for name, value in values.items()]
    if standin:
        head.append(f".include {folder / standin if (folder / standin).exists() else CASES / standin}")
    head.append(f".include {CASES / 'array_nfet_standin.spice'}")
    (folder / "bench.sp").write_text("\n".join(head) + "\n" + body)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath {REPO} )\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_even_banks_known_capacitance(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["cap_i_code0_ff"] == pytest.approx(400, rel=1e-4)
    assert figures["cap_i_code15_ff"] == pytest.approx(100, rel=1e-4)
    assert figures["cap_q_code0_ff"] == pytest.approx(390, rel=1e-4)
    assert figures["cap_q_code15_ff"] == pytest.approx(90, rel=1e-4)
    for name in ("step_max_i_pct", "step_max_q_pct", "step_max_pct"):
        assert figures[name] == pytest.approx(100, abs=0.01)


def test_doubled_step_gives_expected_figure(tmp_path):
    # bit 3 at 9 units doubles the step from code 7 to 8: 2 units against 16/15
    weights = (1, 2, 4, 9)
    assert expected_step_pct(weights) == pytest.approx(187.5)
    result, figures = run_bench(tmp_path, weights_i=weights)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["step_max_i_pct"] == pytest.approx(187.5, abs=0.01)
    assert figures["step_max_q_pct"] == pytest.approx(100, abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(187.5, abs=0.01)
    assert figures["cap_i_code0_ff"] == pytest.approx(420, rel=1e-4)


@pytest.mark.parametrize("worse", ["i", "q"])
def test_worse_tank_is_picked(tmp_path, worse):
    doubled = (1, 2, 4, 9)
    wider = (1, 2, 4, 8.5)
    weights_i, weights_q = (doubled, wider) if worse == "i" else (wider, doubled)
    result, figures = run_bench(tmp_path, weights_i=weights_i, weights_q=weights_q)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["step_max_i_pct"] == pytest.approx(expected_step_pct(weights_i), abs=0.01)
    assert figures["step_max_q_pct"] == pytest.approx(expected_step_pct(weights_q), abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(187.5, abs=0.01)
    assert expected_step_pct(wider) == pytest.approx(145.16, abs=0.01)


def test_reversed_step_counts_by_size(tmp_path):
    # bit 3 at 6 units: the capacitance rises by 1 unit from code 7 to 8, against 13/15 mean
    weights = (1, 2, 4, 6)
    result, figures = run_bench(tmp_path, weights_q=weights)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["step_max_q_pct"] == pytest.approx(15 / 13 * 100, abs=0.01)
    assert figures["step_max_q_pct"] == pytest.approx(expected_step_pct(weights), abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(15 / 13 * 100, abs=0.01)


def assert_void(result, figures, said="array bench failed"):
    assert result.returncode != 0
    assert not any(name.startswith("step_max") for name in figures)
    assert said in result.stdout + result.stderr


def test_failed_code_voids_the_run(tmp_path):
    # the pairs lose their current at code 5 alone; the other 15 codes measure normally
    result, figures = run_bench(tmp_path, fail_code=5)
    assert_void(result, figures)
    assert "code 5 cap_i_ff -1" in result.stdout


def test_unbiased_pairs_void_the_run(tmp_path):
    assert_void(*run_bench(tmp_path, pair_current=0))


def test_flat_bank_voids_the_run(tmp_path):
    assert_void(*run_bench(tmp_path, weights_i=(0, 0, 0, 0)))


def test_missing_array_voids_the_run(tmp_path):
    assert_void(*run_bench(tmp_path, standin=None), said="unknown subckt")


def test_garbled_array_voids_the_run(tmp_path):
    text = (CASES / "array_standin.spice").read_text()
    (tmp_path / "garbled.spice").write_text(text[: len(text) // 2])
    assert_void(*run_bench(tmp_path, standin="garbled.spice"), said="Error")


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def test_standin_ports_match_the_array():
    ports = subckt_ports(REPO / "spice" / "qvco_array.spice", "qvco_array")
    assert subckt_ports(CASES / "array_standin.spice", "qvco_array") == ports
    instance = next(line for line in DECK.read_text().splitlines() if line.startswith("xarray "))
    assert instance.split()[1:-1] == ports
