"""Noise analysis, S-curve and noise bench tests"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest
from scipy.special import ndtr

from kiesa.analysis.noise import (Device, current_amplitude, decisions_from_trace,
                                  device_probe, find_roles, fit_s_curve, integrating_stage_noise,
                                  read_columns, read_devices, window_mean, worse)
from kiesa.comparator import CONNECTIONS, NOISY
from test_linearity_bench import kit_section

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.py"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "sar10_comp.spice"
CELL = "sar10_comp"
VDD = 3.3
TEMPERATURE_C = 27.0
COLUMNS = ("time", "v(outp)", "v(outn)", "v(latch)")

# Boltzmann's constant and 0 C, written out for the hand calculations
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def load_bench():
    """Import benches/noise.py by path."""
    spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_highs(levels, mean, sigma, count):
    return [count * float(ndtr((level - mean) / sigma)) for level in levels]


def write_header(folder):
    """The tt_3v3_27c header as signoff writes it: kit cards, seed, temperature, supply."""
    path = folder / "header.spice"
    path.write_text("\n".join(["* tt_3v3_27c", *kit_section("tt"), ".option seed=1",
                               f".temp {TEMPERATURE_C:g}", f".param vdd={VDD}", ""]))
    return path


# S-curve fit

@pytest.mark.parametrize("mean, sigma", [(0.3e-3, 0.5e-3), (-1.2e-3, 2e-3)])
def test_fit_of_exact_counts(mean, sigma):
    print(f"exact expected counts of a normal CDF, mean {mean * 1e6:.0f} uV, "
          f"sigma {sigma * 1e6:.0f} uV")
    levels = [mean + span * sigma for span in (-2, -1, 0, 1, 2)]
    fit = fit_s_curve(levels, expected_highs(levels, mean, sigma, 1000), [1000] * 5)
    print(f"fit: mean {fit.mean_v * 1e6:.4f} uV, sigma {fit.sigma_v * 1e6:.4f} uV")
    assert fit.mean_v == pytest.approx(mean, abs=sigma * 1e-4)
    assert fit.sigma_v == pytest.approx(sigma, rel=1e-4, abs=0)


def test_fit_ignores_the_order_of_levels():
    print("exact counts with the levels from high to low")
    levels = [2e-3, 1e-3, 0.0, -1e-3, -2e-3]
    fit = fit_s_curve(levels, expected_highs(levels, 0.2e-3, 1e-3, 500), [500] * 5)
    assert fit.mean_v == pytest.approx(0.2e-3, abs=1e-7)
    assert fit.sigma_v == pytest.approx(1e-3, rel=1e-4, abs=0)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_fit_of_a_seeded_binomial_draw(seed):
    # Five levels of 2000 independent decisions measure sigma to about 3.2 %
    # and the mean to about 2.5 % of sigma (one standard error, from the
    # fit's Fisher information), so 12 % and 10 % are near four errors.
    mean, sigma = 0.5e-3, 1e-3
    levels = [mean + span * sigma for span in (-2, -1, 0, 1, 2)]
    draw = numpy.random.default_rng(seed).binomial(2000, ndtr(numpy.arange(-2, 3)))
    print(f"seed {seed}: OUTP high {' '.join(map(str, draw))} of 2000 a level")
    fit = fit_s_curve(levels, draw, [2000] * 5)
    print(f"fit: mean {fit.mean_v * 1e6:.1f} uV, sigma {fit.sigma_v * 1e6:.1f} uV")
    assert fit.sigma_v == pytest.approx(sigma, rel=0.12, abs=0)
    assert fit.mean_v == pytest.approx(mean, abs=0.10 * sigma)


def test_two_mixed_levels_are_enough():
    print("two levels hold both decisions, the others none or all")
    fit = fit_s_curve([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [0, 0, 30, 80, 100], [100] * 5)
    assert 0 < fit.sigma_v < 2e-3


@pytest.mark.parametrize("highs", [[0, 0, 50, 100, 100], [0, 0, 0, 100, 100]])
def test_fewer_than_two_mixed_levels_fail(highs):
    print(f"OUTP high {highs} of 100")
    with pytest.raises(ValueError, match="level\\(s\\) hold both decisions"):
        fit_s_curve([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], highs, [100] * 5)


@pytest.mark.parametrize("levels, highs, counts, message", [
    ([0.0, 1e-3], [20, 80], [100, 100], "at least three levels"),
    ([0.0, 1e-3, 2e-3], [20, 50, 80], [100, 100], "at least three levels"),
    ([0.0, 1e-3, 2e-3, 3e-3], [20, 50, 80], [100, 100, 100], "at least three levels"),
    ([0.0, 1e-3, 2e-3], [20, 101, 100], [100, 100, 100], "above its total"),
    ([0.0, 1e-3, 2e-3], [-1, 50, 80], [100, 100, 100], "negative"),
    ([0.0, 1e-3, 2e-3], [0, 0, 0], [100, 0, 100], "negative"),
    ([0.0, math.nan, 2e-3], [20, 50, 80], [100, 100, 100], "not finite"),
    ([0.0, math.inf, 2e-3], [20, 50, 80], [100, 100, 100], "not finite"),
    ([0.0, 1e-3, 2e-3], [20, math.nan, 80], [100, 100, 100], "not finite"),
    ([0.0, 1e-3, 2e-3], [20, 50, 80], [100, math.inf, 100], "not finite"),
    ([0.0, 1e-3, 2e-3], [20, 50, 80], [100, math.nan, 100], "not finite"),
    ([1e-3, 1e-3, 1e-3], [20, 50, 80], [100, 100, 100], "levels are all equal"),
    ([0.0, 1e-3, 2e-3], [90, 50, 10], [100, 100, 100], "sense is swapped"),
    ([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [98, 84, 45, 13, 1], [100] * 5, "sense is swapped"),
    ([2e-3, 1e-3, 0.0, -1e-3, -2e-3], [1, 13, 45, 84, 98], [100] * 5, "sense is swapped"),
    ([0.0, 1e-3, 2e-3], [10, 90, 10], [100, 100, 100], "sense is swapped"),
    ([0.0, 1e-3, 2e-3], [10, 100, 40], [100, 100, 100], "sense is swapped"),
])
def test_bad_s_curve_fails(levels, highs, counts, message):
    print(f"levels {levels}, OUTP high {highs} of {counts}")
    with pytest.raises(ValueError, match=message):
        fit_s_curve(levels, highs, counts)


# Worse of the common modes

@pytest.mark.parametrize("figures, name", [
    ({"noise_d1_lsb": 0.06, "noise_d10_lsb": 0.07}, "noise_d10_lsb"),
    ({"noise_d1_lsb": 0.07, "noise_d10_lsb": 0.06}, "noise_d1_lsb"),
    ({"noise_d1_lsb": 0.06, "noise_d10_lsb": 0.06}, "noise_d1_lsb"),
])
def test_worse_picks_the_larger(figures, name):
    print(f"figures {figures}")
    assert worse(figures) == (name, figures[name])


@pytest.mark.parametrize("figures", [{}, {"noise_d1_lsb": math.nan},
                                     {"noise_d1_lsb": 0.06, "noise_d10_lsb": math.inf}])
def test_worse_of_nothing_or_not_finite_fails(figures):
    print(f"figures {figures}")
    with pytest.raises(ValueError):
        worse(figures)


# Decisions of a trace

def latch_trace(pattern, differences=None, vdd=VDD, step=0.1e-9):
    """A trace of LATCH periods of 30 ns from 2 ns, one decision each.

    Each high phase resolves 4 ns after its edge to OUTP - OUTN of
    +differences[k] for a 1 and -differences[k] for a 0, about VDD/2.
    """
    differences = differences or [vdd] * len(pattern)
    first, period, high = 2e-9, 30e-9, 15e-9
    time = numpy.arange(0.0, first + len(pattern) * period + step / 2, step)
    phase = time - first
    index = numpy.clip(numpy.floor(phase / period).astype(int), 0, len(pattern) - 1)
    inside = (phase >= 0) & (phase % period < high)
    latch = numpy.where(inside, vdd, 0.0)
    resolved = inside & (phase % period > 4e-9)
    sign = numpy.where(numpy.array(pattern)[index] == 1, 1.0, -1.0)
    half = numpy.array(differences)[index] / 2
    outp = numpy.where(resolved, vdd / 2 + sign * half, 0.0)
    outn = numpy.where(resolved, vdd / 2 - sign * half, 0.0)
    return time, outp, outn, latch


def test_decisions_of_a_trace():
    pattern = [1, 0, 0, 1, 1, 0, 1]
    print(f"a trace of decisions {pattern}")
    assert decisions_from_trace(*latch_trace(pattern), VDD) == pattern


def test_decision_just_past_five_percent_of_the_supply_counts():
    print("decision 3 resolved to 0.051 VDD")
    differences = [VDD, VDD, 0.051 * VDD, VDD]
    assert decisions_from_trace(*latch_trace([1, 0, 1, 0], differences), VDD) == [1, 0, 1, 0]


@pytest.mark.parametrize("share", [0.049, 0.0])
def test_unresolved_decision_fails(share):
    print(f"decision 3 of 4 at OUTP - OUTN = {share:g} VDD")
    differences = [VDD, VDD, share * VDD, VDD]
    with pytest.raises(ValueError, match="unresolved"):
        decisions_from_trace(*latch_trace([1, 0, 1, 0], differences), VDD)


def test_ragged_or_not_finite_trace_fails():
    print("a trace with a short column, then one with a NaN")
    time, outp, outn, latch = latch_trace([1, 0])
    with pytest.raises(ValueError, match="differ in length"):
        decisions_from_trace(time, outp[:-1], outn, latch, VDD)
    outp[5] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        decisions_from_trace(time, outp, outn, latch, VDD)


# Injected current and the hand calculation

def test_current_amplitude_by_hand():
    # The one-sided density 4 k T gamma gm of a step-held draw of rms A is
    # 2 A^2 step, so A = sqrt(4 k T gamma gm / (2 step)).
    gm, gamma, step = 60e-6, 1.3, 100e-12
    hand = math.sqrt(4 * BOLTZMANN * (TEMPERATURE_C + ZERO_CELSIUS) * gamma * gm / (2 * step))
    amplitude = current_amplitude(gm, TEMPERATURE_C, gamma, step)
    print(f"gm 60 uA/V, gamma 1.3, 100 ps: {amplitude * 1e9:.4f} nA, by hand {hand * 1e9:.4f} nA")
    assert amplitude == pytest.approx(hand, rel=1e-9, abs=0)
    quadrupled = current_amplitude(4 * gm, TEMPERATURE_C, gamma, step)
    assert quadrupled == pytest.approx(2 * hand, rel=1e-9, abs=0)
    assert current_amplitude(0.0, TEMPERATURE_C, gamma, step) == 0.0


def test_held_draw_has_the_stated_density():
    # A white current of one-sided density S averaged over T has variance
    # S / (2 T). Averages of a drawn sequence held for each step show the
    # density the amplitude stands for, to about 1 % at 20000 windows.
    gm, step, window = 100e-6, 100e-12, 100
    density = 4 * BOLTZMANN * (TEMPERATURE_C + ZERO_CELSIUS) * gm
    amplitude = current_amplitude(gm, TEMPERATURE_C, 1.0, step)
    draws = numpy.random.default_rng(7).normal(0.0, amplitude, (20000, window))
    measured = numpy.var(draws.mean(axis=1)) * 2 * window * step
    print(f"density from the held draws {measured:.4e} A^2/Hz, 4 k T gm {density:.4e} A^2/Hz")
    assert measured == pytest.approx(density, rel=0.04, abs=0)


def test_integrating_stage_by_hand_and_by_integration():
    # Two sides each integrate their held current on C for T; the input that
    # gives the same differential voltage is that voltage over gm T / C.
    gm, integration, capacitance, step = 336e-6, 4.8e-9, 50e-15, 100e-12
    kelvin = TEMPERATURE_C + ZERO_CELSIUS
    hand = math.sqrt(4 * BOLTZMANN * kelvin / (gm * integration))
    figure = integrating_stage_noise(gm, integration, TEMPERATURE_C, 1.0)
    print(f"gm 336 uA/V over 4.8 ns: {figure * 1e6:.2f} uV, by hand {hand * 1e6:.2f} uV")
    assert figure == pytest.approx(hand, rel=1e-9, abs=0)

    # Integrate two sides' held currents
    amplitude = current_amplitude(gm, TEMPERATURE_C, 1.0, step)
    steps = round(integration / step)
    rng = numpy.random.default_rng(11)
    sides = rng.normal(0.0, amplitude, (2, 40000, steps)).sum(axis=2) * step / capacitance
    referred = numpy.std(sides[0] - sides[1]) / (gm * integration / capacitance)
    print(f"integrated by draws {referred * 1e6:.2f} uV")
    assert referred == pytest.approx(figure, rel=0.03, abs=0)


@pytest.mark.parametrize("call", [
    lambda: current_amplitude(-1e-6, 27, 1.0, 1e-10),
    lambda: current_amplitude(math.nan, 27, 1.0, 1e-10),
    lambda: current_amplitude(math.inf, 27, 1.0, 1e-10),
    lambda: current_amplitude(1e-6, 27, 0.0, 1e-10),
    lambda: current_amplitude(1e-6, 27, 1.0, 0.0),
    lambda: integrating_stage_noise(0.0, 1e-9, 27, 1.0),
    lambda: integrating_stage_noise(1e-4, 0.0, 27, 1.0),
    lambda: integrating_stage_noise(1e-4, 1e-9, 27, 0.0),
    lambda: integrating_stage_noise(math.nan, 1e-9, 27, 1.0),
])
def test_bad_noise_inputs_fail(call):
    print("a transconductance, time, gamma or step out of range")
    with pytest.raises(ValueError):
        call()


def test_window_mean():
    print("mean of a ramp over 2 to 6 ns, then a window of one point")
    time = numpy.arange(0.0, 10.5e-9, 1e-9)
    assert window_mean(time, time * 1e9, 1.5e-9, 6.5e-9) == pytest.approx(4.0)
    with pytest.raises(ValueError, match="fewer than two points"):
        window_mean(time, time, 2.1e-9, 2.9e-9)


# Traces

def test_read_columns(tmp_path):
    print("a trace written as wrdata writes it")
    time, outp, outn, latch = latch_trace([1, 0])
    lines = [" ".join(COLUMNS)] + [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}"
                                    for a, b, c, d in zip(time, outp, outn, latch)]
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")
    trace = read_columns(tmp_path / "trace.txt", COLUMNS)
    assert decisions_from_trace(*(trace[column] for column in COLUMNS), VDD) == [1, 0]


@pytest.mark.parametrize("case, message", [
    ("noise_trace_missing.txt", "no trace"),
    ("noise_trace_garbled.txt", "not a number"),
    ("noise_trace_no_header.txt", "does not start with the columns"),
    ("noise_trace_ragged.txt", "ragged rows"),
    ("noise_trace_nan.txt", "not finite"),
])
def test_missing_or_garbled_trace_fails(case, message):
    print(f"trace {case}")
    with pytest.raises(ValueError, match=message):
        read_columns(CASES / case, COLUMNS)


# Devices and roles

def test_devices_and_roles_of_a_small_netlist():
    print("noise_small.spice: 12 transistors, a capacitor, a resistor, another cell before it")
    devices = read_devices((CASES / "noise_small.spice").read_text(), CELL)
    assert [device.name for device in devices] == [f"X{index}" for index in range(12)]
    assert devices[0] == Device("X0", "tail", "INP", "dip", "VSS", "sky130_fd_pr__nfet_g5v0d10v5")
    roles = find_roles(devices, CONNECTIONS, NOISY + ("tail_source",))
    names = {role: [device.name for device in found] for role, found in roles.items()}
    print(f"roles {names}")
    assert names == {"input_p": ["X0", "X1"], "input_n": ["X2", "X3"],
                     "latch_pfet_p": ["X8"], "latch_pfet_n": ["X9"],
                     "latch_nfet_p": ["X10"], "latch_nfet_n": ["X11"],
                     "release_p": ["X6"], "release_n": ["X7"], "tail_source": ["X5"]}
    assert device_probe(devices[6], "gm") == "@m.xdut.x6.msky130_fd_pr__pfet_g5v0d10v5[gm]"


def test_netlist_missing_a_role_fails():
    print("noise_missing_role.spice: no release_n")
    devices = read_devices((CASES / "noise_missing_role.spice").read_text(), CELL)
    with pytest.raises(ValueError, match="release_n"):
        find_roles(devices, CONNECTIONS, NOISY)


@pytest.mark.parametrize("case, cell, message", [
    ("noise_other_model.spice", CELL, "unparsed line 'X10"),
    ("noise_no_ends.spice", CELL, "has no .ends"),
    ("noise_small.spice", "sar10_nocell", "no .subckt sar10_nocell"),
    ("noise_small.spice", "other", "unparsed line 'X0 A B B B sky130_fd_pr__nfet_01v8"),
    ("noise_passive_only.spice", CELL, "holds no thick-oxide transistor"),
])
def test_unreadable_netlist_fails(case, cell, message):
    print(f"{case}, cell {cell}")
    with pytest.raises(ValueError, match=message):
        read_devices((CASES / case).read_text(), cell)


# Bench netlist with injected currents

def test_noisy_netlist_puts_one_source_across_each_device():
    print("noise_small.spice with currents across the pair and release_p")
    bench = load_bench()
    text = (CASES / "noise_small.spice").read_text()
    devices = read_devices(text, CELL)
    chosen = {device.name: 1e-9 * (index + 1) for index, device in enumerate(devices)
              if device.name in ("X0", "X1", "X2", "X3", "X6")}
    noisy = bench.noisy_netlist(text, CELL, chosen, devices)
    body = noisy.split(".subckt sar10_comp", 1)[1].split(".ends sar10_comp", 1)[0]
    sources = re.findall(r"(?m)^Inoise_(\S+) (\S+) (\S+) trrandom\(2 (\S+) 0 (\S+) 0\)$", body)
    by_name = {device.name: device for device in devices}
    assert [name for name, *_ in sources] == list(chosen)
    for name, plus, minus, step, amplitude in sources:
        assert (plus, minus) == (by_name[name].drain, by_name[name].source)
        assert float(step) == bench.NOISE_STEP_S
        assert float(amplitude) == pytest.approx(chosen[name], rel=1e-5, abs=0)


# Simulations on the extracted comparator at tt_3v3_27c

# Injected input noise, about 0.62 LSB at 3.3 V and more than twenty times
# the 0.16 mV the bench gives at ss_2v5_125c, and the S-curve that measures
# it. ngspice restarts its
# random sequence at each tran of a deck, so every level sees the same
# draws and the decisions a level, not the levels times the decisions, set
# the statistical error: about 3.5 % at 500 decisions.
INJECTED_V = 4e-3
INJECTED_SPAN = (-2, -1, 0, 1, 2)
INJECTED_DECISIONS = 500


def test_s_curve_returns_the_injected_input_noise(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is not extracted; run signoff extract first"
    bench = load_bench()
    header = write_header(tmp_path)

    # Hold one draw from the start of each low phase to the next
    change = bench.FIRST_EDGE_S + bench.HIGH_S + 3e-9
    source = (f"Vnoise inp inp_clean trrandom(2 {bench.PERIOD_S:g} {change:g} "
              f"{INJECTED_V:g} 0)\n")
    levels = [span * INJECTED_V for span in INJECTED_SPAN]
    print(f"S-curve of {len(levels)} levels x {INJECTED_DECISIONS} decisions, "
          f"{INJECTED_V * 1e3:g} mV rms in series with INP, no device noise", flush=True)

    start = time.monotonic()
    highs = bench.s_curve(tmp_path, header, NETLIST, VDD / 2, levels, INJECTED_DECISIONS,
                          VDD, "injected", source)
    elapsed = time.monotonic() - start
    fit = fit_s_curve(levels, highs, [INJECTED_DECISIONS] * len(levels))
    print(f"OUTP high {' '.join(map(str, highs))}; fit mean {fit.mean_v * 1e6:.1f} uV, "
          f"sigma {fit.sigma_v * 1e6:.1f} uV against {INJECTED_V * 1e6:.0f} uV "
          f"({fit.sigma_v / INJECTED_V - 1:+.2%}), in {elapsed:.0f} s")
    assert fit.sigma_v == pytest.approx(INJECTED_V, rel=0.10, abs=0)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# The fitted noise of the pair alone over the hand calculation. The pair
# keeps adding noise after the hand calculation's integration ends, so the
# ratio sits above 1 (1.27 in the run of these tests with the bench's 200 ps
# noise step, 1.17 with a 100 ps step and other draws). A factor of 2 in the
# injected density moves it by sqrt 2, to 0.898 or 1.80, and a factor of 2
# in sigma to 0.64 or 2.54, all outside the band. The bench's 5 levels of
# 100 decisions fit sigma to about 8 % (one standard error), so the band's
# edges lie 2.3 and 3.6 errors from 1.27.
HAND_BAND = (0.9, 1.5)


def test_bench_pair_noise_agrees_with_the_hand_calculation(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is not extracted; run signoff extract first"
    header = write_header(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=f"{VDD:g}",
                       SIGNOFF_TEMP=f"{TEMPERATURE_C:g}", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(NETLIST), OMP_NUM_THREADS="1")
    print("noise bench, input pair alone, decision 1, tt_3v3_27c", flush=True)

    start = time.monotonic()
    done = subprocess.run([sys.executable, str(BENCH), "--devices", "pair",
                           "--common-modes", "1"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    elapsed = time.monotonic() - start
    print(done.stdout)
    assert done.returncode == 0, done.stderr[-2000:]
    values = figures(done.stdout)
    ratio = values["noise_d1_lsb"] / values["hand_d1_lsb"]
    print(f"fit {values['noise_d1_lsb']:.4f} LSB, hand {values['hand_d1_lsb']:.4f} LSB, "
          f"ratio {ratio:.3f}, in {elapsed:.0f} s")
    assert values["input_noise_lsb"] == values["noise_d1_lsb"]
    assert HAND_BAND[0] <= ratio <= HAND_BAND[1]
