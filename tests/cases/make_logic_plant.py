"""Writes logic_plant_tt.json, the block figures of the logic bench's plant, from a model bench run, or replaces
its detector figures with those of a later run of the loop-setup detector bench.

    python3 tests/cases/make_logic_plant.py RUN/blocks.json "what made RUN"
    python3 tests/cases/make_logic_plant.py --detector RUN/detector.json "what made RUN"
"""

import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from nenfold.model.figures import SAFF_KEYS, Figures  # noqa: E402

OUTPUT = HERE / "logic_plant_tt.json"


def extract(figures, source):
    """Only what the plant takes: the measured oscillator codes, the code delay, the SAFF and the dividers."""
    dco = figures.dco
    return {
        "generated": f"by tests/cases/make_logic_plant.py from {source}",
        "corner": figures.corner,
        "dco": {
            "band": dco.band,
            "carry_coarse": dco.carry_coarse,
            "table": [[*code, frequency] for code, frequency in sorted(dco.measured.items())],
        },
        "code_delay": figures.code_delay,
        "saff": dict(figures.saff),
        "divider": {str(ratio): {"fb_delay": divider.fb_delay, "cnt_edges": [list(edge) for edge in divider.cnt_edges]}
                    for ratio, divider in sorted(figures.dividers.items())},
    }


def with_detector(data, detector, source):
    """The plant's figures with the SAFF's replaced by a detector bench's, both sources named."""
    missing = [key for key in SAFF_KEYS if key not in detector]
    if missing:
        raise KeyError(f"the detector figures have no {', '.join(missing)}")
    data = dict(data)
    data["saff"] = {key: float(detector[key]) for key in SAFF_KEYS}
    data["generated"] = f"{data['generated']}; detector figures from {source}"
    return data


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--detector":
        data = with_detector(json.loads(OUTPUT.read_text()), json.loads(Path(sys.argv[2]).read_text()), sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] != "--detector":
        data = extract(Figures.load(sys.argv[1]), sys.argv[2])
    else:
        sys.exit(__doc__)
    text = json.dumps(data, indent=1)
    # one line a table row or cnt edge
    text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda row: "[" + re.sub(r"\s*\n\s*", " ", row[1]) + "]", text)
    OUTPUT.write_text(text + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
