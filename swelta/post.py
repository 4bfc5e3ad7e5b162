"""Entry point shared by the benches' post-processing scripts."""
import os
import sys
from pathlib import Path


def run(argv, name, default_file, measure, errors):
    """Print the figures that measure(path) returns; a missing file or bad input exits 1."""
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / default_file
    try:
        figures = measure(path)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0
