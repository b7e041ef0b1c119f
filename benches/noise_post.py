"""Input-referred noise of each block at 2 MHz, from the noise bench's raw file."""

import math
import os
import re
import sys
from pathlib import Path

BLOCKS = [
    ("gm12", "xdut.xgm12."),
    ("gm34", "xdut.xcore.xgm34."),
    ("quad", "xdut.xcore.xquad."),
    ("gm56", "xdut.xcore.xgm56."),
    ("cmfb", "xdut.xcmfb."),
    ("bias", "xdut.xbias."),
    ("ctrl", "xdut.xctrl."),
]

# Device totals must add up to the output density within this fraction
SUM_TOLERANCE = 1e-3


def fail(message):
    sys.exit(f"noise_post: {message}")


def read_raw(path):
    """Return {name: value} for a one-point ASCII raw file."""
    data, points = read_points(path)
    if points != 1:
        fail(f"{path} holds {points} frequencies, expected 1")
    return {name: values[0] for name, values in data.items()}


def read_sweep(path, least=2):
    """Return {name: values} for the spectra of an ASCII raw file of at least this many frequencies."""
    data, points = read_points(path)
    if points < least:
        fail(f"{path} holds {points} frequencies, expected at least {least}")
    if "frequency" not in data or data["frequency"][0] <= 0 or any(
            high <= low for low, high in zip(data["frequency"], data["frequency"][1:])):
        fail(f"{path} has no frequency that rises from above zero")
    return data


def read_points(path):
    """Return {name: [value at each point]} and the number of points of an ASCII raw file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        fail(f"{path} is not an ASCII raw file")

    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        fail(f"{path} is not an ASCII raw file")
    if header.get("Plotname", "Noise Spectral Density Curves") != "Noise Spectral Density Curves":
        fail(f"{path} holds {header['Plotname']}, not noise spectra")
    if points < 1:
        fail(f"{path} holds no frequency")

    listed = [line.split() for line in lines[names_at:names_at + count]]
    if len(listed) != count or any(len(words) < 2 for words in listed):
        fail(f"{path} is truncated or garbled")
    names = [words[1] for words in listed]
    tokens = " ".join(lines[values_at:]).split()
    if len(names) != count or len(tokens) != points * (count + 1):
        fail(f"{path} is truncated or garbled")
    rows = [tokens[point * (count + 1):(point + 1) * (count + 1)] for point in range(points)]
    if any(row[0] != str(point) for point, row in enumerate(rows)):
        fail(f"{path} is truncated or garbled")
    try:
        values = [[float(token) for token in row[1:]] for row in rows]
    except ValueError:
        fail(f"{path} has a non-numeric value")
    if not all(math.isfinite(value) for row in values for value in row):
        fail(f"{path} has a NaN or infinite value")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}, points


def device_totals(data):
    """Keep the total of each noisy device and drop its separate sources."""
    names = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = data[name]
    return totals


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    data = read_raw(Path(folder) / "noise.raw")

    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in data:
            fail(f"noise.raw has no {name}")
    if abs(data["frequency"] - 2e6) > 1:
        fail(f"noise.raw is at {data['frequency']:g} Hz, expected 2 MHz")
    output = data["onoise_spectrum"]
    if not (output > 0 and data["inoise_spectrum"] > 0):
        fail("noise.raw holds a zero noise density")
    gain = output / data["inoise_spectrum"]

    # Device densities add as powers
    totals = device_totals(data)
    power = sum(value ** 2 for value in totals.values())
    if abs(power / output ** 2 - 1) > SUM_TOLERANCE:
        fail(f"device densities add to {math.sqrt(power):g} V/rtHz, "
             f"the output density is {output:g} V/rtHz")

    # Group by instance path
    groups = {block: [] for block, _ in BLOCKS}
    groups["other"] = []
    for name, value in totals.items():
        path = re.sub(r"^onoise[._]([a-z]\.)?", "", name)
        block = next((block for block, prefix in BLOCKS if path.startswith(prefix)), "other")
        groups[block].append(value ** 2)
    for block, prefix in BLOCKS:
        if not groups[block]:
            fail(f"noise.raw has no device under {prefix}")

    for block, powers in groups.items():
        print(f"vn_{block}_nv = {math.sqrt(sum(powers)) / gain * 1e9:.3f}")


if __name__ == "__main__":
    main()
