import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from kedss.modulator import (SPREAD_CYCLES, Mash, MashState, Triangle, peak_deviation, ratios, rounded,
                             spread_step, word)

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kedss_pkg.sv", ROOT / "rtl" / "kedss_mash.sv", ROOT / "rtl" / "kedss_triangle.sv",
           ROOT / "tests" / "logic" / "tb_modulator_trace.sv"]
ONE = 1 << 20


def p_of(sequence):
    return [n - 16 for n in sequence]


# twin alone

def test_known_answers_worked_by_hand():
    assert p_of(ratios(word(20.25), 16)) == [4, 4, 5, 4, 4, 5, 4, 4] * 2
    assert p_of(ratios(word(20.5), 8)) == [4, 5, 5, 4] * 2
    assert p_of(ratios(word(20.75), 16)) == [4, 6, 4, 5, 5, 4, 6, 4] * 2
    smallest = ratios(word(18) + 1, 1460)
    assert [(n + 1, value) for n, value in enumerate(smallest) if value != 18] == [(1448, 19), (1449, 17)]


def test_integer_target_is_constant():
    assert set(ratios(word(24), 4096)) == {24}
    assert set(ratios(word(18), 100)) == {18}


@pytest.mark.parametrize("target", [word(18) + 1, word(20.3), word(23.999), word(21) + 0x55555])
def test_double_sum_bounded_and_range(target):
    first = double = 0
    sequence = ratios(target, 4096)
    for value in sequence:
        first += value * ONE - target
        double += first
        assert -ONE < double <= 0
    assert min(sequence) >= (target >> 20) - 1 and max(sequence) <= (target >> 20) + 2


def test_both_extremes_at_20_3():
    sequence = ratios(word(20.3), 4096)
    assert min(sequence) == 19 and max(sequence) == 22


def test_double_sum_bounded_with_spread():
    target = word(22.17)
    mash, triangle = Mash(MashState()), Triangle()
    first = double = 0
    for _ in range(3 * 2 * SPREAD_CYCLES):
        used = target - triangle.deviation
        value = 16 + mash.edge(target, False, triangle.deviation)
        triangle.edge(target, True, 4)
        first += value * ONE - used
        double += first
        assert -ONE < double <= 0


def test_hold_rounds_half_up_and_clears():
    mash = Mash(MashState(acc1=123, acc2=456, carry2_delay=1, p=0))
    assert mash.edge(word(23.5), hold=True) == 8
    assert (mash.state.acc1, mash.state.acc2, mash.state.carry2_delay) == (0, 0, 0)
    assert mash.edge(word(18) + 0x7FFFF, hold=True) == 2
    assert rounded(word(20.5)) == 21


def test_zero_deviation_on_integer_target_clears_residue():
    mash = Mash(MashState(acc1=5000, acc2=77, carry2_delay=1, p=7))
    assert mash.edge(word(24), False, 0) == 8
    assert (mash.state.acc1, mash.state.acc2, mash.state.carry2_delay) == (0, 0, 0)
    assert mash.edge(word(24), False, 1000) in (7, 8)
    assert mash.state.acc1 != 0


def test_triangle_profile():
    triangle = Triangle()
    target = word(24)
    levels = [triangle.edge(target, True, 4) for _ in range(2 * 2 * SPREAD_CYCLES)]
    step = spread_step(target, 4)
    assert levels[0] == step >> 20 and levels[SPREAD_CYCLES - 1] == (SPREAD_CYCLES * step) >> 20
    assert levels[SPREAD_CYCLES] == levels[SPREAD_CYCLES - 1]
    assert levels[2 * SPREAD_CYCLES - 1] == levels[0] == levels[2 * SPREAD_CYCLES]
    assert 0 not in levels
    assert levels[:2 * SPREAD_CYCLES] == levels[2 * SPREAD_CYCLES:]


def test_triangle_graceful_stop_and_abort():
    triangle = Triangle()
    target = word(20)
    for _ in range(100):
        triangle.edge(target, True, 8)
    levels = []
    while triangle.state.active:
        levels.append(triangle.edge(target, False, 8))
    assert levels[-1] == 0 and len(levels) == 2 * SPREAD_CYCLES - 100 + 1
    assert max(levels) == peak_deviation(target, 8)
    for _ in range(300):
        triangle.edge(target, True, 8)
    assert triangle.edge(target, True, 8, abort=True) == 0 and not triangle.state.active


def test_depth_takes_effect_at_the_turn():
    triangle = Triangle()
    target = word(24)
    for _ in range(10):
        triangle.edge(target, True, 2)
    for _ in range(2 * SPREAD_CYCLES - 10):
        triangle.edge(target, True, 6)
    assert triangle.state.step == spread_step(target, 2)
    triangle.edge(target, True, 6)
    assert triangle.state.step == spread_step(target, 6)


def test_depth_error_at_code_4_over_every_target():
    # every word 18.0 to 24.0 in steps of 1031 (covering every residue of the 10 dropped bits), and the ends
    errors = [Fraction(peak_deviation(target, 4), target) / Fraction(4, 800) - 1
              for target in list(range(word(18), word(24), 1031)) + [word(18), word(24), word(18) + 1023]]
    assert min(errors) > Fraction(-14, 100000) and max(errors) < Fraction(-7, 100000)


@pytest.mark.parametrize("target, depth", [(word(18), 8), (word(24), 8), (word(24) - 1, 8), (word(18), 0),
                                           (word(23.999), 1)])
def test_ratio_within_16_to_26(target, depth):
    sequence = ratios(target, 2 * 2 * SPREAD_CYCLES, depth)
    assert min(sequence) >= 16 and max(sequence) <= 26


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        Mash().edge(-1)
    with pytest.raises(ValueError):
        Mash().edge(word(20), deviation=1 << 20)
    with pytest.raises(ValueError):
        Triangle().edge(word(20), True, 16)
    with pytest.raises(ValueError):
        word(40.0)


# twin against the RTL

@pytest.fixture(scope="module")
def trace_bench(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} not found on PATH")
    output = tmp_path_factory.mktemp("trace") / "trace.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_modulator_trace",
                             "-o", str(output)] + [str(s) for s in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def rtl_ratios(bench, target, cycles=4096, depth=None):
    arguments = [f"+target={target:x}", f"+cycles={cycles}"] + ([f"+depth={depth}"] if depth is not None else [])
    result = subprocess.run(["vvp", "-n", str(bench)] + arguments, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("trace ")]
    assert len(lines) == 1, result.stdout
    digits = lines[0].split()[1]
    assert len(digits) == cycles
    return [16 + int(digit, 16) for digit in digits]


@pytest.mark.parametrize("target, depth", [
    (word(20), None),
    (word(18.001), None),
    (word(23.999), None),
    (word(21.37), 4),
    (word(24), 8),
])
def test_twin_matches_rtl(trace_bench, target, depth):
    assert rtl_ratios(trace_bench, target, depth=depth) == ratios(target, 4096, depth)


def test_comparison_bites_on_another_word(trace_bench):
    target = word(18.001)
    assert rtl_ratios(trace_bench, target) != ratios(target + 1, 4096)
