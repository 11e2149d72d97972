"""Tap ratios of birail_divider, shared by its netlist generator and the trim program."""

UNITS = 160
TOP_TAP = 133
CODES = 16
MID_CODE = 8


def ratio(code):
    """V(TAP) / V(V0P6) at a trim code: code k taps unit TOP_TAP - k, counted from VSS."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return (TOP_TAP - code) / UNITS
