from .compression import input_p1db
from .distortion import amplitude_at_hd3, hd3_dbc
from .fourier import WINDOW, Spectrum, Tone, dc, tone
from .gain import available_power_dbm, conversion_gain_db, source_amplitude
from .inputs import MeasureError
from .steps import Crossing

__all__ = ["Crossing", "MeasureError", "Spectrum", "Tone", "WINDOW", "amplitude_at_hd3", "available_power_dbm",
           "conversion_gain_db", "dc", "hd3_dbc", "input_p1db", "source_amplitude", "tone"]
