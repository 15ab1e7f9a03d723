# ============================================================================
# states.py  Stored states of vf_dicedfs_1
# ============================================================================

STORAGE = tuple(f"{latch}{index}" for latch in ("mx", "sx") for index in range(1, 5))


def stored_levels(q: int, clock: int) -> dict:
    """Logic level of Q and of each storage node, with D = !Q and SET_B high."""
    # The transparent master holds D = !Q while CLK is low.
    master = q if clock else 1 - q
    levels = {"q": q}
    for latch, value in (("mx", master), ("sx", q)):
        for index in range(1, 5):
            levels[f"{latch}{index}"] = value if index % 2 else 1 - value
    return levels
