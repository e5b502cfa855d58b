#!/usr/bin/env python3
"""In-band tone amplitude of the modulator's output code, by a single-bin DFT."""
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.shape[1] < 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-numeric values")
    return data


def read_codes(path):
    try:
        data = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.ndim != 1:
        raise MeasureError(f"{path} must hold one code a line")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-numeric values")
    return data


def decode_codes(data, period, first_edge, cycles, vdd):
    # ngspice wrdata writes a time and a value column for every vector
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time column is not increasing")

    # the code decided at edge n is read at edge n + 1, half a period after dout settles
    instants = first_edge + period * (np.arange(cycles) + 1)
    if instants[-1] > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")

    codes = np.zeros(cycles)
    for bit in range(data.shape[1] // 2):
        level = np.interp(instants, time, data[:, 2 * bit + 1])
        undecided = np.abs(level - vdd / 2) < 0.25 * vdd
        if np.any(undecided):
            raise MeasureError(f"dout{bit} is between levels at {np.count_nonzero(undecided)} samples")
        codes += np.where(level > vdd / 2, 1.0, -1.0)
    return codes


def tone_amplitude(codes, frequency, period):
    n = np.arange(len(codes))
    phasor = np.sum(codes * np.exp(-2j * math.pi * frequency * period * n))
    return 2 * abs(phasor) / len(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of dout0, dout1, dout2, or with --codes the record's codes")
    parser.add_argument("--codes", action="store_true", help="the file holds the record's codes, one a line")
    parser.add_argument("--period", type=float, default=3.125e-9)
    parser.add_argument("--first-edge", type=float, help="time of the first rising clock edge")
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--record", type=int, default=256)
    parser.add_argument("--frequency", type=float, default=80e6)
    parser.add_argument("--level-dbfs", type=float, default=-6.0)
    parser.add_argument("--full-scale", type=float, default=3.0, help="code amplitude at 0 dBFS")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--bits", type=int, default=3)
    args = parser.parse_args(argv)

    try:
        if args.codes:
            record = read_codes(args.wave)
            if len(record) != args.record:
                raise MeasureError(f"{len(record)} codes, expected {args.record}")
        else:
            if args.first_edge is None or args.vdd is None:
                raise MeasureError("--first-edge and --vdd are needed to read dout")
            data = read_columns(args.wave, args.bits)
            codes = decode_codes(data, args.period, args.first_edge, args.settle + args.record, args.vdd)
            record = codes[args.settle:]
        cycles_in_record = args.frequency * args.period * args.record
        if abs(cycles_in_record - round(cycles_in_record)) > 1e-9:
            raise MeasureError("tone is not coherent with the record")
        amplitude = tone_amplitude(record, args.frequency, args.period)
        if amplitude <= 0:
            raise MeasureError("no tone in the record")
    except MeasureError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1

    ideal = args.full_scale * 10 ** (args.level_dbfs / 20)
    print(f"tone_amplitude = {amplitude:.6g}")
    print(f"mean_code = {np.mean(record):.6g}")
    print(f"stf_error_db = {20 * math.log10(amplitude / ideal):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
