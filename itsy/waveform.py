"""The input edge of every characterisation run, as the kit's inverters shape it rather than a straight ramp."""

# Shares of the swing, and the time at which each is reached, in units of the edge's 20 to 80 % slew from the
# first share. The times come from itsy.compare.edge_shapes: the input of stage 3 in the FO4 chain of extracted
# INV_X1 at typ_1p20V_25C (deck build/compare/edges/deck.sp). The first and last shares stand in for 0 and 1.
SHARES = (0.002, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.998)
RISING = (0.000, 0.039, 0.105, 0.184, 0.329, 0.447, 0.539, 0.645, 0.776, 1.053, 1.329, 1.579, 1.842, 2.237, 3.000)
FALLING = (0.000, 0.068, 0.169, 0.305, 0.525, 0.695, 0.831, 0.949, 1.085, 1.237, 1.525, 1.763, 1.932, 2.186, 3.661)


def levels():
    """The shares that the PWL source and Liberty use, with the first and last taken as 0 and 1."""
    return (0.0, *SHARES[1:-1], 1.0)


def times(rising):
    return RISING if rising else FALLING


def length(rising):
    return times(rising)[-1]
