# ============================================================================
# vf_tie.py  Tie-high and tie-low cell
# ============================================================================

from vaultflop.netlist.devices import Inout, Output, hv_nmos, hv_pmos, module, µ


@module
class vf_tie:
    HI  = Output()
    LO  = Output()
    VDD = Inout()
    VSS = Inout()

    # Cross-coupled: each output holds the other device's gate, so no gate
    # connects straight to a rail.
    MP = hv_pmos(w=0.6 * µ, l=0.45 * µ, ng=1)(d=HI, g=LO, s=VDD, b=VDD)
    MN = hv_nmos(w=0.6 * µ, l=0.45 * µ, ng=1)(d=LO, g=HI, s=VSS, b=VSS)
