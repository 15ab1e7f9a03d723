# ============================================================================
# test_strike_model.py  Strike current and clamp against hand figures
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vaultflop.characterize import ngspice

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vaultflop.limits.toml"
STRIKE = ROOT / "benches" / "strike.inc"
TT     = "tt_3p30V_27C"

T0      = 10e-12          # strike start
HOLD_V  = 1.65
LOAD    = 10e-15
FORWARD = 0.6             # V beyond the rail where the clamp stops the current
WINDOWS = (50e-12, 200e-12, 600e-12, 2e-9)


def corner_of(name):
    data = tomllib.loads(LIMITS.read_text(encoding="utf-8"))
    return next(entry for entry in data["corner"] if entry["name"] == name)


CORNER = corner_of(TT)
PARAMS = CORNER["params"]
VDD    = CORNER["vdd"]

# 10.35 fC per um of collection depth for each unit of LET
Q_LET = PARAMS["strike_let"] * 10.35e-15 * PARAMS["strike_depth_um"]
Q_MAX = PARAMS["strike_qmax_factor"] * Q_LET
TR    = PARAMS["strike_tr_ps"] * 1e-12
TF    = PARAMS["strike_tf_ps"] * 1e-12


def hand_charge(q, window):
    """Charge of the double exponential after `window`."""
    return q * (TF * (1 - math.exp(-window / TF)) - TR * (1 - math.exp(-window / TR))) / (TF - TR)


def deck(title, body, step, stop, vectors, uic=False):
    params = " ".join(f"{name}={value}" for name, value in PARAMS.items())
    return (f"* {title}\n.param vdd={VDD} {params}\n.include {STRIKE}\n"
            "Vvdd vdd 0 {vdd}\nVvss vss 0 0\n" + body +
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"tran {step:g} {stop:g} 0 {step:g}{' uic' if uic else ''}\n"
            f"wrdata wave.txt {' '.join(vectors)}\n.endc\n.end\n")


def simulate(folder, text, vectors):
    ngspice.run(folder, "strike.sp", text)
    return ngspice.read_columns(folder / "wave.txt", folder / "strike.sp", vectors)


def integral(time, values, stop):
    inside = time <= stop
    t = np.append(time[inside], stop)
    v = np.append(values[inside], np.interp(stop, time, values))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


# ----------------------------------------------------------------------------
# Injected charge into a held node
# ----------------------------------------------------------------------------

def test_charge_into_held_node(tmp_path):
    body = (f"Vhold n vss {HOLD_V}\n"
            f"Bn n vss I = strike_i(time - {T0:g}, strike_qmax) * strike_clamp(v(vss) - v(n))\n")
    wave = simulate(tmp_path, deck("charge into a held node", body, 0.5e-12, T0 + WINDOWS[-1], ["i(vhold)"]),
                    ["i(vhold)"])
    # The strike pulls its current out of n, so the holding source drives it
    # out of its positive terminal and ngspice reports it negative.
    current = -wave["i(vhold)"]
    assert current.min() > -1e-9
    for window in WINDOWS:
        assert integral(wave["time"], current, T0 + window) == pytest.approx(hand_charge(Q_MAX, window), rel=0.005)


# ----------------------------------------------------------------------------
# Clamp on a bare capacitor
# ----------------------------------------------------------------------------
# The scan maximum is far above C x V on 10 fF, so the node is driven until the
# junction is forward biased and stops 0.6 V beyond its rail.

@pytest.mark.parametrize("kind", ["n", "p"])
def test_clamp_on_bare_capacitor(tmp_path, kind):
    assert Q_MAX > 10 * LOAD * (VDD + FORWARD)
    if kind == "n":
        start, rail, end = VDD, 0.0, -FORWARD
        source = (f"Bn m vss I = strike_i(time - {T0:g}, strike_qmax) * strike_clamp(v(vss) - v(n))\n"
                  "Vsense n m 0\n")
    else:
        start, rail, end = 0.0, VDD, VDD + FORWARD
        source = (f"Bp vdd m I = strike_i(time - {T0:g}, strike_qmax) * strike_clamp(v(n) - v(vdd))\n"
                  "Vsense m n 0\n")
    body = f"C1 n vss {LOAD:g}\n.ic v(n)={start:g}\n" + source
    wave = simulate(tmp_path, deck(f"clamp, {kind} drain", body, 0.1e-12, 1e-9, ["v(n)", "i(vsense)"], uic=True),
                    ["v(n)", "i(vsense)"])

    assert wave["v(n)"][-1] == pytest.approx(end, abs=0.01)
    extreme = wave["v(n)"].min() if kind == "n" else wave["v(n)"].max()
    assert abs(extreme - rail) == pytest.approx(FORWARD, abs=0.01)
    taken = integral(wave["time"], wave["i(vsense)"], wave["time"][-1])
    assert abs(taken) == pytest.approx(LOAD * (VDD + FORWARD), rel=0.01)
    assert abs(taken) < 0.1 * Q_MAX
