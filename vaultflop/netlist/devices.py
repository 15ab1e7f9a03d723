# ============================================================================
# devices.py  hdl21 or stand-in front end for cell files
# ============================================================================

try:
    import hdl21 as h
    from hdl21 import Inout, Input, Output, Signal, module
    from hdl21.prefix import Prefixed, µ
    from ihp_hdl21.pdk_data import IhpMosHvParams
    from ihp_hdl21.primitives.primitives import HV_NMOS, HV_PMOS
except ImportError:
    h = None
    from .standin import (HV_NMOS, HV_PMOS, IhpMosHvParams, Inout, Input,
                          Output, Prefixed, Signal, module, µ)

__all__ = ["h", "HV_NMOS", "HV_PMOS", "IhpMosHvParams", "Inout", "Input",
           "Output", "Prefixed", "Signal", "module", "µ", "hv_nmos", "hv_pmos"]


# ----------------------------------------------------------------------------
# Device factories
# ----------------------------------------------------------------------------

def hv_params(w, l, ng: int, m: int):
    # Refuse bare numbers: ihp-hdl21 writes them without a suffix, and the
    # kit model then reads them in metres.
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, Prefixed) or value.prefix.value == 0:
            raise TypeError(f"{key}={value!r} carries no unit, write it as {value} * µ")
    return IhpMosHvParams(w=w, l=l, ng=ng, m=m)


def hv_nmos(w, l, ng: int = 1, m: int = 1):
    return HV_NMOS(hv_params(w, l, ng, m))


def hv_pmos(w, l, ng: int = 1, m: int = 1):
    return HV_PMOS(hv_params(w, l, ng, m))
