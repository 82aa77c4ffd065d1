CYCLES = 8192


def incremental_count(mu, cycles=CYCLES):
    """Ones counted by an ideal first-order incremental modulator from a reset integrator."""
    if not 0.0 <= mu <= 1.0:
        raise ValueError(f"bit density {mu} lies outside 0 to 1")
    if cycles < 1:
        raise ValueError(f"conversion of {cycles} cycles")

    integrator = 0.0
    ones = 0
    for _ in range(cycles):
        bit = 1 if integrator > 0.0 else 0
        ones += bit
        integrator += mu - bit
    return ones
