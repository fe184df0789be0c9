"""What the plot tests share: scripts/plots.py loaded as a module, and a PNG's chunk kinds."""

import importlib.util
import struct
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def png_chunks(path):
    """The chunk kinds of a PNG file, in order (fails on a file that is not a PNG)."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    i, kinds = 8, []
    while i < len(data):
        (n,) = struct.unpack(">I", data[i:i + 4])
        kinds.append(data[i + 4:i + 8].decode())
        i += 12 + n
    return kinds
