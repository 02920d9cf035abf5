"""The canary search rule shared by the controller model and the benches."""

TOP_CODE = 15
BACK_OFF = 2


def lock_code(first_failure):
    """Code locked after a search whose first failing code is first_failure.

    first_failure is None when no code failed. Returns (code, cal_error): a
    failure at code 14 or 15 leaves no room to back off, so the code stays at
    15 with cal_error raised, and a search with no failure locks at code 0.
    """
    if first_failure is None:
        return 0, False
    if not 0 <= first_failure <= TOP_CODE:
        raise ValueError(f"code {first_failure} outside 0 to {TOP_CODE}")
    if first_failure + BACK_OFF > TOP_CODE:
        return TOP_CODE, True
    return first_failure + BACK_OFF, False


def code_volts(code):
    """Ideal VDDL of a code, 0.30 V to 0.70 V in 15 steps."""
    return 0.30 + code * 0.40 / 15
