# ------------------------------------------------------------------------------
# measure/post.py    run folder, settings and figure printing
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from measure.core import MeasureError


def signoff_dir():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def setting(name, kind):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"{name} is not set")
    try:
        return kind(text)
    except ValueError:
        raise MeasureError(f"{name}='{text}' is not a valid {kind.__name__}") from None


def run(measure):
    # Every figure is computed before the first is printed, so a failure leaves stdout empty
    try:
        figures = measure()
        lines = [f"{name} = {_number(name, value)}" for name, value in figures]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


def _number(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    return f"{value:.6g}"
