"""The 1.5-bit-per-step cyclic algorithm and its digital correction."""

STEPS = 10
THRESHOLD = 0.25


def decide(residue, threshold=THRESHOLD):
    if residue > threshold:
        return 1
    if residue < -threshold:
        return -1
    return 0


def decisions(x, steps=STEPS, threshold_hi=THRESHOLD, threshold_lo=-THRESHOLD, gain=2.0):
    """Decisions D1..Dn of input x = vin_d / vref, with r = gain * r - D after each."""
    found = []
    residue = x
    for _ in range(steps):
        if residue > threshold_hi:
            decision = 1
        elif residue < threshold_lo:
            decision = -1
        else:
            decision = 0
        found.append(decision)
        residue = gain * residue - decision
    return found


def correct(found):
    """code = S >> 1, with S the sum of (D_i + 1) * 2^(n - i)."""
    total = 0
    for decision in found:
        if decision not in (-1, 0, 1):
            raise ValueError(f"decision {decision!r}")
        total = 2 * total + decision + 1
    return total >> 1


def encode_raw(found):
    """Test-mode word: two bits a decision, D1 first, 00 = -1, 01 = 0, 10 = +1."""
    word = 0
    for decision in found:
        word = (word << 2) | (decision + 1)
    return word


def convert(x, **options):
    return correct(decisions(x, **options))
