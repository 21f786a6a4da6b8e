import json
import math
import os
from pathlib import Path

import cocotb

from model.acquisition import PlantParameters
from regstrobe import calibration
from regstrobe.logicloop import (AUTO_CAL, CTRL, DIV, DTC, EN, REF_PERIOD_PS, RESET_VALUES, Loop, start_loop)

CORNERS = {"tt": "tt_1v80_27", "ss": "ss_1v71_n40", "ff": "ff_1v89_105"}
TYPICAL = "tt_1v80_27"
# 40 us, the most that the lock time may take before the model bench fails
LOCK_LIMIT = 2000
CALIBRATION_LIMIT = 1500
SETTLED_CYCLES = 32
SETTLED_ERROR = 100e-12
SLIP_CYCLES = 1000
OUTAGE_CYCLES = 40
STOPPED_CYCLES = 50
OFF_CYCLES = 25
FAILED_CYCLES = 1000
TRIM_SELECTS = {"low": "cal_s0", "high": "cal_s1"}


def folder():
    return Path(os.environ.get("LOGIC_CORNERS", Path(__file__).resolve().parents[1] / "model" / "corners"))


def parameters(corner):
    return PlantParameters.load(folder() / f"{corner}.json")


def picks(corner):
    return json.loads((folder() / f"{corner}.json").read_text())["picks"]


class Verdict:
    """Every check of a case, written to the report file as the case ends, failing it if any missed."""

    def __init__(self, name):
        self.name = name
        self.problems = []
        self.figures = {}

    def expect(self, condition, text):
        if not condition:
            self.problems.append(text)
        return condition

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.problems.append(f"stopped by {kind.__name__}: {value}")
        report = os.environ.get("LOGIC_REPORT")
        if report:
            with open(report, "a") as stream:
                stream.write(json.dumps({"case": self.name, "passed": not self.problems, "problems": self.problems,
                                         "figures": self.figures}, default=str) + "\n")
        if kind is None and self.problems:
            raise AssertionError(f"{self.name}: " + "; ".join(self.problems))
        return False


def us(cycles):
    return cycles * REF_PERIOD_PS * 1e-6


async def lock_and_settle(loop, verdict, released_ps, label=""):
    """Run to LOCK, then 64 more cycles; checks the calibration flags and the phase at the end."""
    hit = await loop.run_until(lambda sample: sample.lock, LOCK_LIMIT)
    if not verdict.expect(hit is not None, f"{label}no LOCK within {us(LOCK_LIMIT):.0f} us"):
        return None
    verdict.figures[f"{label}lock_us"] = (hit.time_ps - released_ps) * 1e-6
    await loop.run(64)
    last = loop.samples[-1]
    verdict.expect(last.cal_done == 1, f"{label}CAL_DONE low")
    verdict.expect(last.cal_fail == 0, f"{label}CAL_FAIL high")
    verdict.expect(last.lock == 1, f"{label}LOCK lost after asserting")
    errors = loop.phase_errors(SETTLED_CYCLES)
    if verdict.expect(errors is not None, f"{label}fewer than {SETTLED_CYCLES} phase comparisons"):
        worst = float(max(abs(errors)))
        verdict.figures[f"{label}settled_error_ps"] = worst * 1e12
        verdict.expect(worst < SETTLED_ERROR, f"{label}phase error {worst * 1e12:.1f} ps over the last {SETTLED_CYCLES} cycles")
    return hit


def search_readings(p, n):
    """Every band that the search rule can end at on the settled curves at VCAL mid."""
    target = n * p.f_ref_hz
    return calibration.band_search_readings(
        lambda band: p.band_frequency_hz[band][1] / target * calibration.SEARCH_CYCLES)


def search_bands(samples):
    """The bands tried in band search, from band 8 on, in order."""
    search = [sample for sample in samples if searching(sample)]
    bands = [sample.band for index, sample in enumerate(search) if index == 0 or sample.band != search[index - 1].band]
    return bands[bands.index(8):] if 8 in bands else bands


