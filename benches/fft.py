"""FFT bench of the extracted converter"""

import math
import os
import sys
from pathlib import Path

from kiesa.analysis.carry import conversions, read_conversions
from kiesa.analysis.fft import (analyse, check_coherent, coherent_cycles, read_noise,
                                write_record)
from kiesa.analysis.sar import CODES, DECISIONS, linearity, transition_levels
from kiesa.drivers import read_side
from kiesa.sim import bench_environment, finish_ngspice, start_ngspice
from kiesa.sizing import read_design
from kiesa.weights import GROUP_PINS, measure_weights

ROOT = Path.cwd()
LIBRARY = ROOT / "build" / "rtl" / "sar_logic.so"
LOGIC = ROOT / "benches" / "sar_logic.spice"
NOISE = ROOT / "benches" / "fft_noise.toml"
DESIGN = ROOT / "design" / "sar10.toml"

# Record of the CI form; the full form runs with --at points=1024
POINTS = 24
RATE_HZ = 1e6

# Tone below the measured full scale
BACKOFF_DB = 0.5

# Boltzmann's constant in J/K
BOLTZMANN = 1.380649e-23

# Clock edges as the logic sees them in the other benches, whose analog clock
# pulse(0 VDD 0 100p 100p 31.15n 62.5n) crosses VDD/2 at 0.05 ns and 31.3 ns
# and reaches the logic through the 1 ns read bridge
CYCLE_NS = 62.5
RISE_NS = 1.05
FALL_NS = 32.3

# Conversion i of a run starts at the first rising edge after RESET falls at
# 200 ns, 251.05 ns, and i us later. From a conversion's start, SAMPLE falls
# at 156.25 ns, decision 1 starts at 187.5 ns and decision 10 is read at
# 781.25 ns.
RESET_NS = 200
FIRST_NS = 251.05
PERIOD_NS = 1000.0

# The comparator's noise reaches the top plates from 15 ns after SAMPLE
# falls to 800 ns, after the last decision is read. It takes a new value
# 7.7 ns after each decision is read, clear of the bridges' edges, since
# breakpoints a few fs apart stop the transient. The sampled noise takes its
# next value 5 ns after the comparator's noise starts, while the switches
# are open.
ENABLE_NS = 171.25
ENABLE_END_NS = 800.0
NOISE_CHANGE_NS = 7.7
SAMPLED_CHANGE_NS = 176.25

# Each top plate takes the comparator's noise through 1 fF from a source
# behind 2 Mohm, so that each new value settles in 2 ns with no step on the
# floating plate
INJECTION_F = 1e-15
INJECTION_OHM = 2e6

# The charge tolerance is ten times ngspice's 1e-14 C. On a conversion of the
# power deck at ss 125 C and 3.3 V it moved the top plates by at most 0.07 LSB
# at decisions 2 to 10 and took 0.65 of the time. 1e-12 C flipped a decision.
OPTIONS = ".options klu chgtol=1e-13"


def clock_file(path, conversions_count):
    """Write the clock's edges in d_source form to the end of a run."""
    lines = ["* clock of the SAR logic, time and state", "0.0 0s"]
    stop = FIRST_NS + (conversions_count + 1) * PERIOD_NS
    cycle = 0
    while cycle * CYCLE_NS < stop:
        lines += [f"{cycle * CYCLE_NS + RISE_NS:.4f}e-9 1s",
                  f"{cycle * CYCLE_NS + FALL_NS:.4f}e-9 0s"]
        cycle += 1
    path.write_text("\n".join(lines) + "\n")


def injection(side):
    """The comparator's noise path to one top plate."""
    return [f"Bnoise{side} noise{side} 0 v=v(enable)*v(random{side})",
            f"Rnoise{side} noise{side} inject{side} {INJECTION_OHM:g}",
            f"Cnoise{side} inject{side} xdut.top{side} {INJECTION_F:g}"]


