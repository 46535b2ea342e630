"""Output files written to a .partial file beside them and renamed when complete."""
import os
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path, newline=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline=newline) as handle:
        yield handle
    os.replace(partial, path)


def write_beside(path, text):
    with replacing(path) as handle:
        handle.write(text)
