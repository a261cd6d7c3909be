"""Searches on a decision: the slicer's sampling instant and the offset at which a bit errs."""


def sampling_instant(run, guess, reach, resolution, limit=12):
    """Delay after the clock edge at which the slicer samples its input.

    run(offset) places a rising input's zero crossing near offset after the edge and returns the
    decision (True where the input was past zero when sampled, False where not, None where the slicer
    did not resolve) with the crossing's offset as measured in that run. The search steps by reach
    from the guess until it has a 1 and a 0, then halves the bracket until it is no wider than
    resolution. An unresolved decision marks the instant itself.
    """
    early = late = None
    target = guess
    for _ in range(limit):
        decided, actual = run(target)
        if decided is None:
            return actual
        if decided:
            early = actual if early is None else max(early, actual)
        else:
            late = actual if late is None else min(late, actual)
        if early is not None and late is not None:
            if late <= early:
                raise ValueError("a crossing at %.4g decided 0 before one at %.4g decided 1" % (late, early))
            if late - early <= resolution:
                return (early + late) / 2
            target = (early + late) / 2
        elif early is None:
            target = late - reach
        else:
            target = early + reach
    raise ValueError("no sampling instant found within %d runs" % limit)


def error_threshold(errs, reach, steps):
    """Bisection for the smallest offset in (0, reach) at which errs(offset) turns True.

    No error up to reach is a failed search, not a margin of reach.
    """
    low, high = 0.0, float(reach)
    for _ in range(steps):
        middle = (low + high) / 2
        if errs(middle):
            high = middle
        else:
            low = middle
    if high == reach:
        raise ValueError("no error with up to %.3g of offset" % reach)
    return (low + high) / 2
