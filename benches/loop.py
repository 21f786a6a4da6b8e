import sys

from regstrobe import loopbench, ngspice

try:
    sys.exit(loopbench.main())
except (ngspice.SimulationError, ValueError) as problem:
    print(f"loop bench stopped: {problem}", file=sys.stderr)
    sys.exit(1)
