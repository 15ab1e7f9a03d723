# ============================================================================
# vf_buf_4.py  Two-stage buffer, drive strength 4
# ============================================================================

from vaultflop.netlist.devices import Inout, Input, Output, Signal, hv_nmos, hv_pmos, module, µ


@module
class vf_buf_4:
    X   = Output()
    A   = Input()
    VDD = Inout()
    VSS = Inout()

    n1 = Signal()

    # input stage, two fingers
    MN0 = hv_nmos(w=1.9 * µ, l=0.45 * µ, ng=2)(d=n1, g=A,  s=VSS, b=VSS)
    MP0 = hv_pmos(w=4 * µ, l=0.45 * µ, ng=2)(d=n1, g=A,  s=VDD, b=VDD)

    # output stage, four fingers
    MN1 = hv_nmos(w=4 * µ, l=0.45 * µ, ng=4)(d=X,  g=n1, s=VSS, b=VSS)
    MP1 = hv_pmos(w=8 * µ, l=0.45 * µ, ng=4)(d=X,  g=n1, s=VDD, b=VDD)
