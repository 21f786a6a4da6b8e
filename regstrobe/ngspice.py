"""Running ngspice decks in batch mode and reading back what they print."""

import os
import re
import subprocess
import time
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such vector|could not find a valid modelname", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([a-z_]\w*)[ \t]*=[ \t]*([-+]?[0-9.]+(?:e[-+]?\d+)?)(?:[ \t].*)?$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run(text, folder, name, usage=None):
    """Write the deck, run it in its folder and return the log. Any error or a non-zero exit raises.

    The run is bounded by its own length and step, never by a timeout. With a dict as usage, the
    run's CPU and wall seconds are stored in it under "cpu" and "wall".
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        started = time.monotonic()
        # a session of its own gives each parallel run its own scheduler group, as a run
        # started from its own shell would have
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        # wait4 gives this child's own CPU time, which stays right with runs in parallel threads
        _, status, resources = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu"] = resources.ru_utime + resources.ru_stime
        usage["wall"] = time.monotonic() - started
    output = log.read_text()
    if code != 0 or (found := ERROR.search(output)):
        reason = found.group(0).strip() if code == 0 else f"exit code {code}"
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return output


def printed(text, names):
    """The last value printed as 'name = number' for each name; a missing name raises."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the run printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
