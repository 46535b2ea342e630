import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
CHARACTERISE_CASES = CASES / "characterise"


def load_case(path):
    spec = importlib.util.spec_from_file_location(f"case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SYNTHETIC = load_case(CHARACTERISE_CASES / "synthetic.py")


def crossings(rows, column, level):
    """(time, rise or fall) where a column of wrdata rows crosses level, by linear interpolation."""
    found = []
    for before, after in zip(rows, rows[1:]):
        low, high = before[column], after[column]
        if (low - level) * (high - level) < 0:
            share = (level - low) / (high - low)
            found.append((before[0] + share * (after[0] - before[0]), "rise" if high > low else "fall"))
    return found
