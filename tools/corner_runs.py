"""CORNER=PATH arguments of the plot generators."""
import sys


def corner_runs(values):
    """[(corner, path)] from arguments of the form CORNER=PATH; any other form stops the script."""
    runs = []
    for value in values:
        corner, _, path = value.partition("=")
        if not corner or not path:
            sys.exit(f"'{value}' is not CORNER=PATH")
        runs.append((corner, path))
    return runs
