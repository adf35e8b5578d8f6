#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ntf_loop.py    behavioural time-domain run of the noise-shaping loop
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np


class LoopError(Exception):
    pass


# ============================================================================
# Loop
# ============================================================================

BITS       = 10
SAMPLES    = 1 << 16
AMPLITUDE  = 0.5
SIGNAL_BIN = 131

# The out-of-band noise lies about 55 dB above the in-band floor. A Hann
# window leaked enough of it into the band to read 0.2 dB low, so the
# four-term Blackman-Harris window is used, with a wider guard.
GUARD_BINS = 5


def convert(inputs, beta, a_rs, g, k_ef, tap_ratio, bits=BITS):
    """Output codes (in volts) and quantisation errors of the loop for a
    sequence of inputs, full scale +-1 V. A sum outside the quantiser's range
    raises LoopError, so an unstable loop gives no figure."""
    step = 2.0 / (1 << bits)
    top = (1 << (bits - 1)) - 1
    held = 0.0
    residues = [0.0, 0.0]
    outputs = np.empty(len(inputs))
    errors = np.empty(len(inputs))
    for index, sample in enumerate(inputs):
        # injection of the last two residues through C_R1 and the inverted C_R2
        injected = k_ef * (residues[0] - tap_ratio * residues[1])
        total = sample + injected + g * held

        # SAR decision, a mid-tread uniform quantiser
        level = round(total / step)
        if abs(level) > top:
            raise LoopError(f"the quantiser overloads at sample {index} (sum {total:.3g} V), so the loop has no figure")
        output = level * step

        # residue sampling and charge sharing with C_int
        residue = sample + injected - output
        held = (1.0 - beta) * held + beta * a_rs * residue
        residues = [residue, residues[0]]
        outputs[index] = output
        errors[index] = output - total
    return outputs, errors


# ============================================================================
# Spectrum
# ============================================================================

def blackman_harris(count):
    phases = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phases) + 0.14128 * np.cos(2 * phases) - 0.01168 * np.cos(3 * phases)


def in_band_power(outputs, osr, signal_bin, guard=GUARD_BINS):
    """Noise power in the band from DC to fs / (2 OSR), from the windowed
    spectrum, without DC and the bins next to the signal."""
    count = len(outputs)
    window = blackman_harris(count)
    spectrum = np.abs(np.fft.rfft(outputs * window)) ** 2
    edge = int(count / (2 * osr))
    bins = [index for index in range(guard, edge + 1) if abs(index - signal_bin) > guard]
    return 2.0 * spectrum[bins].sum() / (count * np.sum(window ** 2))


def suppression(beta, a_rs, g, k_ef, tap_ratio=0.5, osr=8.0, samples=SAMPLES, bits=BITS):
    """Suppression in dB of the in-band noise against an unshaped uniform
    quantiser, whose error power step^2 / 12 spreads evenly to fs / 2."""
    for name, value in (("beta", beta), ("a_rs", a_rs), ("g", g), ("k_ef", k_ef), ("tap_ratio", tap_ratio), ("osr", osr)):
        if not math.isfinite(value):
            raise LoopError(f"{name} is {value}, not a finite number")
    if not 0 < beta < 1:
        raise LoopError(f"beta is {beta}, outside (0, 1)")
    if osr < 1:
        raise LoopError(f"osr is {osr}, under 1")
    if SIGNAL_BIN + GUARD_BINS >= samples / (2 * osr):
        raise LoopError(f"{samples} samples leave no band beside the signal at osr {osr}")
    phases = 2 * np.pi * SIGNAL_BIN * np.arange(samples) / samples
    outputs, errors = convert(AMPLITUDE * np.sin(phases), beta, a_rs, g, k_ef, tap_ratio, bits)
    step = 2.0 / (1 << bits)
    flat = step ** 2 / 12 / osr
    return {
        "suppression_db": 10 * math.log10(flat / in_band_power(outputs, osr, SIGNAL_BIN)),
        "error_power_ratio": float(np.mean(errors ** 2)) / (step ** 2 / 12),
    }


# ============================================================================
# Command line
# ============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="behavioural run of the noise-shaping loop")
    for name in ("--beta", "--a-rs", "--g", "--k-ef"):
        parser.add_argument(name, type=float, required=True)
    parser.add_argument("--tap-ratio", type=float, default=0.5)
    parser.add_argument("--osr", type=float, default=8.0)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)
    try:
        figures = suppression(options.beta, options.a_rs, options.g, options.k_ef, options.tap_ratio, options.osr, options.samples)
    except LoopError as error:
        print(f"ntf_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
