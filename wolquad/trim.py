"""The logic's I/Q trim search, as a rule over the sensor's decisions."""

CODES = 32
FIRST_BIT = 16


def trim_search(reading, dither_readings):
    """Code that the logic's trim search ends on, and the codes whose reading it took.

    reading(code) is the sampled comparator with the search holding that code (True: Q lags I
    by more than 90 deg, so the set bit is kept). dither_readings(base) gives the two readings
    of the final dither, one after base and one after base + 1, and base + 1 wins only when
    both are True.
    """
    code = FIRST_BIT
    bit = FIRST_BIT
    visited = []
    while True:
        visited.append(code)
        decision = reading(code)
        if not isinstance(decision, bool):
            raise ValueError(f"reading at code {code} is {decision!r}, not a bool")
        kept = code if decision else code & ~bit
        if bit != 1:
            bit >>= 1
            code = kept | bit
            continue
        if kept == CODES - 1:
            return kept, visited
        first, second = dither_readings(kept)
        if not isinstance(first, bool) or not isinstance(second, bool):
            raise ValueError(f"dither readings at base {kept} are {first!r}, {second!r}")
        return kept + int(first and second), visited
