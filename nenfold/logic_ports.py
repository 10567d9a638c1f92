"""Co-simulation vectors and register map of the loop logic (rtl/nenfold_logic.sv)."""

TOP = "nenfold_logic"
LIBRARY = "nenfold_logic.so"

# VECTORS
# Fields most significant first, as d_cosim lists the nodes. The outputs are
# three vectors because vlnggen reads ports of at most 32 bits; d_cosim lists
# them in this order.
INPUT = ("din", (
    ("wdata", 16),
    ("addr", 4),
    ("we", 1),
    ("dec", 1),
    ("cnt", 1),
    ("up", 1),
    ("rst", 1),
    ("clk", 1),
))

OUTPUTS = (
    ("dout", (
        ("chop", 1),
        ("select", 2),
        ("ext", 1),
        ("p2", 1),
        ("p1", 1),
        ("p0", 1),
        ("bias_pd", 1),
        ("dco_reset", 1),
        ("fine", 6),
        ("coarse", 4),
        ("band_thermometer", 7),
    )),
    ("dtrim", (
        ("trim270", 7),
        ("trim180", 7),
        ("trim90", 7),
    )),
    ("dstat", (
        ("rdata", 16),
        ("cal_fail", 1),
        ("cal_done", 1),
        ("out_of_range", 1),
        ("locked", 1),
    )),
)

# REGISTERS
# name: (address, fields); a field is (name, msb, lsb, reset value), and a
# read-only register has None for its reset values.
REGISTERS = {
    "CONTROL": (0, (("mode", 1, 0, 0), ("cal_enable", 2, 2, 1))),
    "DIVIDE": (1, (("ratio", 4, 0, 16),)),
    "GEARS": (2, (("acquire_kp", 5, 0, 48), ("acquire_ki_shift", 8, 6, 1),
                  ("track_kp", 12, 9, 1), ("track_ki_shift", 15, 13, 6))),
    "ACQUIRE": (3, (("acquire_length", 11, 0, 160),)),
    "LOCK": (4, (("lock_window", 1, 0, 2), ("lock_span", 4, 2, 2))),
    "PRESET": (5, (("band", 2, 0, 4), ("coarse", 6, 3, 8), ("integer", 12, 7, 32))),
    "FRACTION": (6, (("fraction", 7, 0, 0), ("accumulator", 15, 8, 0))),
    "TRIM90": (7, (("trim", 6, 0, 64),)),
    "TRIM180": (8, (("trim", 6, 0, 64),)),
    "TRIM270": (9, (("trim", 6, 0, 64),)),
    "CALIBRATE": (10, (("wait", 3, 0, 4), ("rounds", 7, 4, 10))),
    "STATUS": (11, (("locked", 0, 0, None), ("out_of_range", 1, 1, None), ("ratio_refused", 2, 2, None),
                    ("cal_done", 3, 3, None), ("cal_fail_range", 4, 4, None), ("cal_fail_rounds", 5, 5, None),
                    ("lock_lost", 6, 6, None), ("state", 11, 8, None), ("cal_rounds_run", 15, 12, None))),
    "CODES": (12, (("band", 2, 0, None), ("coarse", 6, 3, None), ("integer", 12, 7, None))),
    "INTEGRAL": (13, (("integral", 13, 0, None),)),
    "COUNT": (14, (("count", 9, 0, None),)),
    "SHIFT": (15, (("shift_length", 7, 0, 16), ("acquire_late", 8, 8, 1), ("carry_ramp", 12, 9, 9))),
}

MODES = {"cold_start": 0, "track": 1, "force": 2, "power_down": 3}

STATES = {"OFF": 0, "SETTLE": 1, "BAND": 2, "COARSE": 3, "ACQUIRE": 4, "TRACK": 5, "CALIBRATE": 6,
          "LOCKED": 7, "FORCE": 8, "SHIFT": 9}

RATIOS = (13, 14, 15, 16)


def width(fields):
    return sum(size for _, size in fields)


def positions(fields):
    """Field name to (msb, lsb) within its vector."""
    found = {}
    low = width(fields)
    for name, size in fields:
        low -= size
        found[name] = (low + size - 1, low)
    return found


def nodes(fields):
    """One name a bit, most significant first, in the order d_cosim takes its nodes."""
    names = []
    for name, size in fields:
        names += [name] if size == 1 else [f"{name}{bit}" for bit in reversed(range(size))]
    return names


def output_nodes():
    """Every output bit name, in the order d_cosim takes them over all output vectors."""
    return [name for _, fields in OUTPUTS for name in nodes(fields)]


def address(register):
    return REGISTERS[register][0]


def pack(register, **values):
    """Register word with the named fields set and every other bit 0."""
    known = {name: (msb, lsb) for name, msb, lsb, _ in REGISTERS[register][1]}
    word = 0
    for name, value in values.items():
        if name not in known:
            raise KeyError(f"{register} has no field {name}")
        msb, lsb = known[name]
        if not 0 <= value < 1 << (msb - lsb + 1):
            raise ValueError(f"{register}.{name} = {value} does not fit {msb - lsb + 1} bits")
        word |= value << lsb
    return word


def unpack(register, word):
    return {name: (word >> lsb) & ((1 << (msb - lsb + 1)) - 1) for name, msb, lsb, _ in REGISTERS[register][1]}


def reset_word(register):
    """The register's value after reset, or None for a read-only register."""
    fields = REGISTERS[register][1]
    if any(reset is None for *_, reset in fields):
        return None
    return pack(register, **{name: reset for name, _, _, reset in fields})
