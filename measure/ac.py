# ------------------------------------------------------------------------------
# measure/ac.py    post script of the AC bench over the 16 codes
# ------------------------------------------------------------------------------

from measure.core import (CODES, MeasureError, gain_db, gain_steps, largest,
                          lower_corner_hz, max_over_min, read_ac, smallest,
                          upper_corner_hz)
from measure.post import run, signoff_dir

REFERENCE_HZ = 10e6


def measure_code(path):
    freq, h = read_ac(path)
    try:
        return (gain_db(freq, h, REFERENCE_HZ),
                upper_corner_hz(freq, h, REFERENCE_HZ),
                lower_corner_hz(freq, h, REFERENCE_HZ))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def measure():
    folder = signoff_dir()

    # Gather the failures of every code before giving up
    results, problems = [], []
    for code in range(CODES):
        try:
            results.append(measure_code(folder / f"ac_code{code:02d}.txt"))
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("\n".join(problems))

    gains = [gain for gain, _, _ in results]
    uppers = [upper / 1e6 for _, upper, _ in results]
    lowers = [lower / 1e6 for _, _, lower in results]
    _, step_min, step_max = gain_steps(gains)

    figures = []
    for code in range(CODES):
        figures += [(f"gain_code{code:02d}_db", gains[code]),
                    (f"bw_code{code:02d}_mhz", uppers[code]),
                    (f"flow_code{code:02d}_mhz", lowers[code])]
    figures += [("gain_top_db",    gains[-1]),
                ("gain_bottom_db", gains[0]),
                ("step_min_db",    step_min),
                ("step_max_db",    step_max),
                ("bw_min_mhz",     smallest(uppers)),
                ("bw_max_mhz",     largest(uppers)),
                ("bw_ratio",       max_over_min(uppers)),
                ("f_low_max_mhz",  largest(lowers))]
    return figures


if __name__ == "__main__":
    run(measure)
