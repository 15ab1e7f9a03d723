# ============================================================================
# states.py  Stored states of vf_dicedfs_1
# ============================================================================

STORAGE = tuple(f"{latch}{index}" for latch in ("mx", "sx") for index in range(1, 5))


def latch_levels(master: int, slave: int) -> dict:
    """Logic level of Q and of each storage node, with X1 = X3 = the latch's value."""
    levels = {"q": slave}
    for latch, value in (("mx", master), ("sx", slave)):
        for index in range(1, 5):
            levels[f"{latch}{index}"] = value if index % 2 else 1 - value
    return levels


def stored_levels(q: int, clock: int) -> dict:
    """Logic level of Q and of each storage node, with D = !Q and SET_B high."""
    # The transparent master holds D = !Q while CLK is low.
    return latch_levels(q if clock else 1 - q, q)
