# ----------------------------------------------------------------------------
# bench.py  Command-bench entry with one-line failures
# ----------------------------------------------------------------------------
import sys

from wadil import measure, model, rawfile, spice

FAILURES = (spice.SimulationError, measure.MeasurementError, rawfile.RawFileError, model.ModelError,
            OSError, ValueError)


def run(name, main):
    """Run a bench's main; a known failure exits 1 with the bench's name and the reason."""
    try:
        main()
    except FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
