import numpy as np

STAGES = 9          # odd ring, M
COUNTER_BITS = 5    # each coarse counter
SPAN = 2 * STAGES   # positions in one ring cycle
WRAP = SPAN * 2 ** COUNTER_BITS


def outputs(position):
    """TDC outputs for a ring that has made `position` stage transitions since enable.

    state[k] is node k, with odd nodes inverted, so the code is a thermometer over one ring cycle.
    Counter A steps when state[M-1] falls, counter B when it rises, half a cycle apart.
    """
    position = int(position)
    state = [((position - k + STAGES - 1) // STAGES) % 2 if position > k else 0 for k in range(STAGES)]
    count_a = (position // SPAN) % 2 ** COUNTER_BITS
    count_b = ((position + STAGES) // SPAN) % 2 ** COUNTER_BITS
    return state, count_a, count_b


def valid(state):
    """True for a thermometer code, which changes value at most once along the ring. A bubble changes it more often."""
    return sum(int(a) != int(b) for a, b in zip(state, state[1:])) <= 1


def fine(state):
    """Position within the ring cycle, 0 to 2M-1, from the thermometer code."""
    ones = int(sum(state))
    if state[0]:
        return ones
    return 0 if ones == 0 else SPAN - ones


def position(state, count_a, count_b):
    """Absolute position modulo WRAP. The counter read is the one that is not switching near this fine state."""
    step = fine(state)
    if STAGES // 2 <= step < STAGES // 2 + STAGES:
        return (SPAN * count_a + step) % WRAP
    if step >= STAGES:
        return (SPAN * (count_b - 1) + step) % WRAP
    return (SPAN * count_b + step) % WRAP


def periods(positions):
    """Stage counts between successive captures, unwrapped once."""
    return np.diff(np.asarray(positions)) % WRAP
