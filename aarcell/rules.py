GRID = 0.005

KITS = ("sky130",)

MOSFETS = {
    "nfet_01v8": {"polarity": "n", "w_min": 0.42, "l_min": 0.15, "narrow_l_max": 18.0},
    "nfet_01v8_lvt": {"polarity": "n", "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8": {"polarity": "p", "w_min": 0.42, "l_min": 0.15, "narrow_l_max": 18.0},
    "pfet_01v8_lvt": {"polarity": "p", "w_min": 0.42, "l_min": 0.35, "pclm_gap": (0.545, 0.55, 0.85)},
}

# the ss model of the narrow bin has a negative Pclm from L = 19 um (nfet)
# and 20 um (pfet), and ngspice stops on it
NARROW_W = 0.55

# the ff model of pfet_01v8_lvt has a negative Pclm from 0.545 to 0.55 um
# wide and 0.85 um long, at the edge of its 0.55 um bin, and ngspice stops
# on it; 0.555 um and 0.8 um run

# the kit's combined models, which the benches and sign-off load, end every
# transistor bin at L = 20.2 um, and a longer device finds no model
L_MAX = 20.2

# a pfet in logic, latches and switches leaks about 75 nA at ff_hot at its
# minimum length, and sixty of them would take the supply row (finding D4)
LOGIC_PFET_L_MIN = 0.35

# a 0.42/0.15 pfet with 0.99 V across it leaks 6.9 nA into CAP at ff_hot, and
# at 0.5 um under a picoampere (finding D3)
CAP_L_MIN = 0.5

# the kit's xschem symbols give every drain and source stripe 0.29 um of
# diffusion beside the gate, and with nf fingers the inner stripes are shared
DIFFUSION = 0.29

MIM = {"cap_mim_m3_1": {"w_min": 2.0, "l_min": 2.0, "w_max": 30.0, "l_max": 30.0}}

TAPS = {
    "ptap": {"diffusion": "psd", "contact": "psc", "well": None},
    "ntap": {"diffusion": "nsd", "contact": "nsc", "well": "nwell"},
}


class ParameterError(ValueError):
    pass


def merge_sizes(cell, defaults, given):
    unknown = set(given) - set(defaults)
    if unknown:
        raise ParameterError(f"{cell}: unknown parameter {sorted(unknown)[0]!r}")
    return {key: dict(value, **given.get(key, {})) if isinstance(value, dict) else given.get(key, value)
            for key, value in defaults.items()}


def check_count(name, value, least=1, what="units"):
    if not isinstance(value, int) or value < least:
        raise ParameterError(f"{name}: give a whole number of at least {least} {what}, got {value!r}")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def check_kit(kit):
    if kit not in KITS:
        raise ParameterError(f"kit: {kit!r} is not supported, only {', '.join(KITS)}")


def check_mosfet(name, model, w, l):
    if model not in MOSFETS:
        raise ParameterError(f"{name}.model: unknown device {model!r}")
    limits = MOSFETS[model]
    if w < limits["w_min"]:
        raise ParameterError(f"{name}.w: {w} um is under the minimum {limits['w_min']} um of {model}")
    if l < limits["l_min"]:
        raise ParameterError(f"{name}.l: {l} um is under the minimum {limits['l_min']} um of {model}")
    if l > L_MAX:
        raise ParameterError(f"{name}.l: {l} um is over the maximum {L_MAX} um of {model}, "
                             "where the kit's combined models have no bin")
    if "narrow_l_max" in limits and w < NARROW_W and l > limits["narrow_l_max"]:
        raise ParameterError(f"{name}.l: {l} um is over the maximum {limits['narrow_l_max']} um of {model} "
                             f"narrower than {NARROW_W} um, where the ss model stops ngspice")
    if "pclm_gap" in limits:
        w_low, w_high, l_low = limits["pclm_gap"]
        if w_low <= w <= w_high and l >= l_low:
            raise ParameterError(f"{name}.w: {w} um of {model} at {l} um long is in the width gap "
                                 f"from {w_low} to {w_high} um, where the ff model stops ngspice")


def check_logic_mosfet(name, model, w, l):
    check_mosfet(name, model, w, l)
    if MOSFETS[model]["polarity"] == "p" and l < LOGIC_PFET_L_MIN:
        raise ParameterError(f"{name}.l: {l} um is under {LOGIC_PFET_L_MIN} um, the shortest pfet in logic")


def check_cap_mosfet(name, model, w, l):
    check_logic_mosfet(name, model, w, l)
    if l < CAP_L_MIN:
        raise ParameterError(f"{name}.l: {l} um is under {CAP_L_MIN} um, the shortest channel on CAP")


def junctions(name, w, nf=1):
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not w > 0:
        raise ParameterError(f"{name}.w: give a width above 0 um for the junction areas, got {w!r}")
    check_count(f"{name}.nf", nf, what="fingers")
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {"ad": drains * finger * DIFFUSION, "as": sources * finger * DIFFUSION,
            "pd": 2 * drains * (finger + DIFFUSION), "ps": 2 * sources * (finger + DIFFUSION)}


def check_mim(name, model, w, l):
    if model not in MIM:
        raise ParameterError(f"{name}.model: unknown capacitor {model!r}")
    limits = MIM[model]
    for key, value in (("w", w), ("l", l)):
        if value < limits[f"{key}_min"]:
            raise ParameterError(f"{name}.{key}: {value} um is under the minimum {limits[key + '_min']} um of {model}")
        if value > limits[f"{key}_max"]:
            raise ParameterError(f"{name}.{key}: {value} um is over the maximum {limits[key + '_max']} um of {model}")


def check_tap(name, kind):
    if kind not in TAPS:
        raise ParameterError(f"{name}.kind: unknown tap kind {kind!r}, expected ptap or ntap")
