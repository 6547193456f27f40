# ----------------------------------------------------------------------------
# model_cases.py  Loop and spur figures with known answers
# ----------------------------------------------------------------------------
import numpy as np

from wadil import model

REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
RING_PERIOD   = REF_PERIOD / 5
VDD           = 1.2

# ============================================================================
# First transistor circuit
# ============================================================================
# Architecture, section 5 (reference spur and loop paragraphs): the ring ran
# free at 9858 ps against 9838 ps once settled, the pulse moved it by up to
# 186 ps but only within about 1.2 ns ahead of the p0 falling edge, Kvco was
# 32 MHz/V at typical, and the carrier showed -23 dBc at +-20.33 MHz. The
# locked period is taken as a fifth of the reference period (9837.7 ps).
FIRST_FREE_PERIOD   = 9858e-12
FIRST_PEAK_STEP     = 186e-12
FIRST_STEP_WIDTH    = 1.2e-9
FIRST_KVCO          = 32e6
FIRST_REF_SPUR_DBC  = 23.0

# ============================================================================
# Loop filter
# ============================================================================
# R1 into C1, then a twin-T notch, loaded by 50 fF
R1      = 100e3
C1      = 0.25e-12
NOTCH_R = 160e3
NOTCH_C = 48.5e-15
LOAD_C  = 50e-15


def rc_notch_response(frequency):
    """R1, C1 and the twin-T, solved by nodal analysis at each frequency."""
    response = []
    for s in 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)):
        # nodes: C1's top, the resistive tee, the capacitive tee, the output
        admittance = np.zeros((4, 4), dtype=complex)
        drive = np.zeros(4, dtype=complex)

        def branch(a, b, y):
            for node in (a, b):
                if node is not None:
                    admittance[node, node] += y
            if a is not None and b is not None:
                admittance[a, b] -= y
                admittance[b, a] -= y

        branch(0, None, 1 / R1)
        drive[0] = 1 / R1
        branch(0, None, s * C1)
        branch(0, 1, 1 / NOTCH_R)
        branch(1, 3, 1 / NOTCH_R)
        branch(1, None, 2 * s * NOTCH_C)
        branch(0, 2, s * NOTCH_C)
        branch(2, 3, s * NOTCH_C)
        branch(2, None, 2 / NOTCH_R)
        branch(3, None, s * LOAD_C)
        response.append(np.linalg.solve(admittance, drive)[3])
    return np.array(response)


def cascade(*corners):
    """Filter of real poles in cascade, unity at DC, in partial fractions."""
    rates = 2 * np.pi * np.asarray(corners, dtype=float)
    residues = [np.prod(rates) / np.prod([other - rate for other in rates if other != rate]) for rate in rates]
    return model.Filter(poles=-rates, residues=np.array(residues), direct=0.0)


def linear_ring(kvco, centre, vdd=VDD):
    """(vctrl, frequency) pairs of a ring with a constant Kvco, centre at vpre."""
    return ((0.0, centre - kvco * vdd / 2), (vdd, centre + kvco * vdd / 2))
