"""Trim code of the ladder."""

STAGES = ("coarse", "fine", "finer")
STAGE_BITS = 4
BITS = (STAGE_BITS,) * len(STAGES)
STAGE_CODES = 2 ** STAGE_BITS
CODE_BITS = STAGE_BITS * len(STAGES)
CODES = STAGE_CODES ** len(STAGES)
REFERENCE_TAP = 8  # TRIMREF is the lower point of this coarse tap


def split_code(code):
    """(coarse, fine, finer) of a 12-bit code."""
    return code // STAGE_CODES ** 2, code // STAGE_CODES % STAGE_CODES, code % STAGE_CODES


def join_code(coarse, fine, finer):
    return (coarse * STAGE_CODES + fine) * STAGE_CODES + finer


# the code whose TRIM is nearest TRIMREF: the reference tap with the fine and finer stages at their bottom
REFERENCE_CODE = join_code(REFERENCE_TAP, 0, 0)
