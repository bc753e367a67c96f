"""The comparison ramp's law, in counts of the ramp phase.

    v(k) = V0 + A * sinh((k - k0) / ks)

The step at count k is the law's slope there, A / ks * cosh((k - k0) / ks),
so the finest step lies at k0 and the ends are cosh((k - k0) / ks) coarser.
"""

from dataclasses import dataclass

import numpy as np

COUNTS = 256


@dataclass(frozen=True)
class SinhLaw:
    offset: float
    amplitude: float
    centre: float
    scale: float

    def __call__(self, counts):
        counts = np.asarray(counts, dtype=float)
        return self.offset + self.amplitude * np.sinh((counts - self.centre) / self.scale)

    @property
    def end_to_centre(self):
        """Slope at the farther end over slope at the centre, for 256 counts."""
        far = max(abs(self.centre), abs(COUNTS - 1 - self.centre))
        return float(np.cosh(far / self.scale))

    def slope(self, counts):
        """dv/dk, in volts a count."""
        counts = np.asarray(counts, dtype=float)
        return self.amplitude / self.scale * np.cosh((counts - self.centre) / self.scale)

    def count_at(self, volts):
        """The (fractional) count at which the law reaches the given voltage."""
        volts = np.asarray(volts, dtype=float)
        return self.centre + self.scale * np.arcsinh((volts - self.offset) / self.amplitude)


def _linear_fit(counts, samples, centre, scale, weights):
    basis = np.column_stack([np.ones_like(counts), np.sinh((counts - centre) / scale)])
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)
    residual = (samples - basis @ coefficients) * weights
    return coefficients, float(residual @ residual)


def fit_sinh(samples, weights=None):
    """Least-squares sinh law through the samples, counted from zero, each residual weighted."""
    samples = np.asarray(samples, dtype=float)
    counts = np.arange(samples.size, dtype=float)
    weights = np.ones_like(samples) if weights is None else np.asarray(weights, dtype=float)
    last = samples.size - 1

    def cost(centre, scale):
        return _linear_fit(counts, samples, centre, scale, weights)[1]

    # coarse grid
    centres = np.linspace(0, last, 65)
    scales = np.geomspace(last / 40, last * 4, 61)
    grid = [(cost(c, s), c, s) for c in centres for s in scales]
    _, centre, scale = min(grid)

    # pattern search
    step_centre, step_scale = last / 64, 0.1
    best = cost(centre, scale)
    while step_centre > 1e-6:
        moved = False
        for dc, ds in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            trial_centre = centre + dc * step_centre
            trial_scale = scale * np.exp(ds * step_scale)
            trial = cost(trial_centre, trial_scale)
            if trial < best:
                best, centre, scale, moved = trial, trial_centre, trial_scale, True
        if not moved:
            step_centre /= 2
            step_scale /= 2

    (offset, amplitude), _ = _linear_fit(counts, samples, centre, scale, weights)
    return SinhLaw(float(offset), float(amplitude), float(centre), float(scale))


def fit_in_counts(samples, passes=3):
    """The law whose residuals are least in local steps, as transition levels and codes are judged.

    A fit in volts is ruled by the coarse steps at the ends and leaves about
    one local step of residual at the centre; weighting each residual by the
    inverse of the law's own step there moves the weight to the fine steps.
    """
    law = fit_sinh(samples)
    counts = np.arange(len(samples), dtype=float)
    for _ in range(passes):
        law = fit_sinh(samples, 1 / law.slope(counts))
    return law
