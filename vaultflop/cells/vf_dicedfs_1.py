# ============================================================================
# vf_dicedfs_1.py  DICE flip-flop with split, filtered set
# ============================================================================

from vaultflop.netlist.devices import Inout, Input, Output, Signal, hv_nmos, hv_pmos, module, µ

L = 0.45 * µ

# Device widths in um
KEEP_N         = 0.6      # DICE pull-down
KEEP_P         = 1.0      # DICE pull-up
WRITE_N        = 1.0      # clocked writers, each device of a stack
WRITE_P        = 2.5
BLOCK_N        = 1.0      # set block in the master writers
BLOCK_P        = 2.5
SET_N          = 1.5      # set pull-down on X2 and X4
CLOCK_N        = 0.6      # clock copies
CLOCK_P        = 1.2
DATA_N         = 1.0      # data copies of master X1 and X3
DATA_P         = 2.0
BUFFER_N       = 1.0      # S1 buffer and Q driver
BUFFER_P       = 2.5
NOR_N          = 1.0
NOR_P          = 3.0
DELAY_W        = 0.5      # weak stack of each delay stage
DELAY_STACK    = 4
DELAY_STRONG_N = 1.0
DELAY_STRONG_P = 2.0
LOAD_W         = 4.0      # MOS load capacitor on each delay stage


def nmos(width, d, g, s, b):
    return hv_nmos(w=width * µ, l=L)(d=d, g=g, s=s, b=b)


def pmos(width, d, g, s, b):
    return hv_pmos(w=width * µ, l=L)(d=d, g=g, s=s, b=b)


class vf_dicedfs_1:
    Q     = Output()
    D     = Input()
    CLK   = Input()
    SET_B = Input()
    VDD   = Inout()
    VSS   = Inout()


cell = vars(vf_dicedfs_1)
VDD, VSS = cell["VDD"], cell["VSS"]


def net(name):
    if name not in cell:
        setattr(vf_dicedfs_1, name, Signal())
    return cell[name]


def device(name, instance):
    if name in cell:
        raise ValueError(f"device {name} is defined twice")
    setattr(vf_dicedfs_1, name, instance)


def inverter(name, output, input, width_n, width_p):
    device(f"MN_{name}", nmos(width_n, output, input, VSS, VSS))
    device(f"MP_{name}", pmos(width_p, output, input, VDD, VDD))


def stack(name, side, output, gates, widths):
    # Gates run from the rail to the output, and a tuple is devices in
    # parallel. The clock device is last, so that a glitch on a clock copy
    # sees the output node through one device only.
    rail, make = (VSS, nmos) if side == "n" else (VDD, pmos)
    points = [rail, *(net(f"{name}_{side}{index}") for index in range(1, len(gates))), output]
    for index, gate in enumerate(gates, start=1):
        group = gate if isinstance(gate, tuple) else (gate,)
        for letter, single in zip("abc", group):
            suffix = f"{index}{letter}" if len(group) > 1 else f"{index}"
            device(f"M{side.upper()}_{name}_{suffix}",
                   make(widths[index - 1], points[index], single, points[index - 1], rail))


def writer(name, output, pull_down, pull_up, widths_n, widths_p):
    stack(name, "n", output, pull_down, widths_n)
    stack(name, "p", output, pull_up, widths_p)


def dice(latch):
    # Node i is pulled up under node i-1 and pulled down under node i+1.
    nodes = [net(f"{latch}{index}") for index in range(1, 5)]
    for index in range(4):
        node, before, after = nodes[index], nodes[index - 1], nodes[(index + 1) % 4]
        device(f"MN_{latch}{index + 1}", nmos(KEEP_N, node, after, VSS, VSS))
        device(f"MP_{latch}{index + 1}", pmos(KEEP_P, node, before, VDD, VDD))
    return nodes


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------
# Both latches store X1 = X3 = Q and X2 = X4 = !Q.

master = dice("mx")
slave  = dice("sx")

# ----------------------------------------------------------------------------
# Clock copies
# ----------------------------------------------------------------------------
# Copy k opens the write of node k in each latch and nothing else, so that a
# glitch on one copy disturbs one node of a latch.

CLK = cell["CLK"]
copies = [net(f"ckb{index}") for index in range(1, 5)]
for index, copy in enumerate(copies, start=1):
    inverter(f"ckb{index}", copy, CLK, CLOCK_N, CLOCK_P)

# ----------------------------------------------------------------------------
# Master write, open while CLK is low
# ----------------------------------------------------------------------------
# Each master node has a data copy of its own, so that one struck copy writes
# one node when the master closes. X2 and X4 take the D pin itself, which has
# no drain in the cell, and X1 and X3 each take an inverter of it.

