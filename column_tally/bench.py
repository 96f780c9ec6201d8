"""What every bench script shares: the run folder that signoff hands it, the tables that its deck
wrote there, and its way of failing."""

import os
import sys
from pathlib import Path

from . import measure


def run_folder(environ=None):
    """$SIGNOFF_DIR, or the current folder when a script is run by hand in a run folder."""
    environ = os.environ if environ is None else environ
    return Path(environ.get("SIGNOFF_DIR", "."))


def corner_supplies(environ=None):
    """(VDDA, VDD) of the corner that signoff runs, from $SIGNOFF_VDD and $SIGNOFF_VDD_DIG; VDD is VDDA
    where the corner sets no VDD of its own. A missing or garbled VDDA raises, so that no bench checks
    its supplies against a level that it assumed."""
    environ = os.environ if environ is None else environ
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        vdd_dig = float(environ.get("SIGNOFF_VDD_DIG") or vdd)
    except KeyError:
        raise ValueError("SIGNOFF_VDD is not set; this bench runs under signoff or with its variables set by hand")
    except ValueError as error:
        raise ValueError(f"the corner's supply is not a number: {error}")
    return vdd, vdd_dig


def read_run_table(name, environ=None):
    """{name: array} of a wrdata table in the run folder, saying which file it read."""
    path = run_folder(environ) / name
    print(f"reading {path}")
    return measure.read_table(path)


def run_main(main, errors=(ValueError,)):
    """Run a bench's main. An expected error prints 'error: ...' and exits with 1, so that signoff
    voids the run instead of reading a figure from it; any other exception still ends with a trace."""
    try:
        main()
    except errors as error:
        print(f"error: {error}")
        sys.exit(1)
