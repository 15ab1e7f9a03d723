# ============================================================================
# vf_inv_1.py  Inverter, drive strength 1
# ============================================================================

from vaultflop.netlist.devices import Inout, Input, Output, hv_nmos, hv_pmos, module, µ


@module
class vf_inv_1:
    Y   = Output()
    A   = Input()
    VDD = Inout()
    VSS = Inout()

    MN = hv_nmos(w=1 * µ, l=0.45 * µ, ng=1)(d=Y, g=A, s=VSS, b=VSS)
    MP = hv_pmos(w=2.5 * µ, l=0.45 * µ, ng=1)(d=Y, g=A, s=VDD, b=VDD)
