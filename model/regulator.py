import numpy as np
from scipy import linalg, signal

FIT_HZ = 50e6
ORDERS = ((1, 1), (1, 2), (2, 2), (2, 3), (3, 3), (3, 4))
FIT_TOLERANCE = 0.005


class Regulator:
    """VREG over VCTRL, from a measured table.

    The frequency-domain model interpolates the table itself, magnitude and unwrapped phase
    against log frequency. The event-driven model needs a state-space form, so a rational fit
    (numerator of second order, denominator of third) up to FIT_HZ is kept beside it.
    """

    def __init__(self, frequency_hz, transfer):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        transfer = np.asarray(transfer, dtype=complex)
        if frequency_hz.ndim != 1 or frequency_hz.size < 8 or frequency_hz.size != transfer.size:
            raise ValueError("the regulator table needs at least eight frequencies, each with a transfer value")
        if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(transfer))):
            raise ValueError("the regulator table holds NaN or inf")
        if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
            raise ValueError("the regulator table's frequencies must be positive and increasing")
        if abs(transfer[0]) < 0.5 or abs(transfer[0]) > 2:
            raise ValueError(f"regulator gain at {frequency_hz[0]:g} Hz is {abs(transfer[0]):.3g}, not near one")
        self.frequency_hz = frequency_hz
        self.transfer = transfer
        self._log_f = np.log(frequency_hz)
        self._log_mag = np.log(np.abs(transfer))
        self._phase = np.unwrap(np.angle(transfer))
        self.numerator, self.denominator = self._fit()

    @classmethod
    def unity(cls):
        frequency = np.logspace(2, 10, 17)
        return cls(frequency, np.ones(frequency.size))

    def __call__(self, frequency_hz):
        log_f = np.log(np.asarray(frequency_hz, dtype=float))
        if np.any(log_f < self._log_f[0] - 1e-9) or np.any(log_f > self._log_f[-1] + 1e-9):
            raise ValueError(f"the regulator table spans {self.frequency_hz[0]:g} to {self.frequency_hz[-1]:g} Hz only")
        magnitude = np.exp(np.interp(log_f, self._log_f, self._log_mag))
        return magnitude * np.exp(1j * np.interp(log_f, self._log_f, self._phase))

    def rational(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def fit_error(self, up_to_hz=FIT_HZ):
        """Largest relative error of the rational fit up to a frequency."""
        inside = self.frequency_hz <= up_to_hz
        return float(np.max(np.abs(self.rational(self.frequency_hz[inside]) / self.transfer[inside] - 1)))

    @property
    def poles_hz(self):
        return -np.roots(self.denominator) / (2 * np.pi)

    @property
    def zeros_hz(self):
        return -np.roots(self.numerator) / (2 * np.pi)

    def state_space(self):
        """(A, B, C, D) of the rational fit in modal form, input VCTRL and output VREG, as
        deviations. The companion form of tf2ss spans some 30 decades here and loses the step."""
        if len(self.denominator) == 1:
            return np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.array([[self.numerator[-1] / self.denominator[-1]]])
        residues, poles, direct = signal.residue(self.numerator, self.denominator)
        blocks, inputs, outputs = [], [], []
        for residue, pole in zip(residues, poles):
            if abs(pole.imag) < 1e-9 * abs(pole):
                blocks.append(np.array([[pole.real]]))
                inputs.append([1.0])
                outputs.append([residue.real])
            elif pole.imag > 0:
                blocks.append(np.array([[pole.real, -pole.imag], [pole.imag, pole.real]]))
                inputs.append([1.0, 0.0])
                outputs.append([2 * residue.real, -2 * residue.imag])
        a = linalg.block_diag(*blocks)
        b = np.concatenate(inputs)[:, None]
        c = np.concatenate(outputs)[None, :]
        d = np.array([[direct[0].real if len(direct) else 0.0]])
        return a, b, c, d

    def _fit(self):
        """The lowest order that is stable and within FIT_TOLERANCE, else the closest stable one."""
        inside = self.frequency_hz <= FIT_HZ
        frequency, measured = self.frequency_hz[inside], self.transfer[inside]
        if np.allclose(self.transfer, self.transfer[0]):
            return np.array([np.real(self.transfer[0])]), np.array([1.0])
        best = None
        for orders in ORDERS:
            numerator, denominator = sanathanan_koerner(frequency, measured, *orders)
            if np.any(np.real(np.roots(denominator)) >= 0):
                continue
            error = np.max(np.abs(np.polyval(numerator, 2j * np.pi * frequency) / np.polyval(denominator, 2j * np.pi * frequency) / measured - 1))
            if error < FIT_TOLERANCE:
                return numerator, denominator
            if best is None or error < best[0]:
                best = (error, numerator, denominator)
        if best is None:
            raise ValueError("no stable rational fit of the regulator's transfer")
        return best[1], best[2]

    def as_dict(self):
        return {"frequency_hz": self.frequency_hz.tolist(), "real": self.transfer.real.tolist(),
                "imag": self.transfer.imag.tolist(), "numerator": self.numerator.tolist(),
                "denominator": self.denominator.tolist(), "fit_error": self.fit_error()}


def sanathanan_koerner(frequency_hz, measured, numerator_order, denominator_order, rounds=30):
    """Rational fit N(s)/D(s), D(0) = 1, by iterated weighted least squares; highest power first."""
    scale = 2 * np.pi * frequency_hz[-1] / 5
    s = 2j * np.pi * frequency_hz / scale
    weight = np.ones(s.size)
    for _ in range(rounds):
        columns = [s ** k for k in range(numerator_order + 1)] + [-measured * s ** k for k in range(1, denominator_order + 1)]
        matrix = np.array(columns).T * weight[:, None]
        rhs = measured * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
        numerator = solution[:numerator_order + 1]
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    numerator = numerator / scale ** np.arange(numerator_order + 1)
    denominator = denominator / scale ** np.arange(denominator_order + 1)
    return numerator[::-1], denominator[::-1]
