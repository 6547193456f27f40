# ----------------------------------------------------------------------------
# timeline.py  Pin timeline shared by the transmit bench and the cells' deck
# ----------------------------------------------------------------------------
REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
BIT_TIME      = 1 / 3e6

RESET_LOW     = 5e-9
RESET_HIGH    = 50e-9
RELEASE       = 200e-9
DATA_START    = RELEASE + 3e-6

# carrier frequency, power and supply current are taken over the two leading
# ones, a 667 ns window
CARRIER_FIRST = DATA_START + 20e-9
CARRIER_LAST  = DATA_START + 2 * BIT_TIME - 5e-9

PIN_EDGE      = 200e-12


def pwl(points, vdd, start=0):
    """Piecewise-linear pin drive from (time, level) steps with real edges."""
    text = [f"0 {start * vdd}"]
    level = start
    for time, new in points:
        text.append(f"{time:.7e} {level * vdd}")
        text.append(f"{time + PIN_EDGE:.7e} {new * vdd}")
        level = new
    return "pwl(" + " ".join(text) + ")"
