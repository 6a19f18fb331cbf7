# ----------------------------------------------------------------------------
# conftest.py    Puts the benches and the model on the import path
# ----------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
