import numpy as np

# A record must have decayed by this much over its fitted samples, or its end
# is no better than the raw samples and the fit is refused.
MIN_DECAY = 0.5
MAX_RESIDUAL = 1e-3  # of the largest excursion from the settled value


class SettlingError(ValueError):
    pass


def settled_value(samples, floor=1e-6):
    """Final value of a sampled second-order response, y[n] = c + a r1^n + b r2^n.

    The record obeys y[n+2] = p1 y[n+1] + p2 y[n] + d, which is linear in p1, p2
    and d, so a least-squares fit gives the two poles and c = d / (1 - p1 - p2).
    A record that moves by less than floor is taken as settled at its mean.
    """
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 6:
        raise SettlingError(f"a second-order fit needs six samples or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise SettlingError("the record holds a value that is not finite")

    # CENTRED FIT
    offset = values[-1]
    centred = values - offset
    scale = np.max(np.abs(centred))
    if scale < floor:
        return float(np.mean(values)), np.zeros(2), 0.0
    centred = centred / scale
    system = np.column_stack([centred[1:-1], centred[:-2], np.ones(len(centred) - 2)])
    target = centred[2:]
    (p1, p2, d), *_ = np.linalg.lstsq(system, target, rcond=None)
    poles = np.roots([1.0, -p1, -p2])
    if np.max(np.abs(poles)) >= 1.0 - 1e-9:
        raise SettlingError(f"the fitted record does not decay (poles {poles})")
    value = offset + scale * d / (1.0 - p1 - p2)

    # CHECKS
    residual = float(np.sqrt(np.mean((system @ np.array([p1, p2, d]) - target) ** 2)))
    if residual > MAX_RESIDUAL:
        raise SettlingError(f"the record is no second-order decay (rms misfit {residual:.3g} of its swing)")
    excursion = np.abs(values - value)
    if np.max(excursion[len(values) // 2:]) > MIN_DECAY * np.max(excursion):
        raise SettlingError("the record has not decayed enough to extrapolate")
    return float(value), poles, residual