def ring_start(loop, verdict, since, label=""):
    """Checks that FB stays absent for start_s after BIAS_EN and LDO_EN rise; returns the first FB edge
    after that rise, in seconds from it, or None."""
    enabled = next((sample for sample in loop.since(since) if sample.bias_en and sample.ldo_en), None)
    if not verdict.expect(enabled is not None, f"{label}BIAS_EN and LDO_EN never both high"):
        return None
    rise = (enabled.time_ps - loop.origin_ps) * 1e-12
    later = [time for time in loop.plant.fb_times if time >= rise]
    if not verdict.expect(bool(later), f"{label}no FB after LDO_EN rose"):
        return None
    first = later[0] - rise
    verdict.figures[f"{label}first_fb_us"] = first * 1e6
    verdict.expect(first >= loop.plant.p.start_s, f"{label}FB {first * 1e6:.3f} us after LDO_EN, before the ring's "
                   f"start of {loop.plant.p.start_s * 1e6:.3f} us")
    return first


def picked_band(loop, verdict, n, since, label=""):
    """The band in use against the search rule's readings, and the calibration flags since a cycle."""
    p = loop.plant.p
    readable = search_readings(p, n)
    band = loop.samples[-1].band
    seen = loop.since(since)
    verdict.figures.update({f"{label}band": band, f"{label}trim": loop.samples[-1].trim,
                            f"{label}range": loop.samples[-1].icp_range,
                            f"{label}readable_bands": "/".join(map(str, readable)),
                            f"{label}search_bands": search_bands(seen)})
    verdict.expect(not any(sample.cal_fail for sample in seen), f"{label}CAL_FAIL went high")
    verdict.expect(band in readable, f"{label}band {band}, search readings give {readable}")


# cold start at every CI corner: plant at 0 V with the ring off, reset released, EN written, and
# the ring's start taken from the corner's own file
@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), n=(11, 16))
async def cold_start(dut, corner, n):
    with Verdict(f"cold start {CORNERS[corner]} N={n}") as verdict:
        p = parameters(CORNERS[corner])
        loop, released = await start_loop(dut, p, n)
        verdict.figures["start_us"] = p.start_s * 1e6
        verdict.expect(loop.plant.vctrl == 0.0 and not loop.plant.fb_times, "the plant did not start cold")
        await lock_and_settle(loop, verdict, released)
        ring_start(loop, verdict, 0)
        picked_band(loop, verdict, n, 0)


def filter_charge(plant):
    return plant.p.c1_f * plant.x[0] + plant.p.c2_f * plant.x[1]


# EN cleared in lock stops the ring, which starts again after start_s once EN is set, from the
# VCTRL that it was left at
@cocotb.test()
async def enable_cycle(dut):
    with Verdict(f"EN cleared for {us(OFF_CYCLES):.1f} us in lock") as verdict:
        p = parameters(TYPICAL)
        loop, released = await start_loop(dut, p, 16)
        if await lock_and_settle(loop, verdict, released, "first "):
            loop.write(CTRL, AUTO_CAL)
            first = loop.cycle
            # the write and the sequencer's output flops take four cycles
            await loop.run(4)
            left, held = loop.plant.vctrl, filter_charge(loop.plant)
            await loop.run(OFF_CYCLES - 4)
            off = loop.since(first + 4)
            verdict.expect(all(not sample.bias_en and not sample.ldo_en and not sample.lock and not sample.cal_done
                               for sample in off), "BIAS_EN, LDO_EN, LOCK or CAL_DONE high with EN clear")
            verdict.expect(not loop.plant.ring_running(), "the ring runs with EN clear")
            verdict.figures.update(vctrl_left_v=left, vctrl_before_en_v=loop.plant.vctrl)
            # C2 still shares its last pump pulse with C1 through R, so the charge is what must hold
            verdict.expect(abs(filter_charge(loop.plant) - held) < 1e-9 * held,
                           f"the filter's charge moved from {held:.4e} to {filter_charge(loop.plant):.4e} C with EN clear")
            loop.write(CTRL, EN | AUTO_CAL)
            again = loop.cycle
            await lock_and_settle(loop, verdict, loop.now_ps, "again ")
            ring_start(loop, verdict, again, "again ")
            picked_band(loop, verdict, 16, again, "again ")


