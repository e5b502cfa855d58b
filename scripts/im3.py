"""Two-tone intermodulation of the input transconductor from the bench record."""
import os
import sys

import numpy as np

RECORD = "im3_record.txt"
COLUMNS = ("time", "vid", "vgate", "iod_main", "iod_noaux")
RECORD_S = 1e-6
TONES_MHZ = (79, 81)
PRODUCTS_MHZ = (77, 83)
# each product with the tone it takes twice and the one it takes once
PRODUCT_TONES = {77: (79, 81), 83: (81, 79)}


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if tuple(header) != COLUMNS:
        raise RecordError(f"unexpected columns {header}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError("non-numeric entries in the record")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise RecordError("ragged record")
    if not np.all(np.isfinite(data)):
        raise RecordError("non-finite values in the record")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def last_period(record):
    """Return the samples of the last coherent 1 us, on a uniform grid."""
    time = record["time"]
    if len(time) < 3:
        raise RecordError("record too short")
    steps = np.diff(time)
    step = np.median(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise RecordError("time steps are not uniform")
    count = int(round(RECORD_S / step))
    if abs(count * step - RECORD_S) > 1e-6 * RECORD_S:
        raise RecordError("the step does not divide 1 us")
    if len(time) < count + 1 or count < 4 * max(PRODUCTS_MHZ):
        raise RecordError("record shorter than 1 us")
    window = slice(len(time) - 1 - count, len(time) - 1)
    return {name: values[window] for name, values in record.items()}


def spectrum(samples):
    """Complex amplitude of each 1 MHz bin."""
    return np.fft.rfft(samples) * 2.0 / len(samples)


def intermodulation(current):
    """Worse third-order product against the weaker fundamental, in dBc."""
    lines = np.abs(spectrum(current))
    weaker = min(lines[f] for f in TONES_MHZ)
    worse = max(lines[f] for f in PRODUCTS_MHZ)
    if weaker <= 0:
        raise RecordError("no fundamental in the output")
    return 20 * np.log10(max(worse, 1e-30) / weaker)


def product_phase(current):
    """Phase of the worse third-order product against a memoryless one, in degrees:
    0 for an expansive term and +-180 for a compressive one."""
    lines = spectrum(current)
    worse = max(PRODUCTS_MHZ, key=lambda f: abs(lines[f]))
    twice, once = PRODUCT_TONES[worse]
    reference = 2 * np.angle(lines[twice]) - np.angle(lines[once])
    phase = np.degrees(np.angle(lines[worse]) - reference)
    return (phase + 180.0) % 360.0 - 180.0


def transconductance(current, voltage):
    """Mean of |I_od / V_id| at the two tones."""
    out = spectrum(current)
    into = spectrum(voltage)
    if min(abs(into[f]) for f in TONES_MHZ) <= 0:
        raise RecordError("no input tones")
    return np.mean([abs(out[f] / into[f]) for f in TONES_MHZ])


def measure(path):
    samples = last_period(read_record(path))
    gate = np.mean([abs(spectrum(samples["vgate"])[f] / spectrum(samples["vid"])[f])
                    for f in TONES_MHZ])
    return {
        "im3_dbc": intermodulation(samples["iod_main"]),
        "im3_noaux_dbc": intermodulation(samples["iod_noaux"]),
        "im3_phase_deg": product_phase(samples["iod_main"]),
        "im3_noaux_phase_deg": product_phase(samples["iod_noaux"]),
        "gm_in_us": 1e6 * transconductance(samples["iod_main"], samples["vid"]),
        "gm_noaux_us": 1e6 * transconductance(samples["iod_noaux"], samples["vid"]),
        "coupling_loss_db": -20 * np.log10(gate),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("im3: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(os.path.join(folder, RECORD))
    except RecordError as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
