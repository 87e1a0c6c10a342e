"""Kit resistor model."""

import math

# res_xhigh_po: R = Rsh (L - dL) / Weff Ftemp + 2 Rhead Fhead, from the kit's model
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)  # one model each
SHORTENING_UM = 0.0592
SHEET_OHMS_PER_SQUARE = {"low": 1700.0, "nominal": 2000.0, "high": 2300.0}
HEAD_FACTOR = {"low": 0.875, "nominal": 1.0, "high": 1.125}
BODY_MISMATCH = 0.0464  # relative, times 1/sqrt(W L) in um
HEAD_MISMATCH = 0.063  # relative, times 1/sqrt(W) in um
TEMPERATURE_NOMINAL = 25.0  # C, the resistor model's tnom
HEAD_TEMPERATURE = (-4.3e-4, -1.3e-5)


def model_of(width):
    return f"res_xhigh_po_{width:.2f}".replace(".", "p")


def effective_width(width):
    """Weff of the kit's model, with its current-crowding term below 0.69 um."""
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def head_resistance(width):
    return 188.2 / (effective_width(width) + 1.41)


def body_temperature_factor(sheet, temperature):
    rise = temperature - TEMPERATURE_NOMINAL
    return 1 + (-1.47e-3 - 5e-7 * sheet) * rise + 2.7e-6 * rise ** 2


def head_temperature_factor(temperature):
    rise = temperature - TEMPERATURE_NOMINAL
    return 1 + HEAD_TEMPERATURE[0] * rise + HEAD_TEMPERATURE[1] * rise ** 2


def piece_resistance(width, length, corner="nominal", temperature=27.0):
    sheet = SHEET_OHMS_PER_SQUARE[corner]
    body = sheet * (length - SHORTENING_UM) / effective_width(width) * body_temperature_factor(sheet, temperature)
    head = 2 * head_resistance(width) * HEAD_FACTOR[corner] * head_temperature_factor(temperature)
    return body + head


def piece_length(width, resistance, temperature=27.0):
    """Drawn length of a piece of a resistance at the nominal corner."""
    sheet = SHEET_OHMS_PER_SQUARE["nominal"]
    head = 2 * head_resistance(width) * head_temperature_factor(temperature)
    return (resistance - head) * effective_width(width) / (sheet * body_temperature_factor(sheet, temperature)) + \
        SHORTENING_UM


def piece_sigma(width, length):
    """Relative sigma of one piece from the kit's body and head mismatch coefficients."""
    body = SHEET_OHMS_PER_SQUARE["nominal"] * (length - SHORTENING_UM) / effective_width(width)
    head = 2 * head_resistance(width)
    body_sigma = BODY_MISMATCH / math.sqrt(width * length) * body
    head_sigma = HEAD_MISMATCH / math.sqrt(width) * head
    return math.hypot(body_sigma, head_sigma) / (body + head)
