import numpy


def tanh_inverter(gain, middle, supply):
    return lambda x: supply / 2 * (1 - numpy.tanh(gain * (x / supply - middle)))


def lobe_of_q_high(right, left, supply, points=20001, rounds=50):
    """Side of the largest square in the butterfly lobe near q = supply, where right gives qb from q and left gives q
    from qb.

    Both curves fall, so a square fits when its lower left corner is on or above the right curve and its upper right
    corner is on or left of the left curve. Lowering the square onto the right curve only helps, so every lower left
    corner on that curve is tried and the side is found by bisection.
    """
    q = numpy.linspace(0.0, supply, points)
    qb = right(q)
    small, large = numpy.zeros_like(q), numpy.full_like(q, supply)
    for _ in range(rounds):
        side = (small + large) / 2
        fits = q + side <= left(qb + side)
        small, large = numpy.where(fits, side, small), numpy.where(fits, large, side)
    return float(small.max())
