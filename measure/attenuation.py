# ------------------------------------------------------------------------------
# measure/attenuation.py    post script of the AC bench with att high
# ------------------------------------------------------------------------------

from measure.core import (CODES, MeasureError, gain_db, gain_steps, largest,
                          read_ac, smallest, upper_corner_hz)
from measure.post import run, signoff_dir

REFERENCE_HZ = 10e6


def measure_code(folder, code):
    attenuated = folder / f"att_code{code:02d}.txt"
    through = folder / f"through_code{code:02d}.txt"
    freq, h = read_ac(attenuated)
    try:
        gain = gain_db(freq, h, REFERENCE_HZ)
        upper = upper_corner_hz(freq, h, REFERENCE_HZ)
    except MeasureError as error:
        raise MeasureError(f"{attenuated}: {error}") from None
    freq, h = read_ac(through)
    try:
        gain_through = gain_db(freq, h, REFERENCE_HZ)
    except MeasureError as error:
        raise MeasureError(f"{through}: {error}") from None
    return gain, upper, gain_through - gain


def measure():
    folder = signoff_dir()

    # Gather the failures of every code before giving up
    results, problems = [], []
    for code in range(CODES):
        try:
            results.append(measure_code(folder, code))
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))

    gains = [gain for gain, _, _ in results]
    uppers = [upper / 1e6 for _, upper, _ in results]
    losses = [loss for _, _, loss in results]
    _, step_min, step_max = gain_steps(gains)

    figures = []
    for code in range(CODES):
        figures += [(f"gain_code{code:02d}_db", gains[code]),
                    (f"bw_code{code:02d}_mhz", uppers[code]),
                    (f"loss_code{code:02d}_db", losses[code])]
    figures += [("gain_top_db",    gains[-1]),
                ("gain_bottom_db", gains[0]),
                ("step_min_db",    step_min),
                ("step_max_db",    step_max),
                ("bw_min_mhz",     smallest(uppers)),
                ("loss_min_db",    smallest(losses)),
                ("loss_max_db",    largest(losses))]
    return figures


if __name__ == "__main__":
    run(measure)