# the logic's picks against the model bench's
# A window reads the whole number of FB periods just below or just above the periods it spans,
# depending on its phase against FB, while the model bench's picks take the lower count. The band
# must be one that either reading gives, and the trim that of the calibration law at that band.
@cocotb.test()
@cocotb.parametrize(n=tuple(range(11, 17)))
async def picks_typical(dut, n):
    with Verdict(f"picks {TYPICAL} N={n}") as verdict:
        p = parameters(TYPICAL)
        loop, _ = await start_loop(dut, p, n)
        done = await loop.run_until(lambda sample: sample.cal_done or sample.cal_fail, CALIBRATION_LIMIT)
        expected = picks(TYPICAL)[str(n)]
        target = n * p.f_ref_hz
        readable = calibration.band_search_readings(
            lambda band: p.band_frequency_hz[band][1] / target * calibration.SEARCH_CYCLES)
        if verdict.expect(done is not None and done.cal_done, "calibration did not finish with CAL_DONE"):
            await loop.run(2)
            got = loop.samples[-1]
            counts = [calibration.fb_count(f, n, calibration.TRIM_CYCLES, p.f_ref_hz) for f in p.band_frequency_hz[got.band]]
            trim, range_bit = calibration.trim_code(calibration.predicted_lock(counts)[1])
            verdict.figures.update(band=got.band, trim=got.trim, range=got.icp_range, model_band=expected["band"],
                                   model_trim=expected["trim"], model_range=expected["range"],
                                   readable_bands="/".join(map(str, readable)), law_trim=trim, law_range=range_bit,
                                   lower_count_pick=int(got.band == expected["band"]))
            verdict.expect(got.band in readable, f"band {got.band}, search readings give {readable}")
            verdict.expect(got.icp_range == range_bit, f"range {got.icp_range}, law {range_bit} at band {got.band}")
            # the trim windows' counts move by one the same way
            verdict.expect(abs(got.trim - trim) <= 1, f"trim {got.trim}, law {trim} at band {got.band}")


def band_scale(p, n, end):
    """A factor on every band's frequency so that band search must end at band 0 or band 15."""
    target = n * p.f_ref_hz
    if end == 0:
        return target / math.sqrt(p.band_frequency_hz[0][1] * p.band_frequency_hz[1][1])
    return target / math.sqrt(p.band_frequency_hz[15][0] * p.band_frequency_hz[15][1])


@cocotb.test()
@cocotb.parametrize(end=(0, 15))
async def end_band(dut, end):
    with Verdict(f"end band {end}") as verdict:
        p = parameters(TYPICAL)
        loop = await Loop.start(dut, p)
        loop.plant.scale = band_scale(p, 16, end)
        released = loop.reset(1)
        await loop.run(2)
        loop.write(CTRL, EN | AUTO_CAL)
        verdict.figures["scale"] = loop.plant.scale
        if await lock_and_settle(loop, verdict, released):
            verdict.expect(loop.samples[-1].band == end, f"locked at band {loop.samples[-1].band}")


@cocotb.test()
async def outside_every_band(dut):
    with Verdict("target outside every band") as verdict:
        p = parameters(TYPICAL)
        loop = await Loop.start(dut, p)
        # band 0 at VCAL high a tenth short of the N = 16 target
        loop.plant.scale = 0.9 * 16 * p.f_ref_hz / p.band_frequency_hz[0][2]
        released = loop.reset(1)
        await loop.run(2)
        loop.write(CTRL, EN | AUTO_CAL)
        first = loop.cycle
        failed = await loop.run_until(lambda sample: sample.cal_fail, CALIBRATION_LIMIT)
        if verdict.expect(failed is not None, "no CAL_FAIL"):
            verdict.figures["cal_fail_us"] = (failed.time_ps - released) * 1e-6
            await loop.run(200)
        seen = loop.since(first)
        verdict.expect(not any(sample.cp_en for sample in seen), "CP_EN went high")
        verdict.expect(not any(sample.lock for sample in seen), "LOCK went high")
        verdict.expect(not any(sample.cal_done for sample in seen), "CAL_DONE went high")
        verdict.expect(loop.samples[-1].cal_fail == 1, "CAL_FAIL did not hold")


