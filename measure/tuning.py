from .wave import MeasureError


def _by_code(frequencies, what):
    pairs = list(frequencies.items()) if hasattr(frequencies, "items") else list(frequencies)
    codes = [code for code, _ in pairs]
    if len(set(codes)) != len(codes):
        raise MeasureError(f"{what}: a code is listed twice")
    if len(codes) < 2:
        raise MeasureError(f"{what}: at least two codes needed")
    pairs.sort()
    codes = [code for code, _ in pairs]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"{what}: codes {codes} are not consecutive")
    return [frequency for _, frequency in pairs]


def fine_steps(frequencies, what="fine steps"):
    ordered = _by_code(frequencies, what)
    steps = [upper - lower for lower, upper in zip(ordered, ordered[1:])]
    return min(steps), max(steps)


def overlap_steps(low_band, high_band):
    low = _by_code(low_band, "low band")
    high = _by_code(high_band, "high band")
    step = max(low[-1] - low[-2], high[1] - high[0])
    if step <= 0:
        raise MeasureError("overlap: the fine steps next to the overlap are not positive")
    return (max(low) - min(high)) / step


def pushing(characteristics):
    # characteristics: state -> [(supply, frequency), ...]
    if not characteristics:
        raise MeasureError("pushing: no states")
    worst = 0.0
    for state, points in characteristics.items():
        points = sorted(points)
        if len(points) < 2:
            raise MeasureError(f"pushing: {state} has fewer than two supply points")
        for (supply_low, frequency_low), (supply_high, frequency_high) in zip(points, points[1:]):
            if supply_high <= supply_low:
                raise MeasureError(f"pushing: supply {supply_low} V is listed twice for {state}")
            worst = max(worst, abs(frequency_high - frequency_low) / (supply_high - supply_low))
    return worst


def check_divider(tank, divider, tolerance=1e-3, what="divider"):
    error = divider / (tank / 2) - 1
    if abs(error) > tolerance:
        raise MeasureError(
            f"{what}: divider runs at {divider / 1e9:.6f} GHz, not half the tank's {tank / 1e9:.6f} GHz "
            f"({error * 100:+.3f}%, limit {tolerance * 100:g}%)"
        )
