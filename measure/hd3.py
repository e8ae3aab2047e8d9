# ------------------------------------------------------------------------------
# measure/hd3.py    post script of the third-harmonic bench
# ------------------------------------------------------------------------------

from measure.core import MeasureError, read_transient, third_harmonic
from measure.post import run, setting, signoff_dir

ENDS = (("bottom", 0), ("top", 15))


def measure():
    folder = signoff_dir()
    settings, problems = {}, []
    for name, kind in (("TONE_HZ", float), ("CYCLES", int)):
        try:
            settings[name] = setting(name, kind)
        except MeasureError as error:
            problems.append(str(error))

    # Read both records before measuring either
    records = {}
    for end, code in ENDS:
        try:
            records[end] = read_transient(folder / f"tran_code{code:02d}.txt")
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))

    tone_hz, cycles = settings["TONE_HZ"], settings["CYCLES"]
    hd3, swing = {}, {}
    for end, code in ENDS:
        try:
            hd3[end], amplitude = third_harmonic(*records[end], tone_hz, cycles)
        except MeasureError as error:
            raise MeasureError(f"{folder / f'tran_code{code:02d}.txt'}: {error}") from None
        swing[end] = 2.0 * amplitude * 1e3

    return [("hd3_bottom_dbc",     hd3["bottom"]),
            ("hd3_top_dbc",        hd3["top"]),
            ("swing_bottom_mvppd", swing["bottom"]),
            ("swing_top_mvppd",    swing["top"])]


if __name__ == "__main__":
    run(measure)