def run_deck(header, netlist, vdd, tone, count, noise, seed):
    """Deck of count conversions of a tone, the first of them to be dropped.

    tone holds the differential peak amplitude and offset in V, the frequency
    in Hz and the phase in degrees at the first conversion's start. noise
    holds the sampled and the comparator's noise of each side in V rms, and
    seed starts the run's random sources, so that each run of a record draws
    its own.
    """
    sampled_sigma, comparator_sigma = noise
    amplitude, offset, frequency, phase = tone
    stop = FIRST_NS + (count - 1) * PERIOD_NS + 1020
    noise_delay = (FIRST_NS + CYCLE_NS / 2 + NOISE_CHANGE_NS) % CYCLE_NS
    pins = " ".join(GROUP_PINS)
    middle = vdd / 2

    # Keep only the vectors that the record needs, since ngspice otherwise
    # holds every node of the extracted cell at every time point, about 16 GB
    # for a run of 513 conversions
    vectors = "v(topp) v(topn) v(latch) v(valid) " + " ".join(
        f"v(c{bit})" for bit in range(DECISIONS - 1, -1, -1))
    lines = ["fft bench: coherent conversions of a sine near fs/2 by the extracted sar10",
             f".include {header}", f".include {netlist}", f".include {LOGIC}",
             f"Vdd vdd 0 {vdd:g}",
             f"Vreset reset 0 pwl(0 {vdd:g} {RESET_NS}n {vdd:g} {RESET_NS + 0.1:g}n 0)",
             "",
             "* Tone through 50 ohm and the sampled kT/C noise of each side",
             f"Vinp inp_source 0 sin({middle + offset / 2:.9g} {amplitude / 2:.9g} "
             f"{frequency:.12g} 0 0 {phase:.9f})",
             f"Vinn inn_source 0 sin({middle - offset / 2:.9g} {-amplitude / 2:.9g} "
             f"{frequency:.12g} 0 0 {phase:.9f})",
             "Rinp inp_source inp_sampled 50", "Rinn inn_source inn_sampled 50",
             f"Vsampledp inp_sampled inp trrandom(2 {PERIOD_NS:g}n "
             f"{FIRST_NS + SAMPLED_CHANGE_NS:g}n {sampled_sigma:.6g} 0)",
             f"Vsampledn inn_sampled inn trrandom(2 {PERIOD_NS:g}n "
             f"{FIRST_NS + SAMPLED_CHANGE_NS:g}n {sampled_sigma:.6g} 0)",
             "",
             "* The comparator's input-referred noise, a held value for each decision.",
             "* These sources come before the logic and the converter: in the other",
             "* order the same deck ran ten times slower at ss 2.5 V 125 C.",
             f"Venable enable 0 pulse(0 1 {FIRST_NS + ENABLE_NS:g}n 1n 1n "
             f"{ENABLE_END_NS - ENABLE_NS - 1:g}n {PERIOD_NS:g}n)",
             f"Vrandomp randomp 0 trrandom(2 {CYCLE_NS:g}n {noise_delay:g}n "
             f"{comparator_sigma:.6g} 0)",
             f"Vrandomn randomn 0 trrandom(2 {CYCLE_NS:g}n {noise_delay:g}n "
             f"{comparator_sigma:.6g} 0)",
             *injection("p"), *injection("n"),
             "",
             "* Logic and converter",
             f"Xlogic reset outp outn sample latch {pins} c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid "
             f"sar_logic_clocked vdd={vdd:g} library=\"{LIBRARY}\" clock=\"clock.txt\"",
             f"Xdut vdd 0 inp inn sample latch {pins} outp outn sar10",
             "Coutp outp 0 5f", "Coutn outn 0 5f",
             "Etopp topp 0 xdut.topp 0 1", "Etopn topn 0 xdut.topn 0 1",
             "", OPTIONS, ".control", "set wr_vecnames", "set wr_singlescale",
             "set numdgt=10", f"save {vectors}", f"setseed {seed}", f"tran 4n {stop:g}n",
             f"wrdata conversions.txt {vectors}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def whole_number(name, default):
    """A whole-number parameter of the run, at least 1."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = int(float(text))
    except ValueError:
        sys.exit(f"fft.py: {name} is {text!r}, not a number")
    if value != float(text) or value < 1:
        sys.exit(f"fft.py: {name} is {text!r}, not a whole number of 1 or more")
    return value


def main():
    # Environment of the run
    run = bench_environment("fft.py", ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                       "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    folder, header, netlist = run["SIGNOFF_DIR"], run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    vdd, temperature, corner = run["SIGNOFF_VDD"], run["SIGNOFF_TEMP"], run["SIGNOFF_CORNER"]
    if not LIBRARY.is_file():
        sys.exit(f"fft.py: {LIBRARY} is not built; run make rtl")
    points = whole_number("SIGNOFF_POINTS", POINTS)
    chunks = whole_number("SIGNOFF_CHUNKS", 1)
    if points % chunks:
        sys.exit(f"fft.py: {points} points do not split into {chunks} runs")

    started = []
    try:
        # Tone and noise
        cycles = coherent_cycles(points)
        check_coherent(points, cycles)
        comparator_lsb, passives = read_noise(NOISE, corner)
        if os.environ.get("SIGNOFF_COMPARATOR_NOISE_LSB") is not None:
            comparator_lsb = float(os.environ["SIGNOFF_COMPARATOR_NOISE_LSB"])
            if not (math.isfinite(comparator_lsb) and comparator_lsb >= 0):
                raise ValueError(f"the comparator's noise is {comparator_lsb} LSB")
        side = read_side(read_design(DESIGN), passives).total

        # Measured full scale, with the noise path's capacitors on the top plates
        loads = [f"Cweightp 0 xdut.topp {INJECTION_F:g}", f"Cweightn 0 xdut.topn {INJECTION_F:g}"]
        weights = measure_weights(folder, header, netlist, vdd, loads)
        levels = transition_levels(weights.p, weights.n, vdd)
        lsb = linearity(levels).lsb
        full_scale = lsb * CODES
        offset = float(levels[0] + levels[-1]) / 2
        amplitude = full_scale / 2 * 10 ** (-BACKOFF_DB / 20)
        frequency = cycles / points * RATE_HZ

        # Noise sources
        sampled_sigma = math.sqrt(BOLTZMANN * (temperature + 273.15) / side)
        comparator_sigma = (comparator_lsb * lsb / math.sqrt(2)
                            * (side + INJECTION_F) / INJECTION_F)
        print(f"* full scale {full_scale * 1e3:.3f} mV peak to peak, LSB {lsb * 1e3:.4f} mV, "
              f"offset {offset * 1e3:+.3f} mV; tone {amplitude * 1e3:.3f} mV peak at "
              f"{frequency / 1e3:.4f} kHz, {cycles} cycles in {points} points", flush=True)
        print(f"* sampled noise {sampled_sigma * 1e6:.2f} uV rms a side on "
              f"{side * 1e15:.1f} fF ({math.sqrt(2) * sampled_sigma / lsb:.4f} LSB rms "
              f"differential); comparator noise {comparator_lsb:.4f} LSB rms, "
              f"{comparator_sigma:.4f} V rms a side behind {INJECTION_F * 1e15:g} fF",
              flush=True)

        # Runs, each from a reset, with one conversion to drop
        per_run = points // chunks
        for chunk in range(chunks):
            run_folder = folder / f"run_{chunk + 1}"
            run_folder.mkdir(parents=True, exist_ok=True)
            phase = math.fmod(360 * frequency * (chunk * per_run - 1) * PERIOD_NS * 1e-9, 360)
            tone = (amplitude, offset, frequency, phase)
            clock_file(run_folder / "clock.txt", per_run + 1)
            path = run_folder / "fft.sp"
            path.write_text(run_deck(header, netlist, vdd, tone, per_run + 1,
                                     (sampled_sigma, comparator_sigma), chunk + 1))
            started.append((run_folder, start_ngspice(path, run_folder)))
        print(f"* converting {points} points in {chunks} run(s) of {per_run + 1} conversions",
              flush=True)
        codes = []
        for _, (process, log) in started:
            finish_ngspice(process, log)
        for run_folder, _ in started:
            found = conversions(read_conversions(run_folder / "conversions.txt"), vdd,
                                per_run + 1)
            codes += [conversion.code for conversion in found[1:]]
        write_record(folder / "fft_codes.txt", codes, corner, cycles)
        result = analyse(codes, cycles)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"fft.py: {error}")
    finally:
        # End the runs that a failed one leaves behind
        for _, (process, _) in started:
            if process.poll() is None:
                process.kill()
                process.wait()

    # Spectrum and the logic's time steps, as notes
    print(f"* codes {min(codes)} to {max(codes)}; largest spur in bin {result.spur_bin}, "
          f"{-result.sfdr_db:.2f} dB of the tone")
    behind = sum(log.read_text(errors="replace").count("XSPICE time is behind vtime")
                 for _, (_, log) in started)
    print(f"* d_cosim printed 'XSPICE time is behind vtime' {behind} times in "
          f"{points + chunks} conversions")

    # Figures
    for name, value in result.figures().items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
