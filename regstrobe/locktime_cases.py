import os

import cocotb

from model.acquisition import PlantParameters
from regstrobe.logic_cases import LOCK_LIMIT, Verdict, us
from regstrobe.logicloop import start_loop


@cocotb.test()
@cocotb.parametrize(n=(11, 16))
async def lock_time(dut, n):
    """Reset release, EN written at once, to LOCK."""
    with Verdict(f"lock time N={n}") as verdict:
        loop, released = await start_loop(dut, PlantParameters.load(os.environ["LOCKTIME_PLANT"]), n)
        hit = await loop.run_until(lambda sample: sample.lock, LOCK_LIMIT)
        if verdict.expect(hit is not None, f"no LOCK within {us(LOCK_LIMIT):.0f} us"):
            lock_s = (hit.time_ps - released) * 1e-12
            verdict.figures.update(n=n, lock_s=lock_s)
            verdict.expect(lock_s <= us(LOCK_LIMIT) * 1e-6, f"LOCK after {lock_s * 1e6:.2f} us")
