"""Shapes of input edges. Our own Liberty is measured with the edge of an FO4 chain of INV_X1, not a straight ramp."""

from dataclasses import dataclass

from itsy import ItsyError

# Shares of the swing, and the time at which each is reached, in units of the edge's 20 to 80 % slew from the
# first share. The times come from itsy.compare.edge_shapes: the input of stage 3 in the FO4 chain of extracted
# INV_X1 at typ_1p20V_25C (deck build/compare/edges/deck.sp). The first and last shares stand in for 0 and 1.
SHARES = (0.002, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.998)
RISING = (0.000, 0.039, 0.105, 0.184, 0.329, 0.447, 0.539, 0.645, 0.776, 1.053, 1.329, 1.579, 1.842, 2.237, 3.000)
FALLING = (0.000, 0.068, 0.169, 0.305, 0.525, 0.695, 0.831, 0.949, 1.085, 1.237, 1.525, 1.763, 1.932, 2.186, 3.661)


@dataclass(frozen=True)
class Shape:
    """An input edge: shares of the swing, and the time at which each is reached in units of the slew that a
    Liberty index gives, rising and falling."""

    shares: tuple
    rising: tuple
    falling: tuple

    def __post_init__(self):
        for name in ("rising", "falling"):
            times = getattr(self, name)
            if len(times) != len(self.shares) or len(times) < 2:
                raise ItsyError(f"a {name} edge of {len(times)} times does not fit {len(self.shares)} shares")
            if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise ItsyError(f"the times of a {name} edge must start at 0 and increase")

    def levels(self):
        """The shares that the PWL source and Liberty use, with the first and last taken as 0 and 1."""
        return (0.0, *self.shares[1:-1], 1.0)

    def times(self, rising):
        return self.rising if rising else self.falling

    def length(self, rising):
        return self.times(rising)[-1]


FO4 = Shape(SHARES, RISING, FALLING)


def ramp(rising=0.6, falling=0.6, derate=1.0):
    """A straight edge whose slew is measured over the given share of the swing, rising and falling. The slew that
    an index gives is that measured time divided by derate, as slew_derate_from_library has it in Liberty."""
    for name, span in (("rising", rising), ("falling", falling)):
        if not 0 < span <= 1:
            raise ItsyError(f"a ramp's {name} slew spans {span:g} of the swing, which must be above 0 and at most 1")
    if not derate > 0:
        raise ItsyError(f"a ramp's slew derate is {derate:g}, which must be above 0")
    return Shape((0.0, 1.0), (0.0, derate / rising), (0.0, derate / falling))


def levels():
    return FO4.levels()


def times(rising):
    return FO4.times(rising)


def length(rising):
    return FO4.length(rising)
