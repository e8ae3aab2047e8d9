# ------------------------------------------------------------------------------
# measure/hd3.py    post script of the third-harmonic bench
# ------------------------------------------------------------------------------

from measure.core import MeasureError, read_transient, third_harmonic
from measure.post import run, setting, signoff_dir

CODES_OF_ENDS = {"bottom": 0, "top": 15}


def ends_setting():
    # ENDS names the records that the run made, such as "bottom,top"
    names = [name.strip() for name in setting("ENDS", str).split(",")]
    unknown = [name for name in names if name not in CODES_OF_ENDS]
    if unknown or not names:
        raise MeasureError(f"ENDS: unknown end {', '.join(unknown) or '(none)'}")
    return [(name, CODES_OF_ENDS[name]) for name in names]


def measure():
    folder = signoff_dir()
    settings, problems = {}, []
    for name, kind in (("TONE_HZ", float), ("CYCLES", int)):
        try:
            settings[name] = setting(name, kind)
        except MeasureError as error:
            problems.append(str(error))
    try:
        ends = ends_setting()
    except MeasureError as error:
        problems.append(str(error))
        ends = []

    # Read every record before measuring any
    records = {}
    for end, code in ends:
        try:
            records[end] = read_transient(folder / f"tran_code{code:02d}.txt")
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))

    tone_hz, cycles = settings["TONE_HZ"], settings["CYCLES"]
    figures = []
    for end, code in ends:
        try:
            hd3, amplitude = third_harmonic(*records[end], tone_hz, cycles)
        except MeasureError as error:
            raise MeasureError(f"{folder / f'tran_code{code:02d}.txt'}: {error}") from None
        figures += [(f"hd3_{end}_dbc", hd3), (f"swing_{end}_mvppd", 2.0 * amplitude * 1e3)]
    return figures


if __name__ == "__main__":
    run(measure)
