import numpy as np

TAYLOR_TERMS = 14


def exponential(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series; scipy's expm costs
    milliseconds a call on these small matrices, and a step takes thousands of calls."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(matrix.shape[0])
    total = term.copy()
    for order in range(1, TAYLOR_TERMS + 1):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


class SampledLoop:
    """Cycle-by-cycle charge-pump loop, every state carried as a deviation from lock.

    States: C1's voltage, VCTRL, the regulator's fitted states and the oscillator's phase in
    cycles. The pump drives VCTRL with ICP for the time between the REF and FB edges, both
    edges delayed by td, and every interval of constant current is propagated exactly.
    """

    def __init__(self, p):
        self.p = p
        a_reg, b_reg, c_reg, d_reg = p.regulator.state_space()
        order = a_reg.shape[0]
        size = 3 + order
        a = np.zeros((size, size))
        b = np.zeros(size)

        # filter: C1 on node 0, C2 and the pump on node 1
        g = 1 / p.r_ohm
        a[0, 0], a[0, 1] = -g / p.c1_f, g / p.c1_f
        a[1, 0], a[1, 1] = g / p.c2_f, -g / p.c2_f
        b[1] = 1 / p.c2_f

        # regulator driven by VCTRL
        regulator = slice(2, 2 + order)
        a[regulator, regulator] = a_reg
        a[regulator, 1] = b_reg[:, 0]

        # oscillator phase in cycles
        a[-1, regulator] = p.kvco_hz_per_v * c_reg[0]
        a[-1, 1] = p.kvco_hz_per_v * d_reg[0, 0]

        self.a, self.b, self.size = a, b, size

    def advance(self, x, duration, current):
        if duration < 0:
            raise ValueError(f"negative interval {duration:g} s")
        if duration == 0:
            return x
        augmented = np.zeros((self.size + 1, self.size + 1))
        augmented[:self.size, :self.size] = self.a * duration
        augmented[:self.size, -1] = self.b * current * duration
        step = exponential(augmented)
        return step[:self.size, :self.size] @ x + step[:self.size, -1]

    def rest(self, rate):
        """State with no pump current and every node at rest, the oscillator off lock by rate (Hz)."""
        x = np.zeros(self.size)
        if rate == 0:
            return x
        # C1 and VCTRL share one voltage at rest, and the regulator's states follow it
        x[:2] = 1.0
        regulator = slice(2, self.size - 1)
        if self.size > 3:
            x[regulator] = -np.linalg.solve(self.a[regulator, regulator], self.a[regulator, 1])
        return x * rate / self.phase_rate(x)

    def phase_rate(self, x):
        return self.a[-1] @ x

    def crossing(self, x, start, current, target, f_out, limit):
        """Time after start where the total phase f_out t + phase deviation reaches target cycles,
        the current held constant; None if it lies beyond limit."""
        guess = (target - x[-1]) / f_out - start
        for _ in range(20):
            guess = max(guess, 0.0)
            state = self.advance(x, guess, current)
            miss = f_out * (start + guess) + state[-1] - target
            guess -= miss / (f_out + self.phase_rate(state))
            if abs(miss) < 1e-9:
                break
        else:
            raise RuntimeError("the FB edge did not converge")
        return None if start + guess > limit else start + guess


def phase_step(p, step_s=1e-9, cycles=150, reference_moves=(), step_cycle=1, start_frequency_error=0.0):
    """Phase error FB minus REFD at each reference cycle after REF is moved step_s earlier.

    The loop starts in phase at reference edge 0, with the filter and regulator at rest and the
    oscillator fast by start_frequency_error (a fraction). reference_moves[k - 1] is how far the
    reference path (the DTC) moves REFD edge k from its place in lock, later positive; its last
    value holds after its end. The step moves edge step_cycle and every later one. Returns
    (times, errors) in seconds for cycles edges from step_cycle on, times counted from the REFD
    edge step_cycle.
    """
    if not 0 < abs(step_s) < 0.4 / p.f_ref_hz:
        raise ValueError(f"step of {step_s:g} s is outside the PFD's linear range")
    if int(step_cycle) != step_cycle or step_cycle < 1:
        raise ValueError(f"step_cycle must be a positive integer, got {step_cycle}")
    moves = np.asarray(reference_moves, dtype=float)
    if moves.ndim != 1 or not np.all(np.isfinite(moves)) or np.any(np.abs(moves) >= 0.4 / p.f_ref_hz):
        raise ValueError("reference_moves must be a finite sequence inside the PFD's linear range")
    if not np.isfinite(start_frequency_error) or abs(start_frequency_error) > 0.01:
        raise ValueError(f"start frequency error {start_frequency_error:g} is not a small fraction")
    loop = SampledLoop(p)
    period, f_out, delay = 1 / p.f_ref_hz, p.f_out_hz, p.td_s
    x = loop.rest(start_frequency_error * f_out)
    now = 0.0
    edges, errors = [], []
    for cycle in range(1, step_cycle + cycles):
        move = moves[min(cycle, moves.size) - 1] if moves.size else 0.0
        reference = cycle * period - step_s * (cycle >= step_cycle) + move
        target = cycle * p.n

        # FB edge with the pump still off, valid until the earlier pump start
        feedback = loop.crossing(x, now, 0.0, target, f_out, limit=reference + delay)
        if feedback is not None:
            start = min(reference, feedback) + delay
            x = loop.advance(x, start - now, 0.0)
            now = start
        else:
            x = loop.advance(x, reference + delay - now, 0.0)
            now = reference + delay
            feedback = loop.crossing(x, now, p.icp_a, target, f_out, limit=np.inf)

        # pump pulse between the delayed edges, UP when REF leads
        current = p.icp_a if reference < feedback else -p.icp_a
        stop = max(reference, feedback) + delay
        x = loop.advance(x, stop - now, current)
        now = stop

        edges.append(reference)
        errors.append(feedback - reference)
    edges, errors = np.array(edges[step_cycle - 1:]), np.array(errors[step_cycle - 1:])
    return edges - edges[0], errors