# the ring stopped through one trim count's stage, so that count is lost and must fail the law
# before the next stage
@cocotb.test()
@cocotb.parametrize(vcal=("low", "high"))
async def lost_trim_count(dut, vcal):
    with Verdict(f"trim count lost at VCAL {vcal}") as verdict:
        p = parameters(TYPICAL)
        select = TRIM_SELECTS[vcal]
        loop, _ = await start_loop(dut, p, 16)
        stage = await loop.run_until(lambda sample: sample.values[select] or sample.cal_fail, CALIBRATION_LIMIT)
        if not verdict.expect(stage is not None and not stage.cal_fail, f"calibration never reached VCAL {vcal}"):
            return

        # the select's first cycle has already run, but its window opens SETTLE_CAL cycles later
        loop.plant.force_ratio = 0.0
        ended = await loop.run_until(lambda sample: not sample.values[select], CALIBRATION_LIMIT)
        loop.plant.force_ratio = None
        if not verdict.expect(ended is not None, f"the VCAL {vcal} stage never ended"):
            return
        await loop.run(FAILED_CYCLES)

        seen, after = loop.since(stage.cycle), loop.since(ended.cycle)
        failed = next((sample for sample in seen if sample.cal_fail), None)
        verdict.figures.update(band=stage.band, stopped_cycles=ended.cycle - stage.cycle, trim=loop.samples[-1].trim,
                               cal_fail_us=(failed.time_ps - stage.time_ps) * 1e-6 if failed else None,
                               vctrl_v=loop.plant.vctrl)
        verdict.expect(all(sample.cal_fail for sample in after), "CAL_FAIL low after the stage with the lost count")
        verdict.expect(not any(sample.cal_done for sample in seen), "CAL_DONE went high")
        verdict.expect(not any(sample.cp_en for sample in seen), "CP_EN went high")
        verdict.expect(not any(sample.lock for sample in seen), f"LOCK went high within {us(FAILED_CYCLES):.0f} us")
        verdict.expect(all(sample.cal_en and not sample.cal_s0 and not sample.cal_s1 for sample in after),
                       "VCTRL not held at VCAL mid after the lost count")
        verdict.expect(abs(loop.plant.vctrl - p.vcal_v[1]) < 1e-3,
                       f"VCTRL at {loop.plant.vctrl:.4f} V, VCAL mid {p.vcal_v[1]:.4f} V")


def searching(sample):
    return sample.cal_en and not sample.cal_s0 and not sample.cal_s1


# R3: the count is not aliased and the search goes the right way
@cocotb.test()
@cocotb.parametrize(ratio=(0.7, 1.3))
async def forced_fb(dut, ratio):
    with Verdict(f"FB at {ratio} of target in band search") as verdict:
        loop = await Loop.start(dut, parameters(TYPICAL))
        loop.plant.force_ratio = ratio
        loop.reset(1)
        await loop.run(2)
        loop.write(CTRL, EN | AUTO_CAL)
        trim = await loop.run_until(lambda sample: sample.cal_s0 or sample.cal_s1 or sample.cal_fail, CALIBRATION_LIMIT)
        verdict.expect(trim is not None, "band search did not end")
        search = [sample for sample in loop.samples if sample.cal_en and trim is not None and sample.cycle < trim.cycle]
        counts = sorted({sample.rdata for sample in search if sample.rdata})
        bands = [sample.band for index, sample in enumerate(search) if index == 0 or sample.band != search[index - 1].band]
        bands = bands[bands.index(8):] if 8 in bands else bands
        expected = 32 * ratio
        verdict.figures.update(counts=counts, bands=bands)
        verdict.expect(bool(counts), "COUNT never read non-zero in band search")
        verdict.expect(all(abs(count - expected) <= 1.5 for count in counts),
                       f"counts {counts} against {expected:.1f} expected")
        end = 15 if ratio > 1 else 0
        steps = [8, 12, 14, 15] if ratio > 1 else [8, 4, 2, 1]
        verdict.expect(bands == steps, f"bands {bands} in search, {steps} expected")
        verdict.expect(trim is not None and trim.band == end, f"search ended at band {trim.band if trim else None}, {end} expected")


