#!/usr/bin/env python3
"""In-band SNDR of the modulator's output code, by a Hann-windowed FFT."""
import argparse
import math
import sys

import numpy as np

from tone import MeasureError, decode_codes, read_codes, read_columns

BAND = (79e6, 81e6)
HARMONICS = range(2, 10)
# a coherent tone under a Hann window lands on its own bin and the two beside it
SPREAD = 1


def fold(bin_index, points):
    bin_index %= points
    return min(bin_index, points - bin_index)


def spectrum(codes, tone_bin, period, band=BAND):
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 64:
        raise MeasureError(f"record of {points} samples is too short")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("record holds non-numeric values")
    fs = 1.0 / period
    low = math.ceil(band[0] * points * period)
    high = math.floor(band[1] * points * period)
    if not low + SPREAD <= tone_bin <= high - SPREAD:
        raise MeasureError(f"tone bin {tone_bin} lies outside the band, bins {low} to {high}")

    window = np.hanning(points + 1)[:points]
    power = np.abs(np.fft.rfft(codes * window)) ** 2
    band_bins = set(range(low, high + 1))
    signal_bins = set(range(tone_bin - SPREAD, tone_bin + SPREAD + 1))

    harmonics = {}
    harmonic_bins = set()
    for order in HARMONICS:
        centre = fold(order * tone_bin, points)
        bins = set(range(centre - SPREAD, centre + SPREAD + 1)) & (band_bins - signal_bins)
        if centre in band_bins and bins:
            harmonics[order] = bins
            harmonic_bins |= bins

    signal = sum(power[k] for k in signal_bins)
    if signal <= 0:
        raise MeasureError("no tone in the record")
    rest = [k for k in band_bins - signal_bins]
    noise_and_distortion = sum(power[k] for k in rest)
    noise_only = [k for k in rest if k not in harmonic_bins]
    if not noise_only:
        raise MeasureError("no noise bins left in the band")

    # the harmonic bins carry noise too, taken as the mean of the other noise bins
    noise = sum(power[k] for k in noise_only) * len(rest) / len(noise_only)

    # amplitude of a coherent tone from its windowed power
    amplitude = 2.0 * math.sqrt(signal / (points * np.sum(window ** 2)))

    result = {
        "points": points,
        "tone_mhz": tone_bin * fs / points / 1e6,
        "signal_amplitude": amplitude,
        "in_band_sndr_db": 10 * math.log10(signal / max(noise_and_distortion, 1e-300)),
        "snr_without_harmonics_db": 10 * math.log10(signal / max(noise, 1e-300)),
        "harmonics": {},
    }
    for order, bins in harmonics.items():
        level = sum(power[k] for k in bins)
        result["harmonics"][order] = {
            "mhz": fold(order * tone_bin, points) * fs / points / 1e6,
            "dbc": 10 * math.log10(max(level, 1e-300) / signal),
        }
    return result


def worst_harmonic(harmonics):
    if not harmonics:
        return None
    return max(harmonics, key=lambda order: harmonics[order]["dbc"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of dout0, dout1, dout2, or with --codes one code a line")
    parser.add_argument("--codes", action="store_true", help="the record holds codes, not dout waveforms")
    parser.add_argument("--period", type=float, default=3.125e-9)
    parser.add_argument("--first-edge", type=float, help="time of the first rising clock edge")
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--points", type=int, default=2048)
    parser.add_argument("--tone-bin", type=int, default=513)
    parser.add_argument("--full-scale", type=float, default=3.0, help="code amplitude at 0 dBFS")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        if args.codes:
            codes = read_codes(args.record)
            if len(codes) < args.settle + args.points:
                raise MeasureError(f"{len(codes)} codes, expected {args.settle + args.points}")
            codes = codes[:args.settle + args.points]
        else:
            if args.first_edge is None or args.vdd is None:
                raise MeasureError("--first-edge and --vdd are needed to read dout")
            data = read_columns(args.record, 3)
            codes = decode_codes(data, args.period, args.first_edge, args.settle + args.points, args.vdd)
        result = spectrum(codes[args.settle:], args.tone_bin, args.period)
    except MeasureError as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1

    print(f"tone_mhz = {result['tone_mhz']:.5f}")
    print(f"signal_dbfs = {20 * math.log10(result['signal_amplitude'] / args.full_scale):.3f}")
    print(f"in_band_sndr_db = {result['in_band_sndr_db']:.2f}")
    print(f"snr_without_harmonics_db = {result['snr_without_harmonics_db']:.2f}")
    for order in sorted(result["harmonics"]):
        harmonic = result["harmonics"][order]
        print(f"harmonic{order}_dbc = {harmonic['dbc']:.2f}")
        print(f"harmonic{order}_mhz = {harmonic['mhz']:.4f}")
    worst = worst_harmonic(result["harmonics"])
    if worst is not None:
        print(f"worst_harmonic = {worst}")
        print(f"worst_harmonic_dbc = {result['harmonics'][worst]['dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