D, SET_B   = cell["D"], cell["SET_B"]
s1, s2     = net("s1"), net("s2")
late       = net("late")
d1, d3     = net("d1"), net("d3")
inverter("d1", d1, D, DATA_N, DATA_P)
inverter("d3", d3, D, DATA_N, DATA_P)

# The set cuts the writer paths that would fight it, so a transparent master
# is set with no static current. S1 cuts the pull-up of X4 and the pull-down
# of X3, and S2 those of X2 and X1. A glitch on one line then moves only the
# node that it pulls down, because the node whose pull-down it cuts has both
# keepers off. X1 is cut while SET_B and late are both low, which is the
# condition that asserts S2.
N3 = (WRITE_N, BLOCK_N, WRITE_N)
P3 = (WRITE_P, BLOCK_P, WRITE_P)
N2 = (WRITE_N, WRITE_N)
P2 = (WRITE_P, WRITE_P)
mx1, mx2, mx3, mx4 = master
ck1, ck2, ck3, ck4 = copies
writer("wm1", mx1, [d1, (SET_B, late), ck1], [d1, CLK], N3, P2)
writer("wm2", mx2, [D, ck2],                [D, s2, CLK], N2, P3)
writer("wm3", mx3, [d3, SET_B, ck3],         [d3, CLK], N3, P2)
writer("wm4", mx4, [D, ck4],                [D, s1, CLK], N2, P3)

# ----------------------------------------------------------------------------
# Slave write, open while CLK is high
# ----------------------------------------------------------------------------
# Slave node i is written only while master nodes i-1 and i+1 agree, so a
# single struck master node releases the writers it feeds instead of
# driving them, and the slave closes on its own state.

for index, node in enumerate(slave):
    before, after = master[index - 1], master[(index + 1) % 4]
    writer(f"ws{index + 1}", node, [after, before, CLK], [after, before, copies[index]],
           (WRITE_N,) * 3, (WRITE_P,) * 3)

# ----------------------------------------------------------------------------
# Set, split into S1 and S2
# ----------------------------------------------------------------------------
# S1 pulls master X4 and slave X2 low, and S2 pulls master X2 and slave X4.
# Either alone leaves a recovering pair, both together force Q = 1. The slave
# pair is crossed so that Q, buffered from slave X4, stays clean while S1
# alone is asserted by a glitch of the set tree.

inverter("s1", s1, SET_B, BUFFER_N, BUFFER_P)

device("MN_mx4_S1", nmos(SET_N, mx4,      s1, VSS, VSS))
device("MN_sx2_S1", nmos(SET_N, slave[1], s1, VSS, VSS))
device("MN_mx2_S2", nmos(SET_N, mx2,      s2, VSS, VSS))
device("MN_sx4_S2", nmos(SET_N, slave[3], s2, VSS, VSS))

# ----------------------------------------------------------------------------
# Set filter
# ----------------------------------------------------------------------------
# S2 = NOR(SET_B, late), where late is SET_B delayed on its falling edge only.
# The rising edge of SET_B clears S2 at once and resets the line fast. Each
# load capacitor is the device type that is inverted while its node moves
# slowly.

f1 = net("f1")

# stage 1: slow rise through a weak PMOS stack
chain = [net(f"f1_p{index}") for index in range(1, DELAY_STACK)]
points = [VDD, *chain, f1]
for index in range(DELAY_STACK):
    device(f"MP_f1_{index + 1}", pmos(DELAY_W, points[index + 1], SET_B, points[index], VDD))
device("MN_f1", nmos(DELAY_STRONG_N, f1, SET_B, VSS, VSS))
device("MC_f1", pmos(LOAD_W, VDD, f1, VDD, VDD))

# stage 2: slow fall through a weak NMOS stack
chain = [net(f"late_n{index}") for index in range(1, DELAY_STACK)]
points = [VSS, *chain, late]
for index in range(DELAY_STACK):
    device(f"MN_late_{index + 1}", nmos(DELAY_W, points[index + 1], f1, points[index], VSS))
device("MP_late", pmos(DELAY_STRONG_P, late, f1, VDD, VDD))
device("MC_late", nmos(LOAD_W, VSS, late, VSS, VSS))

# NOR driving S2
nor_mid = net("s2_p")
device("MP_s2_A", pmos(NOR_P, nor_mid, SET_B, VDD, VDD))
device("MP_s2_B", pmos(NOR_P, s2, late, nor_mid, VDD))
device("MN_s2_A", nmos(NOR_N, s2, SET_B, VSS, VSS))
device("MN_s2_B", nmos(NOR_N, s2, late, VSS, VSS))

# ----------------------------------------------------------------------------
# Output, from slave X4, on the S2 side
# ----------------------------------------------------------------------------

inverter("q", cell["Q"], slave[3], BUFFER_N, BUFFER_P)

vf_dicedfs_1 = module(vf_dicedfs_1)
