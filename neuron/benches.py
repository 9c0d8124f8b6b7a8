from pathlib import Path

from aarcell import render
from aarcell.templates import write_deck

TEMPLATES = Path(__file__).parent / "benches"

HOLD_WRITE = 1e-6
HOLD_OPEN = 10e-6
HOLD_TIME = 1e-3

# the droop is read from 10 us after the switch opens, once the charge
# that the opening injects has settled, as in the neuron architecture
HOLD = {
    "hold": HOLD_TIME,
    "step": 200e-9,
    "edge": 10e-9,
    "write": HOLD_WRITE,
    "open": HOLD_OPEN,
    "line_high": HOLD_OPEN + 1e-6,
    "high_start": HOLD_OPEN + 10e-6,
    "line_low": HOLD_OPEN + 11e-6 + HOLD_TIME,
    "low_start": HOLD_OPEN + 20e-6 + HOLD_TIME,
    "stop": HOLD_OPEN + 20e-6 + 2 * HOLD_TIME,
}

# hold_low writes 0.1 V, below any weight that sets a useful synapse current,
# and hold_high 0.8 V, the top of the weight range, with the timing of hold
BENCHES = {
    "hold": ("hold.sp.j2", dict(HOLD, weight=0.5)),
    "hold_low": ("hold.sp.j2", dict(HOLD, weight=0.1)),
    "hold_high": ("hold.sp.j2", dict(HOLD, weight=0.8)),
}


def deck(name):
    template, parameters = BENCHES[name]
    return render(template, [TEMPLATES], **parameters)


def main(argv=None):
    write_deck("python3 -m neuron.benches", BENCHES, deck, argv)


if __name__ == "__main__":
    main()
