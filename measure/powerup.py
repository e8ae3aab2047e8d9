# ------------------------------------------------------------------------------
# measure/powerup.py    top-code gain of the power-up bench
# ------------------------------------------------------------------------------

import math

from measure.core import MeasureError, read_transient, tone_amplitude
from measure.post import run, setting, signoff_dir


def measure():
    folder = signoff_dir()
    tone_hz, cycles = setting("TONE_HZ", float), setting("CYCLES", int)

    amplitudes = {}
    for name in ("load", "input"):
        path = folder / f"powerup_{name}.txt"
        try:
            amplitudes[name] = tone_amplitude(*read_transient(path), tone_hz, cycles)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    gain = 20.0 * math.log10(amplitudes["load"] / amplitudes["input"])
    return [("gain_top_db", gain),
            ("tone_load_mvppd", 2e3 * amplitudes["load"])]


if __name__ == "__main__":
    run(measure)
