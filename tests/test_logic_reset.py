import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_reset)

# PLANTED BUGS
# Each is a patch applied to a copy of rtl/: a file, the text replaced and its replacement.
THREE_UNKNOWN_BITS = (
    "Deliberate test bug: locked driven X, cal_fail left floating and the ck90 trim LSB driven X.",
    "nenfold_logic.sv",
    "    assign dtrim = {trim270, trim180, trim90};\n"
    "    assign dstat = {rdata, cal_fail_range || cal_fail_rounds, cal_done, out_of_range, locked};",
    "    assign dtrim = {trim270, trim180, trim90[6:1], 1'bx};\n"
    "    assign dstat = {rdata, 1'bz, cal_done, out_of_range, 1'bx};",
)

UNKNOWN_ONLY_IN_RESET = (
    "Deliberate test bug: rdata loses its reset, so it is X on the first reset edge and known from the second.",
    "regs.sv",
    "        rdata <= rst ? '0 : selected;",
    "        rdata <= selected;",
)

LATE_UNKNOWN = (
    "Deliberate test bug: the band search starts from an X band, which reaches the thermometer once the DCO runs.",
    "freq_search.sv",
    "    localparam logic [2:0] BAND_MIDDLE   = 3'd4;",
    "    localparam logic [2:0] BAND_MIDDLE   = 3'bx00;",
)


def patched_copy(folder, patch):
    description, name, old, new = patch
    assert description.startswith("Deliberate test bug")
    copy = folder / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    text = (copy / name).read_text()
    assert text.count(old) == 1, f"the patch no longer applies to {name}"
    (copy / name).write_text(text.replace(old, new))
    return copy


def test_clean_rtl_has_no_unknown_output(tmp_path):
    assert logic_reset.unknown_outputs(logic_reset.sources(), tmp_path) == 0


def test_planted_x_and_z_are_counted_bit_by_bit(tmp_path):
    copy = patched_copy(tmp_path, THREE_UNKNOWN_BITS)
    assert logic_reset.unknown_outputs(logic_reset.sources(copy), tmp_path / "run") == 3


def test_unknown_after_the_dco_starts_is_counted(tmp_path):
    copy = patched_copy(tmp_path, LATE_UNKNOWN)
    # band 3'bx00 leaves every element of the 7-bit thermometer unknown
    assert logic_reset.unknown_outputs(logic_reset.sources(copy), tmp_path / "run") == 7


def test_unknown_that_clears_within_reset_is_not_counted(tmp_path):
    copy = patched_copy(tmp_path, UNKNOWN_ONLY_IN_RESET)
    assert logic_reset.unknown_outputs(logic_reset.sources(copy), tmp_path / "run") == 0


def test_missing_source_fails(tmp_path):
    sources = logic_reset.sources()[:-1] + [tmp_path / "nenfold_logic.sv"]
    with pytest.raises(logic_reset.ResetBenchError):
        logic_reset.unknown_outputs(sources, tmp_path)


def test_source_that_does_not_compile_fails(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "regs.sv").write_text("module regs (\n")
    with pytest.raises(logic_reset.ResetBenchError):
        logic_reset.unknown_outputs(logic_reset.sources(copy), tmp_path / "run")


def test_unfinished_or_garbled_printout_fails():
    good = "".join(f"UNKNOWN {name} {'0' * logic_reset.logic_ports.width(fields)}\n"
                   for _ in range(2 * logic_reset.SAMPLED_EDGES) for name, fields in logic_reset.logic_ports.OUTPUTS)
    assert logic_reset.parse(good + f"SAMPLES {2 * logic_reset.SAMPLED_EDGES}\n") == 0
    with pytest.raises(logic_reset.ResetBenchError):
        logic_reset.parse(good)
    with pytest.raises(logic_reset.ResetBenchError):
        logic_reset.parse(good.replace("UNKNOWN dtrim 0", "UNKNOWN dtrim x", 1) + f"SAMPLES {2 * logic_reset.SAMPLED_EDGES}\n")
    with pytest.raises(logic_reset.ResetBenchError):
        logic_reset.parse(good.split("\n", 1)[1] + f"SAMPLES {2 * logic_reset.SAMPLED_EDGES}\n")
