"""The run of a post script: figures from a run folder, printed as name = value."""

import os
import sys
from pathlib import Path


def run(name, measure, errors, argv=None):
    """Measure the run folder (the first argument, else $SIGNOFF_DIR) and print its figures.

    A failure prints its reason under the script's name and gives exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