# S1: a slipping FB that leads never gives LOCK
@cocotb.test()
async def fast_fb(dut):
    with Verdict("FB 1% fast, FB leading") as verdict:
        loop, _ = await start_loop(dut, parameters(TYPICAL), 16)
        closed = await loop.run_until(lambda sample: sample.cp_en, CALIBRATION_LIMIT)
        if verdict.expect(closed is not None, "the loop never closed"):
            loop.plant.force_ratio = 1.01
            first = loop.cycle
            await loop.run(SLIP_CYCLES)
            seen = loop.since(first)
            # the counts alone pass the LOCK test, so PHASE_OK is what must hold LOCK off
            verdict.figures["counts"] = sorted({sample.rdata for sample in seen[100:]})
            verdict.expect(not any(sample.lock for sample in seen), f"LOCK asserted within {us(SLIP_CYCLES):.0f} us")


async def outage(loop, verdict):
    """REF stops, the watch must act, then FB stops too (VCTRL leaks away), and REF comes back."""
    loop.reference = False
    first = loop.cycle
    await loop.run(OUTAGE_CYCLES)
    missing = loop.since(first)
    acted = [sample.cycle - first for sample in missing if sample.lor and not sample.cp_en]
    verdict.figures["watch_cycles"] = acted[0] if acted else None
    verdict.expect(missing[-1].lor == 1, "LOR not set while REF is missing")
    verdict.expect(missing[-1].lock == 0, "LOCK not cleared while REF is missing")
    verdict.expect(missing[-1].cp_en == 0, "CP_EN high while REF is missing")
    # VCTRL leaks away with the pump off; in band search the calibration switch would still hold
    # it, so the ring is stopped outright to leave the watch with no FB edge at all
    loop.plant.discharge()
    loop.plant.force_ratio = 0.0
    stopped = loop.cycle
    await loop.run(STOPPED_CYCLES)
    verdict.expect(not loop.plant.fb_times or loop.plant.fb_times[-1] < loop.plant.now - STOPPED_CYCLES * 10e-9,
                   "FB did not stop")
    late = loop.since(stopped)
    verdict.expect(all(sample.cp_en == 0 for sample in late), "CP_EN high with REF and FB stopped")
    verdict.expect(all(sample.lock == 0 for sample in late), "LOCK high with REF and FB stopped")
    loop.plant.force_ratio = None
    loop.reference = True
    back = loop.cycle
    restarted = await loop.run_until(lambda sample: searching(sample) and sample.band == 8, 200)
    verdict.expect(restarted is not None, "band search did not restart once REF returned")
    return back


# R4, S2: loss of reference in lock and in band search
@cocotb.test()
async def reference_lost_locked(dut):
    with Verdict("REF lost while locked") as verdict:
        loop, released = await start_loop(dut, parameters(TYPICAL), 16)
        if await lock_and_settle(loop, verdict, released, "first "):
            back = await outage(loop, verdict)
            await lock_and_settle(loop, verdict, loop.samples[back].time_ps, "again ")


@cocotb.test()
async def reference_lost_searching(dut):
    with Verdict("REF lost in band search") as verdict:
        loop, _ = await start_loop(dut, parameters(TYPICAL), 16)
        search = await loop.run_until(lambda sample: searching(sample) and sample.band == 4, CALIBRATION_LIMIT)
        if verdict.expect(search is not None, "band search never reached its second step"):
            back = await outage(loop, verdict)
            await lock_and_settle(loop, verdict, loop.samples[back].time_ps, "again ")
            picked_band(loop, verdict, 16, back, "again ")


