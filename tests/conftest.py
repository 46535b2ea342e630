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
