"""Running ngspice decks in batch mode and reading back what they print."""

import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such vector|could not find a valid modelname", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([a-z_]\w*)[ \t]*=[ \t]*([-+]?[0-9.]+(?:e[-+]?\d+)?)(?:[ \t].*)?$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run(text, folder, name, minutes=60):
    """Write the deck, run it in its folder and return the log. Any error or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or (found := ERROR.search(output)):
        reason = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return output


def printed(text, names):
    """The last value printed as 'name = number' for each name; a missing name raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the run printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
