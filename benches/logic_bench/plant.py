import json
import math
from pathlib import Path

from nenfold.model import quad_cal
from nenfold.model.dco import DcoTable
from nenfold.model.divider import Divider
from nenfold.model.figures import Figures

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "tests" / "cases" / "logic_plant_tt.json"


def load_figures(path=FIGURES):
    """Block figures of the plant from the committed set that tests/cases/make_logic_plant.py wrote."""
    data = json.loads(Path(path).read_text())
    for key in ("dco", "code_delay", "saff", "divider", "corner"):
        if key not in data:
            raise KeyError(f"{path} has no {key}")
    dco = data["dco"]
    table = {}
    for row in dco["table"]:
        if len(row) != 4:
            raise ValueError(f"table row {row!r} is not band, coarse, fine, frequency")
        table[tuple(row[:3])] = row[3]
    dividers = {int(ratio): Divider(int(ratio), entry["fb_delay"], entry["cnt_edges"])
                for ratio, entry in data["divider"].items()}
    return Figures(DcoTable(table, dco["band"], dco["carry_coarse"]), data["code_delay"], data["saff"], dividers,
                   corner=data["corner"])


class DriftingDco:
    """The measured oscillator with every frequency multiplied by a factor that a case may change at any time."""

    def __init__(self, table, factor=1.0):
        self.table = table
        self.factor = factor

    def frequency(self, band, coarse, fine):
        return self.table.frequency(band, coarse, fine) * self.factor

    def lsb(self, band, coarse, fine=32):
        return self.table.lsb(band, coarse, fine) * self.factor


def frequency_at(table, band, coarse, fine):
    """Frequency of a fractional fine code, between its two neighbours."""
    low = min(max(math.floor(fine), 0), 62)
    share = fine - low
    return table.frequency(band, coarse, low) * (1 - share) + table.frequency(band, coarse, low + 1) * share


class PhaseDetector:
    """Phase-error detector of the quadrature calibration around the model's comparator decision.

    Phases are in degrees of the DCO period, ck0 at 0 and untrimmed. A trim code moves its phase by step degrees a
    code from the trim's middle code, on top of its untrimmed error. Select s compares the interval before phase
    s + 1 with the one after it. The decision fired on an edge is that of the select, chop and trims shown after
    the edge settle cycles earlier, a stand-in for the detector's RC filter, so a logic that reads too early gets
    the decision of its previous trial. The pin is the comparator's own output, which chop inverts.
    """

    def __init__(self, errors=(0.0, 0.0, 0.0), offset=0.0, step=0.45, middle=64, settle=4, stuck=None):
        self.errors = tuple(errors)
        self.offset = offset
        self.step = step
        self.middle = middle
        self.settle = settle
        self.stuck = stuck
        self.states = []

    def phases(self, trims):
        return [0.0] + [90.0 * (index + 1) + error + (trim - self.middle) * self.step
                        for index, (error, trim) in enumerate(zip(self.errors, trims))] + [360.0]

    def error(self, select, trims):
        """First interval less the second, degrees."""
        phases = self.phases(trims)
        middle = select + 1
        return (phases[middle] - phases[middle - 1]) - (phases[middle + 1] - phases[middle])

    def true_codes(self):
        """Trims that put every phase at its ideal place."""
        return [self.middle - error / self.step for error in self.errors]

    def crossing(self, select, trims):
        """Code of the trim under search at which its error is zero, the other trims held."""
        held = list(trims)
        held[select] = self.middle
        return self.middle - self.error(select, held) / (2 * self.step)

    def record(self, select, chop, trims):
        self.states.append((select, chop, tuple(trims)))

    def fire(self):
        """Pin level after the latest recorded edge."""
        if self.stuck is not None:
            return self.stuck
        if len(self.states) <= self.settle:
            return 0
        select, chop, trims = self.states[-1 - self.settle]
        if select > 2:
            return 0
        late = quad_cal.decision(self.error(select, trims), self.offset, chop)
        return late ^ chop
