"""Line rates selected by the rate pin."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rate:
    pin: int
    bit_rate: float
    edge: float
    swing: float
    noise_band: tuple
    currents: tuple

    @property
    def bit_time(self):
        return 1 / self.bit_rate


# Eye stimulus, the noise band and the model's mean photocurrents at each rate.
RATES = {
    0: Rate(pin=0, bit_rate=500e6, edge=100e-12, swing=10e-6, noise_band=(1e6, 500e6),
            currents=("5u", "50u")),
    1: Rate(pin=1, bit_rate=1.25e9, edge=40e-12, swing=40e-6, noise_band=(1e6, 1.25e9),
            currents=("25u", "50u")),
}
PRODUCTION = RATES[0]


def rate(pin):
    """The rate of a pin value, 0 or 1 as a number or a string."""
    try:
        value = float(pin)
    except (TypeError, ValueError):
        raise ValueError(f"rate {pin!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise ValueError(f"rate {pin!r} is neither 0 nor 1")
    return RATES[int(value)]
