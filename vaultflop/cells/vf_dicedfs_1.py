# ============================================================================
# vf_dicedfs_1.py  DICE flip-flop with split, filtered set
# ============================================================================

from vaultflop.netlist.devices import Inout, Input, Output, Signal, hv_nmos, hv_pmos, module, µ

L = 0.45 * µ

# Device widths in um
KEEP_N         = 0.6      # DICE pull-down
KEEP_P         = 1.0      # DICE pull-up
WRITE_N        = 1.0      # clocked inverter, each of two in series
WRITE_P        = 2.5
SET_N          = 1.5      # set pull-down on X2 and X4
CLOCK_N        = 0.6      # clock copies
CLOCK_P        = 1.2
DATA_N         = 1.0      # data gate and its inverter
DATA_STACK_N   = 2.0
DATA_P         = 3.0
DATA_INV_P     = 2.0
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


def clocked_inverter(name, output, input, clock_n, clock_p):
    # Data device on the rail and clock device on the output, so that a glitch
    # on the clock copy sees the output node through one device only.
    stack_n, stack_p = net(f"{name}_n"), net(f"{name}_p")
    device(f"MN_{name}_D", nmos(WRITE_N, stack_n, input, VSS, VSS))
    device(f"MN_{name}_C", nmos(WRITE_N, output, clock_n, stack_n, VSS))
    device(f"MP_{name}_D", pmos(WRITE_P, stack_p, input, VDD, VDD))
    device(f"MP_{name}_C", pmos(WRITE_P, output, clock_p, stack_p, VDD))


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

# The data copies carry the set value while S1 and S2 are both asserted, so
# that a transparent master is written to the set state instead of fighting
# the set pull-downs with static current. Either line alone leaves db to D,
# so that a glitch on one of them across a rising edge of CLK is not loaded.

D, s1, s2  = cell["D"], net("s1"), net("s2")
db, dp     = net("db"), net("dp")
db_p, db_n = net("db_p"), net("db_n")

# db = !(D | s1 & s2)
device("MP_db_D",  pmos(DATA_P, db_p, D, VDD, VDD))
device("MP_db_S1", pmos(DATA_P, db, s1, db_p, VDD))
device("MP_db_S2", pmos(DATA_P, db, s2, db_p, VDD))
device("MN_db_D",  nmos(DATA_N, db, D, VSS, VSS))
device("MN_db_S1", nmos(DATA_STACK_N, db, s1, db_n, VSS))
device("MN_db_S2", nmos(DATA_STACK_N, db_n, s2, VSS, VSS))
inverter("dp", dp, db, DATA_N, DATA_INV_P)

for index, node in enumerate(master, start=1):
    source = db if index % 2 else dp
    clocked_inverter(f"wm{index}", node, source, copies[index - 1], CLK)

# ----------------------------------------------------------------------------
# Slave write, open while CLK is high
# ----------------------------------------------------------------------------
# Slave node i is written from master node i+1, which holds its complement.

for index, node in enumerate(slave, start=1):
    clocked_inverter(f"ws{index}", node, master[index % 4], CLK, copies[index - 1])

# ----------------------------------------------------------------------------
# Set, split into S1 and S2
# ----------------------------------------------------------------------------
# S1 pulls master X4 and slave X2 low, and S2 pulls master X2 and slave X4.
# Either alone leaves a recovering pair, both together force Q = 1. The slave
# pair is crossed because slave X3 follows master X4 while CLK is high: with
# S1 on both X4 nodes, a CLK falling edge inside a glitch would close the
# slave on X3 high and X4 low, which does not recover.

SET_B = cell["SET_B"]
inverter("s1", s1, SET_B, BUFFER_N, BUFFER_P)

device("MN_mx4_S1", nmos(SET_N, master[3], s1, VSS, VSS))
device("MN_sx2_S1", nmos(SET_N, slave[1],  s1, VSS, VSS))
device("MN_mx2_S2", nmos(SET_N, master[1], s2, VSS, VSS))
device("MN_sx4_S2", nmos(SET_N, slave[3],  s2, VSS, VSS))

# ----------------------------------------------------------------------------
# Set filter
# ----------------------------------------------------------------------------
# S2 = NOR(SET_B, late), where late is SET_B delayed on its falling edge only.
# The rising edge of SET_B clears S2 at once and resets the line fast. Each
# load capacitor is the device type that is inverted while its node moves
# slowly.

f1, late = net("f1"), net("late")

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
