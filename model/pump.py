import numpy as np


class PumpCharge:
    """Net charge the PFD and pump deliver in one reference cycle against FB minus REFD, from a
    block run at one corner, counted from the width at which the charge is zero (the loop's lock).

    Outside the table the charge goes on with the slope of its last two points at either end.
    """

    def __init__(self, widths_s, charges_c):
        widths = np.asarray(widths_s, dtype=float)
        charges = np.asarray(charges_c, dtype=float)
        if widths.ndim != 1 or widths.size < 5 or widths.size != charges.size:
            raise ValueError("the pump charge table needs at least five widths, each with a charge")
        if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
            raise ValueError("the pump charge table holds NaN or inf")
        if np.any(np.diff(widths) <= 0):
            raise ValueError("the pump charge table's widths must increase")
        if np.any(np.diff(charges) <= 0):
            raise ValueError("the pump charge must rise with FB minus REFD at every width of the table")
        if not charges[0] < 0 < charges[-1]:
            raise ValueError("the pump charge table does not cross zero")
        self.widths_s, self.charges_c = widths, charges
        self.lock_width_s = float(np.interp(0.0, charges, widths))

    def at_width(self, width_s):
        """Charge at a width counted from the table's own zero (FB minus REFD)."""
        widths, charges = self.widths_s, self.charges_c
        width = float(width_s)
        if width < widths[0]:
            slope = (charges[1] - charges[0]) / (widths[1] - widths[0])
            return float(charges[0] + slope * (width - widths[0]))
        if width > widths[-1]:
            slope = (charges[-1] - charges[-2]) / (widths[-1] - widths[-2])
            return float(charges[-1] + slope * (width - widths[-1]))
        return float(np.interp(width, widths, charges))

    def __call__(self, error_s):
        """Charge for a phase error counted from lock, positive when FB is late (UP)."""
        return self.at_width(self.lock_width_s + error_s)

    def as_dict(self):
        return {"widths_s": self.widths_s.tolist(), "charges_c": self.charges_c.tolist(),
                "lock_width_s": self.lock_width_s}
