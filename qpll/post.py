"""Post script plumbing"""

import math
import os
import sys
from pathlib import Path

from .measure import MeasureError


def run_folder():
    """The folder where signoff ran the deck, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return Path(folder)


def report(figures):
    """Print each (name, number, format) as 'name = number', or none of them when one is not finite."""
    for name, number, _ in figures:
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {number}")
    for name, number, form in figures:
        print(f"{name} = {number:{form}}")


def run(main, name):
    """Run a post script, exiting non-zero when a measurement fails."""
    try:
        main()
    except (MeasureError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
