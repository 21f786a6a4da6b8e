import math
from dataclasses import dataclass, fields

from .regulator import Regulator


@dataclass(frozen=True)
class LoopParameters:
    """One loop at one corner and one N, every value measured on that corner's blocks."""

    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_per_v: float
    n: int
    f_ref_hz: float
    td_s: float
    regulator: Regulator

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "regulator":
                if not isinstance(value, Regulator):
                    raise TypeError(f"regulator must be a Regulator, got {type(value).__name__}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{item.name} is not finite: {value}")
            if item.name == "td_s":
                if value < 0:
                    raise ValueError(f"td_s must not be negative, got {value}")
            elif value <= 0:
                raise ValueError(f"{item.name} must be positive, got {value}")
        if int(self.n) != self.n:
            raise ValueError(f"n must be an integer, got {self.n}")

    @classmethod
    def from_dict(cls, values, regulator):
        """Build from a mapping of the names above; a missing or unknown name raises."""
        names = {item.name for item in fields(cls)} - {"regulator"}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing or unknown:
            raise KeyError(f"loop parameters missing {missing}, unknown {unknown}")
        return cls(regulator=regulator, **{name: values[name] for name in names})

    @property
    def f_out_hz(self):
        return self.n * self.f_ref_hz

    @property
    def delay_s(self):
        """Loop delay: half a reference period for the PFD's sampling plus the PFD, pump and divider."""
        return 0.5 / self.f_ref_hz + self.td_s

    def as_dict(self):
        values = {item.name: getattr(self, item.name) for item in fields(self) if item.name != "regulator"}
        values["regulator"] = self.regulator.as_dict()
        return values
