"""ITSY: pulsed TSPC flip-flops for IHP SG13G2."""


class ItsyError(Exception):
    """A bad input or setting, reported to the user without a traceback."""
