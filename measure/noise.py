# ------------------------------------------------------------------------------
# measure/noise.py    largest input-referred noise contributors
# ------------------------------------------------------------------------------

import math
import re

from measure.core import MeasureError
from measure.post import run, signoff_dir

SHOWN = 8
# PSP and r3_cmc split each device's noise into parts; only the totals count
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal|1overf)$")
DEVICE = re.compile(r"^onoise_total_n\.(.+)\.(nsg13_\w+|nr1)$")


def read_values(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        # r3_cmc names hold spaces, as in "...nr1_body 1/f noise"
        match = re.fullmatch(r"\s*(\S.*?)\s+=\s+(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = value': '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: '{match[2]}' is not a finite number")
        values[match[1]] = value
    return values


def contributors(terms, gain, band_hz):
    """Input-referred density of each device in nV/rtHz, largest first."""
    found = {}
    for name, rms in terms.items():
        if PARTS.search(name):
            continue
        match = DEVICE.match(name)
        if match:
            found[match[1].removeprefix("xdut.")] = 1e9 * rms / math.sqrt(band_hz) / gain
    if not found:
        raise MeasureError("no device noise in the summary")
    return sorted(found.items(), key=lambda item: -item[1])


def measure():
    folder = signoff_dir()
    setup = read_values(folder / "noise_gain.txt")
    terms = read_values(folder / "noise_terms.txt")
    for name, table in (("gain", setup), ("band", setup), ("onoise_total", terms)):
        if name not in table:
            raise MeasureError(f"{name} is missing")
    gain, band = setup["gain"], setup["band"]
    if gain <= 0 or band <= 0 or terms["onoise_total"] <= 0:
        raise MeasureError("gain, band and onoise_total must be positive")

    ranked = contributors(terms, gain, band)
    shown = ranked[:SHOWN]
    resistors = [item for item in ranked if re.search(r"\.xr\w*$", item[0])]
    if not resistors:
        raise MeasureError("no poly resistor shows noise")
    if resistors[0] not in shown:
        shown.append(resistors[0])

    total = 1e9 * terms["onoise_total"] / math.sqrt(band) / gain
    figures = [("vn_band_nv", total)]
    figures += [("noise_" + name.replace(".", "_") + "_nv", value) for name, value in shown]
    return figures


if __name__ == "__main__":
    run(measure)