# S4, m12: DTC jumps in lock
@cocotb.test()
async def dtc_jumps(dut):
    with Verdict("DTC 0 to 127 and 127 to 0 in lock") as verdict:
        loop, released = await start_loop(dut, parameters(TYPICAL), 16)
        if await lock_and_settle(loop, verdict, released):
            for code in (127, 0):
                first = loop.cycle
                loop.write(DTC, code)
                await loop.run(150)
                seen = loop.since(first)
                verdict.expect(all(sample.lol == 0 for sample in seen), f"LOL set after the jump to {code}")
                verdict.expect(all(sample.lock == 1 for sample in seen), f"LOCK dropped after the jump to {code}")
                verdict.expect(seen[-1].dtc_code == code, f"DTC code {seen[-1].dtc_code}, {code} written")
                errors = loop.phase_errors(SETTLED_CYCLES)
                worst = float(max(abs(errors))) if errors is not None else math.inf
                verdict.figures[f"settled_error_after_{code}_ps"] = worst * 1e12
                verdict.expect(worst < SETTLED_ERROR, f"phase not settled after the jump to {code}")


# m11: a new N in lock recalibrates; N out of range is refused
@cocotb.test()
async def divide_ratio_write(dut):
    with Verdict("N written in lock") as verdict:
        loop, released = await start_loop(dut, parameters(TYPICAL), 16)
        if await lock_and_settle(loop, verdict, released, "N=16 "):
            first = loop.cycle
            loop.write(DIV, 12)
            restarted = await loop.run_until(lambda sample: searching(sample), 20)
            if verdict.expect(restarted is not None, "no recalibration after N = 12 was written"):
                verdict.expect(restarted.lock == 0, "LOCK held into the recalibration")
            if await lock_and_settle(loop, verdict, loop.samples[first].time_ps, "N=12 "):
                verdict.expect(loop.plant.n == 12, f"the divider runs at N = {loop.plant.n}")
                verdict.expect(loop.samples[-1].band == picks(TYPICAL)["12"]["band"], f"band {loop.samples[-1].band} at N = 12")


@cocotb.test()
async def divide_ratio_refused(dut):
    with Verdict("N out of range refused") as verdict:
        loop, released = await start_loop(dut, parameters(TYPICAL), 12)
        if await lock_and_settle(loop, verdict, released):
            for value in (10, 17):
                first = loop.cycle
                loop.write(DIV, value)
                await loop.run(8)
                read = await loop.read(DIV)
                verdict.expect(read & 0x1F == 12, f"DIV reads {read} after {value} was written")
                seen = loop.since(first)
                verdict.expect(all(sample.lock == 1 and not sample.cal_en for sample in seen),
                               f"calibration restarted or LOCK dropped after {value} was written")
                verdict.expect(loop.plant.n == 12, f"the divider runs at N = {loop.plant.n} after {value}")


@cocotb.test()
async def reset_in_calibration(dut):
    with Verdict("reset during calibration") as verdict:
        loop, _ = await start_loop(dut, parameters(TYPICAL), 16)
        search = await loop.run_until(lambda sample: searching(sample) and sample.band == 4, CALIBRATION_LIMIT)
        if verdict.expect(search is not None, "band search never reached its second step"):
            loop.reset(0)
            await loop.run(4)
            held = loop.samples[-1]
            wrong = {name: held.values[name] for name, value in RESET_VALUES.items() if held.values[name] != value}
            verdict.expect(not wrong, f"outputs off their reset values in reset: {wrong}")
            verdict.expect(held.rdata == 0, f"COUNT reads {held.rdata} in reset")
            released = loop.reset(1)
            await loop.run(2)
            loop.write(CTRL, EN | AUTO_CAL)
            await lock_and_settle(loop, verdict, released)
