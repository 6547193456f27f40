# ----------------------------------------------------------------------------
# conftest.py  Import paths for the measurement tests
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

for folder in (ROOT, ROOT / "tests" / "cases"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
