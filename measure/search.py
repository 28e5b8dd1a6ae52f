"""Bisection on a monotonic pass or fail boundary."""


class SearchError(RuntimeError):
    pass


def bisect(flips, low, high, tolerance, most=60):
    """The boundary between low (flips is False) and high (flips is True), to a relative tolerance of the result.

    low may be above high for a falling boundary. Both ends are tried first, so a range that holds no boundary
    raises rather than returning an end.
    """
    if flips(low) or not flips(high):
        raise SearchError(f"no boundary between {low:g} and {high:g}")
    for _ in range(most):
        middle = 0.5 * (low + high)
        if abs(high - low) <= tolerance * abs(middle):
            return middle
        if flips(middle):
            high = middle
        else:
            low = middle
    raise SearchError(f"no convergence to {tolerance:g} in {most} steps")
