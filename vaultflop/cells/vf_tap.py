# ============================================================================
# vf_tap.py  Well and substrate tap, no devices
# ============================================================================

from vaultflop.netlist.devices import Inout, module


@module
class vf_tap:
    VDD = Inout()
    VSS = Inout()
