# ------------------------------------------------------------------------------
# __init__.py   edge-by-edge model of the Hoyda core
# ------------------------------------------------------------------------------

from .core import Core, Flags
from .params import Params, ParamsError, load, nominal_params, save

__all__ = ["Core", "Flags", "Params", "ParamsError", "load", "nominal_params", "save"]
