import math

from .inputs import MeasureError, number

SOURCE_RESISTANCE = 50.0    # Ohm, the RF source


def source_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Open-circuit amplitude Vs of a source whose available power is power_dbm, P_av = Vs^2 / (8 R)."""
    level = number("power_dbm", power_dbm)
    resistance = number("resistance", resistance, positive=True)
    try:
        amplitude = math.sqrt(8 * resistance * 1e-3 * 10 ** (level / 10))
    except OverflowError:
        amplitude = math.inf
    if not 0 < amplitude < math.inf:
        raise MeasureError(f"power_dbm: {level:g} dBm gives no finite amplitude")
    return amplitude


def available_power_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source of open-circuit amplitude Vs."""
    amplitude = number("amplitude", amplitude, positive=True)
    power = amplitude ** 2 / (8 * number("resistance", resistance, positive=True))
    return 10 * math.log10(power / 1e-3)


def conversion_gain_db(if_amplitude, source_amplitude):
    """20 log10 of the differential IF amplitude over half the open-circuit amplitude Vs of the RF source.

    Half of Vs is what a matched input would see, so the gain is referred to the available RF power.
    """
    output = number("if_amplitude", if_amplitude, positive=True)
    source = number("source_amplitude", source_amplitude, positive=True)
    return 20 * math.log10(output / (source / 2))
