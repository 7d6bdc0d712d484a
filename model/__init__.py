"""Behavioural model of himosc"""

from .oscillator import Corner, charge_time, discharge_time, duty, frequency, period, slopes, window
from .params import NAMES, ParameterError, load, parse, write
