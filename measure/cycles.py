# ---------------------------------------------------------------------------
# cycles.py  Idle-cycle state gain and sampling kick
# ---------------------------------------------------------------------------

from measure.wrdata import WaveformError, interpolate

CYCLE = 10e-6
STATE_SAMPLE = 9.45e-6
PHASE_LENGTH = 4.49e-6
SETTLE_READ = 4e-6
LEAST_SPAN = 0.1


def state_gain(times, state, idle_runs, cycle=CYCLE, sample=STATE_SAMPLE):
    """Per-cycle gain g of S(k+1) - S(k) = g * S(k) + c over idle cycles.

    idle_runs lists (first, last) idle cycle numbers. S(k) is the state at
    `sample` into cycle k, so a run starts from the state that the cycle
    before it left. The offset c is fitted with g, which needs states that
    differ by at least LEAST_SPAN volts.
    """
    before, steps = [], []
    for first, last in idle_runs:
        if first < 1 or last < first:
            raise WaveformError(f"idle run {first} to {last} is not a run of cycles after the first")
        held = [interpolate(times, state, index * cycle + sample) for index in range(first - 1, last + 1)]
        before += held[:-1]
        steps += [after - now for now, after in zip(held, held[1:])]

    span = max(before) - min(before)
    if span < LEAST_SPAN:
        raise WaveformError(f"idle states span only {span * 1e3:.1f} mV, too little to separate gain and offset")

    count = len(before)
    mean_state = sum(before) / count
    mean_step = sum(steps) / count
    spread = sum((value - mean_state) ** 2 for value in before)
    return sum((value - mean_state) * (step - mean_step) for value, step in zip(before, steps)) / spread


def kick(times, values, starts, length=PHASE_LENGTH, read=SETTLE_READ):
    """Worst dip and worst error at `read` of a node over the phases that begin at `starts`.

    A phase's reference is the node at its end, the value that the sampling
    capacitors keep. The dip is the reference less the lowest value in the
    phase, and the error is the node at `read` less the reference.
    """
    if not starts:
        raise WaveformError("no phases to measure")
    worst_dip, worst_error = None, None
    for start in starts:
        end = start + length
        reference = interpolate(times, values, end)
        inside = [value for time, value in zip(times, values) if start <= time <= end]
        if not inside:
            raise WaveformError(f"no points in the phase from {start:g} s")
        dip = reference - min(inside)
        error = interpolate(times, values, start + read) - reference
        if worst_dip is None or dip > worst_dip:
            worst_dip = dip
        if worst_error is None or abs(error) > abs(worst_error):
            worst_error = error
    return worst_dip, worst_error
