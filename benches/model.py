import argparse
import os
import resource
import sys

# this script's folder would shadow the model package, which has the same name
sys.path = [path for path in sys.path if os.path.abspath(path or ".") != os.path.dirname(os.path.abspath(__file__))]

from regstrobe import loopbench, modelbench, ngspice

parser = argparse.ArgumentParser(description="phase-domain model bench; with --loop, the loop bench")
parser.add_argument("--loop", action="store_true", help="also run the transistor loop and compare its phase step")
args = parser.parse_args()

try:
    setup = loopbench.signoff_setup()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if args.loop:
        modelbench.run_loop_bench(setup, temperature)
    else:
        modelbench.run_model(setup, temperature)
except (ngspice.SimulationError, ValueError, RuntimeError, KeyError, FileNotFoundError) as problem:
    print(f"model bench stopped: {problem}", file=sys.stderr)
    sys.exit(1)
finally:
    # processor time of the bench and every simulation it waited for, for the sign-off run's ledger
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}", flush=True)
