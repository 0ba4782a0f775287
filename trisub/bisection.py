"""Bisection"""


def bisect(below, low, high, steps):
    """Narrow [low, high] steps times, moving low up where below(middle) holds; return (low, high)."""
    for _ in range(steps):
        middle = (low + high) / 2
        if below(middle):
            low = middle
        else:
            high = middle
    return low, high
