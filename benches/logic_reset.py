import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nenfold import logic_ports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("regs", "sequencer", "freq_counter", "freq_search", "pi_filter", "lock_detect", "quad_cal", "nenfold_logic")
RESET_EDGES = 2  # the design note's minimum
SAMPLED_EDGES = 64  # rising edges after reset, each sampled after it and after the falling edge that follows


class ResetBenchError(RuntimeError):
    pass


def sources(folder=ROOT / "rtl"):
    return [Path(folder) / f"{name}.sv" for name in MODULES]


def bench_text():
    """Icarus testbench: reset, then every output bit checked for X or Z twice a cycle.

    cnt runs at four edges a reference cycle whenever dco_reset is low, so the count-clock flops are exercised.
    """
    din_name, din_fields = logic_ports.INPUT
    where = logic_ports.positions(din_fields)
    dout_positions = logic_ports.positions(logic_ports.OUTPUTS[0][1])

    def bit(name):
        return f"{din_name}[{where[name][0]}]"

    declarations = [f"    logic [{logic_ports.width(din_fields) - 1}:0] {din_name} = '0;"]
    reports = []
    for name, fields in logic_ports.OUTPUTS:
        size = logic_ports.width(fields)
        declarations.append(f"    logic [{size - 1}:0] {name};")
        reports.append(f'        $display("UNKNOWN {name} %b", unknown_{size}({name}));')
    functions = []
    for size in sorted({logic_ports.width(fields) for _, fields in logic_ports.OUTPUTS}):
        functions += [
            f"    function automatic logic [{size - 1}:0] unknown_{size}(input logic [{size - 1}:0] value);",
            f"        for (int i = 0; i < {size}; i++) unknown_{size}[i] = value[i] !== 1'b0 && value[i] !== 1'b1;",
            "    endfunction",
        ]
    ports = ", ".join([f".{din_name}"] + [f".{name}" for name, _ in logic_ports.OUTPUTS])
    dco_reset = f"{logic_ports.OUTPUTS[0][0]}[{dout_positions['dco_reset'][0]}]"
    return "\n".join([
        "`timescale 1ps / 1fs",
        "module logic_reset_bench;",
        *declarations,
        f"    {logic_ports.TOP} dut ({ports});",
        *functions,
        "",
        f"    always #1600 {bit('clk')} = ~{bit('clk')};",
        f"    always #400 {bit('cnt')} = ({dco_reset} === 1'b0) ? ~{bit('cnt')} : 1'b0;",
        "",
        "    task automatic report();",
        *reports,
        "    endtask",
        "",
        "    initial begin",
        f"        {bit('rst')} = 1'b1;",
        f"        repeat ({RESET_EDGES}) @(posedge {bit('clk')});",
        f"        @(negedge {bit('clk')});",
        f"        {bit('rst')} = 1'b0;",
        f"        repeat ({SAMPLED_EDGES}) begin",
        f"            @(posedge {bit('clk')}) #1;",
        "            report();",
        f"            @(negedge {bit('clk')}) #1;",
        "            report();",
        "        end",
        f'        $display("SAMPLES %0d", {2 * SAMPLED_EDGES});',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def parse(output):
    """Output bits that were X or Z in any sample, from the bench's printout."""
    samples = re.search(r"^SAMPLES (\d+)$", output, re.M)
    if not samples or int(samples[1]) != 2 * SAMPLED_EDGES:
        raise ResetBenchError("the reset bench did not finish its samples")
    count = 0
    for name, fields in logic_ports.OUTPUTS:
        size = logic_ports.width(fields)
        masks = re.findall(rf"^UNKNOWN {name} ([01]+)$", output, re.M)
        if len(masks) != 2 * SAMPLED_EDGES or any(len(mask) != size for mask in masks):
            raise ResetBenchError(f"{name}: {len(masks)} well-formed samples, expected {2 * SAMPLED_EDGES}")
        seen = 0
        for mask in masks:
            seen |= int(mask, 2)
        count += bin(seen).count("1")
    return count


def unknown_outputs(rtl_sources, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in rtl_sources if not Path(path).is_file()]
    if missing:
        raise ResetBenchError(f"missing sources: {', '.join(missing)}")
    bench = folder / "logic_reset_bench.sv"
    bench.write_text(bench_text())
    image = folder / "logic_reset_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, rtl_sources), str(bench)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise ResetBenchError(f"iverilog failed, see {folder / 'iverilog.log'}")
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vvp.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ResetBenchError(f"vvp failed, see {folder / 'vvp.log'}")
    return parse(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    print(f"run folder {folder}")
    print(f"reset_unknown_outputs = {unknown_outputs(sources(), folder)}")


if __name__ == "__main__":
    main()
