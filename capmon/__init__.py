# Capacitor-mismatch monitor measurements

from capmon.wave import WaveformError, read_wrdata
from capmon.measure import NeverSettled
from capmon.netlist import NetlistError

__all__ = ["NetlistError", "NeverSettled", "WaveformError", "read_wrdata"]
