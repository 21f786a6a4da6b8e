"""Ring band chosen at one end of the temperature range and run at the other."""

import re
import sys
from pathlib import Path

from regstrobe import calibration, loopbench, ngspice

OTHER_END = {-40: 105, 105: -40}
WINDOW = (0.6, 1.3)
DIVIDE_RATIOS = (11, 16)


def at_temperature(setup, temp):
    """A setup whose header holds the other temperature, in its own folder."""
    text = Path(setup.header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{setup.header}: expected one .temp line, found {count}")
    folder = setup.folder / f"temp_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return loopbench.Setup(folder, setup.vdd, str(header), setup.netlist)


def chosen_band(setup, n, vcalm):
    def count_mid(band):
        frequency = loopbench.ring_frequency(setup, band, vcalm)
        return calibration.fb_count(frequency, n, calibration.SEARCH_CYCLES)

    return calibration.band_search(count_mid)[0]


def lock_vreg(setup, band, target, low, high):
    """Secant from the two calibration voltages to the VREG of the target frequency."""
    points = [(volts, loopbench.ring_frequency(setup, band, volts)) for volts in (low, high)]
    for _ in range(6):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        volts = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        volts = min(max(volts, 0.3), setup.vdd)
        frequency = loopbench.ring_frequency(setup, band, volts)
        points.append((volts, frequency))
        if abs(frequency / target - 1) < 1e-3:
            return volts
    raise ValueError(f"band {band}: no VREG for {target / 1e6:g} MHz after six runs")


def main():
    setup = loopbench.signoff_setup()
    temp = round(float(__import__("os").environ["SIGNOFF_TEMP"]))
    if temp not in OTHER_END:
        raise ValueError(f"run at -40 or 105 C, not {temp}")
    other = at_temperature(setup, OTHER_END[temp])
    vcal = loopbench.calibration_voltages(setup)
    vcal_other = loopbench.calibration_voltages(other)
    figures = {"vcalm_v": vcal[1], "vcalm_other_v": vcal_other[1]}
    for n in DIVIDE_RATIOS:
        target = n * calibration.F_REF
        band = chosen_band(setup, n, vcal[1])
        vreg = lock_vreg(other, band, target, vcal_other[0], vcal_other[2])
        margin = min(vreg - WINDOW[0], WINDOW[1] - vreg)
        figures.update({f"band_n{n}": band, f"vreg_other_n{n}_v": vreg, f"window_margin_n{n}_mv": margin * 1e3})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"ring temperature run stopped: {problem}", file=sys.stderr)
        sys.exit(1)
