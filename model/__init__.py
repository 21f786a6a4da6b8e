"""Phase-domain model of the regstrobe loop: open loop, noise and the sampled phase step."""

from .parameters import LoopParameters
from .regulator import Regulator
from .loop import filter_impedance, open_loop, unity_gain, phase_margin
from .noise import Source, output_noise, jitter
from .step import phase_step

__all__ = ["LoopParameters", "Regulator", "filter_impedance", "open_loop", "unity_gain", "phase_margin",
           "Source", "output_noise", "jitter", "phase_step"]
