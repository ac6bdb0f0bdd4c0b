import random
import shutil
import subprocess
from pathlib import Path

import pytest

from wolquad.trim import trim_search

ROOT = Path(__file__).resolve().parent.parent


def rule(search_table, dither_table):
    code, _ = trim_search(lambda c: bool(search_table >> c & 1),
                          lambda base: (bool(dither_table >> base & 1), bool(dither_table >> (base + 1) & 1)))
    return code


def threshold(first_low, rising=False):
    """Readings of a sensor whose lag falls with the code (or rises, when rising)."""
    bits = 0
    for code in range(32):
        if (code >= first_low) == rising:
            bits |= 1 << code
    return bits


def tables():
    cases = []

    # monotone tables in both directions, with every dither outcome
    for first_low in range(33):
        for rising in (False, True):
            table = threshold(first_low, rising)
            for dither in (0, 0xFFFFFFFF, table, ~table & 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA):
                cases.append((table, dither))

    # all ones ends at 31 without a dither, all zeros at 0 or 1
    cases += [(0xFFFFFFFF, 0), (0xFFFFFFFF, 0xFFFFFFFF), (0, 0), (0, 0xFFFFFFFF), (0, 0b01), (0, 0b10)]

    # 30 with both dither readings high and low, and a code that only the dither reaches
    cases += [(0x7FFFFFFF, 0xC0000000), (0x7FFFFFFF, 0x40000000), (0x7FFFFFFF, 0x80000000)]

    # noisy tables
    generator = random.Random(20261223)
    for _ in range(400):
        cases.append((generator.getrandbits(32), generator.getrandbits(32)))
    return cases


@pytest.fixture(scope="module")
def logic_results(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    workdir = tmp_path_factory.mktemp("trim")
    cases = tables()
    (workdir / "trim_cases.hex").write_text("".join(f"{d:08x}{s:08x}\n" for s, d in cases))
    vvp = workdir / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "wolquad_ctrl.sv"),
                    str(ROOT / "tests" / "trim_search_tb.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+cases={len(cases)}"], cwd=workdir,
                         capture_output=True, text=True, check=True)
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "case" and words[2] == "trim":
            found[int(words[1])] = int(words[3])
    assert len(found) == len(cases), run.stdout[-2000:]
    return cases, found


def test_rule_matches_the_logic(logic_results):
    cases, found = logic_results
    wrong = [(k, f"{s:08x}", f"{d:08x}", found[k], rule(s, d))
             for k, (s, d) in enumerate(cases) if found[k] != rule(s, d)]
    assert not wrong, wrong[:10]


def test_cases_reach_every_code(logic_results):
    _, found = logic_results
    assert set(found.values()) == set(range(32))


def test_search_visits_five_codes_msb_first():
    readings = {16: False, 8: True, 12: False, 10: True, 11: False}
    code, visited = trim_search(lambda c: readings[c], lambda base: (True, True))
    assert visited == [16, 8, 12, 10, 11]
    assert code == 11


def test_dither_needs_both_readings():
    table = threshold(12)
    assert rule(table, 0xFFFFFFFF) == 12
    assert rule(table, 1 << 11) == 11
    assert rule(table, 1 << 12) == 11
    assert rule(table, 0) == 11


def test_all_ones_ends_at_31_without_a_dither():
    def dither(base):
        raise AssertionError("no dither at 31")
    assert trim_search(lambda c: True, dither)[0] == 31


def test_reading_that_is_not_a_bool_fails():
    with pytest.raises(ValueError):
        trim_search(lambda c: None, lambda base: (True, True))
    with pytest.raises(ValueError):
        trim_search(lambda c: False, lambda base: (1.0, True))
