#!/usr/bin/env python3
# In-band SNDR of the modulator's output record, one line a clock period
import argparse
import math
import sys

import numpy as np

DC_BINS = 3
SIGNAL_HALF_WIDTH = 2
BIT_TOLERANCE = 1e-3
STEP_TOLERANCE = 1e-6

# Half a bin off leaves about -30 dB at K + 3, where the loop's own noise is under -80 dB
LEAK_LIMIT_DB = -50.0


def fail(message):
    print(f"fft.py: {message}", file=sys.stderr)
    sys.exit(1)


def band_top(periods, osr):
    return periods // (2 * osr)


def read_record(path, periods, bits):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) != periods:
        fail(f"{path} holds {len(lines)} lines, not the {periods} periods asked for")

    times = np.empty(periods)
    values = np.empty(periods)
    for index, line in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            fail(f"{path} line {index + 1} is not a time and a value: '{line.strip()}'")
        if not (math.isfinite(time) and math.isfinite(value)):
            fail(f"{path} line {index + 1} is not a time and a value: '{line.strip()}'")
        if bits:
            bit = round(value)
            if bit not in (0, 1) or abs(value - bit) > BIT_TOLERANCE:
                fail(f"{path} line {index + 1}: {fields[1]} is not a bit")
            value = 2.0 * bit - 1.0
        times[index] = time
        values[index] = value

    step = times[1] - times[0]
    if not step > 0:
        fail(f"{path} line 2: time does not rise")
    steps = np.diff(times)
    wrong = np.flatnonzero(np.abs(steps - step) > STEP_TOLERANCE * step)
    if wrong.size:
        index = wrong[0]
        fail(f"{path} line {index + 2}: time step {steps[index]:.6e} s, not the first step's {step:.6e} s")
    return values


# Same rule as band_sndr in design/dsm_sizing.tcl, so the two can be compared. A periodic Hann
# window, then power in each bin. The signal is bins K - 2 to K + 2 (the main lobe is K +/- 1).
# Bins 0 to 2 hold the window's DC and are dropped. Every other bin from 3 to the band's top,
# floor(N / (2 OSR)), is noise or distortion. The noise sum is scaled by top / (noise bins), so
# that the signal and DC bins count as average noise.
def analyse(samples, cycles, osr):
    periods = len(samples)
    # np.hanning is the symmetric window, which is not coherent and leaks past K +/- 1
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(periods) / periods)
    power = np.abs(np.fft.rfft(samples * window)) ** 2

    top = band_top(periods, osr)
    band = range(DC_BINS, top + 1)
    noise_bins = [k for k in band if abs(k - cycles) > SIGNAL_HALF_WIDTH]
    signal_bins = [k for k in band if k not in noise_bins]
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum() * top / len(noise_bins)
    if not signal > 0:
        fail(f"the signal's bins {cycles - SIGNAL_HALF_WIDTH} to {cycles + SIGNAL_HALF_WIDTH} hold nothing")

    # Coherence first, because half a bin off splits the signal evenly between K and K + 1
    leak = max((cycles - SIGNAL_HALF_WIDTH - 1, cycles + SIGNAL_HALF_WIDTH + 1), key=lambda k: power[k])
    level = 10 * math.log10(max(power[leak] / signal, 1e-300))
    if level > LEAK_LIMIT_DB:
        fail(f"the signal is not coherent: bin {leak} holds {level:.1f} dB of the signal, over {LEAK_LIMIT_DB:.0f} dB")

    strongest = band[int(np.argmax(power[DC_BINS:top + 1]))]
    if strongest != cycles:
        fail(f"the strongest in-band bin is {strongest}, not the signal's {cycles}")
    if not noise > 0:
        fail("the band holds no noise, so the SNDR has no bound")

    # Full scale is a sine of amplitude 1, which bits read as -1 and +1 reach
    sine_power = 2 * signal / (periods * np.sum(window ** 2))
    figures = {
        "sndr_db": 10 * math.log10(signal / noise),
        "signal_dbfs": 10 * math.log10(sine_power / 0.5),
        "noise_bins": len(noise_bins),
    }
    return figures, power, signal


def write_spectrum(path, power, signal):
    periods = 2 * (len(power) - 1)
    # an empty bin is written as -300 dB, so that every line holds a number
    levels = 10 * np.log10(np.maximum(power / signal, 1e-30))
    try:
        with open(path, "w") as handle:
            handle.write("# bin frequency_per_clock dB_of_signal\n")
            for k, level in enumerate(levels):
                handle.write(f"{k} {k / periods:.8f} {level:.3f}\n")
    except OSError as error:
        fail(f"cannot write {path}: {error}")


def main():
    parser = argparse.ArgumentParser(prog="fft.py", description="In-band SNDR of a coherently sampled record")
    parser.add_argument("record")
    parser.add_argument("--periods", type=int, required=True, help="samples in the record")
    parser.add_argument("--cycles", type=int, required=True, help="whole signal cycles in the record")
    parser.add_argument("--osr", type=int, required=True)
    parser.add_argument("--bits", action="store_true", help="values are bits 0 and 1, read as -1 and +1")
    parser.add_argument("--spectrum", help="text file for the one-sided spectrum")
    options = parser.parse_args()

    if options.osr < 1:
        fail(f"--osr {options.osr} is under 1")
    top = band_top(options.periods, options.osr)
    low = DC_BINS + SIGNAL_HALF_WIDTH
    high = top - SIGNAL_HALF_WIDTH - 1
    if not low <= options.cycles <= high:
        fail(f"--cycles {options.cycles} is outside {low} to {high}: the signal's bins must lie clear of "
             f"the DC bins and of the band's top bin {top}")

    samples = read_record(options.record, options.periods, options.bits)
    figures, power, signal = analyse(samples, options.cycles, options.osr)
    if options.spectrum:
        write_spectrum(options.spectrum, power, signal)
    print(f"sndr_db = {figures['sndr_db']:.4f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.4f}")
    print(f"noise_bins = {figures['noise_bins']}")


if __name__ == "__main__":
    main()
