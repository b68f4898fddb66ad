"""Hold settling error against an extended hold."""


def settling_error_pct(value, final):
    """Error of value against the final value, in percent of the final value."""
    if final == 0.0:
        raise ValueError("the final value must not be zero")
    return 100.0 * abs(value - final) / abs(final)
