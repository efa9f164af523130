"""Sampled loop model of the nostrobeclock ADPLL, with its RTL in the loop."""
from .params import Parameters, ParameterError, load_parameters
from .dco import Dco
from .tdc import Tdc

__all__ = ["Parameters", "ParameterError", "load_parameters", "Dco", "Tdc"]
