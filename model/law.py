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


@dataclass(frozen=True)
class MeasuredRamp:
    """The ramp as a bench measured it: the fitted law plus its residual at each count.

        v(p) = law(p) + r(p)

    r is the measured ramp less the law at counts 0 to 255, linear between
    counts and carried on at its end slopes beyond them, so the ramp's slope
    has no jump at the ends. The comparator trips on
    this ramp, while codes are read back through the law alone, so the law's
    misfit counts as the converter's own error.
    """

    law: SinhLaw
    residuals: tuple

    def __post_init__(self):
        residuals = np.asarray(self.residuals, dtype=float)
        if residuals.ndim != 1 or residuals.size < 2 or not np.all(np.isfinite(residuals)):
            raise ValueError("the ramp needs a finite residual at two counts or more")

    def _table(self):
        residuals = np.asarray(self.residuals, dtype=float)
        return np.arange(residuals.size, dtype=float), residuals

    def _residual(self, counts):
        at, residuals = self._table()
        gradient = np.gradient(residuals)
        inside = np.interp(counts, at, residuals)
        below = residuals[0] + gradient[0] * (counts - at[0])
        above = residuals[-1] + gradient[-1] * (counts - at[-1])
        return np.where(counts < at[0], below, np.where(counts > at[-1], above, inside))

    def __call__(self, counts):
        counts = np.asarray(counts, dtype=float)
        return self.law(counts) + self._residual(counts)

    def slope(self, counts):
        """dv/dk, in volts a count: the law's slope and the residual's."""
        counts = np.asarray(counts, dtype=float)
        at, residuals = self._table()
        return self.law.slope(counts) + np.interp(counts, at, np.gradient(residuals))


def measured_ramp(samples, passes=3):
    """The law fitted in counts to the samples, with the samples' residual against it."""
    samples = np.asarray(samples, dtype=float)
    law = fit_in_counts(samples, passes)
    return MeasuredRamp(law, tuple(samples - law(np.arange(samples.size, dtype=float))))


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
