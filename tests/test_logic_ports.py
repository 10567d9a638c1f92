import re
import subprocess

import pytest

from nenfold import logic_ports

ROOT = logic_ports.__file__.rsplit("/nenfold/", 1)[0]
SOURCES = [f"{ROOT}/rtl/{name}.sv" for name in
           ("regs", "sequencer", "freq_counter", "freq_search", "pi_filter", "lock_detect", "quad_cal", "nenfold_logic")]

# Internal signal of the top behind each output field, where the name differs.
INTERNAL = {
    "ext": "divider_program[3]",
    "p2": "divider_program[2]",
    "p1": "divider_program[1]",
    "p0": "divider_program[0]",
    "cal_fail": "cal_fail_range | dut.cal_fail_rounds",
}


# DATA

def test_vectors_fit_the_shim_and_one_size_class():
    name, fields = logic_ports.INPUT
    assert name == "din" and logic_ports.width(fields) <= 32
    for name, fields in logic_ports.OUTPUTS:
        assert 17 <= logic_ports.width(fields) <= 32, name


def test_positions_are_contiguous_from_the_top():
    fields = (("a", 3), ("b", 1), ("c", 2))
    assert logic_ports.positions(fields) == {"a": (5, 3), "b": (2, 2), "c": (1, 0)}
    assert logic_ports.nodes(fields) == ["a2", "a1", "a0", "b", "c1", "c0"]


def test_clock_is_the_last_input_node():
    assert logic_ports.positions(logic_ports.INPUT[1])["clk"] == (0, 0)
    assert logic_ports.nodes(logic_ports.INPUT[1])[-1] == "clk"
    assert len(logic_ports.output_nodes()) == sum(logic_ports.width(fields) for _, fields in logic_ports.OUTPUTS)


def test_register_fields_fit_and_do_not_overlap():
    addresses = [address for address, _ in logic_ports.REGISTERS.values()]
    assert len(set(addresses)) == len(addresses) and all(0 <= a < 16 for a in addresses)
    for name, (_, fields) in logic_ports.REGISTERS.items():
        used = 0
        for field, msb, lsb, _ in fields:
            assert 15 >= msb >= lsb >= 0, (name, field)
            bits = ((1 << (msb - lsb + 1)) - 1) << lsb
            assert used & bits == 0, (name, field)
            used |= bits


def test_pack_and_unpack():
    word = logic_ports.pack("GEARS", acquire_kp=0x2c, track_ki_shift=0x3)
    assert word == 0x602c
    assert logic_ports.unpack("GEARS", word) == {"acquire_kp": 0x2c, "acquire_ki_shift": 0, "track_kp": 0,
                                                 "track_ki_shift": 3}
    assert logic_ports.pack("PRESET", band=5, coarse=6, integer=37) == (37 << 7) | (6 << 3) | 5
    assert logic_ports.reset_word("GEARS") == (6 << 13) | (1 << 9) | (1 << 6) | 48
    assert logic_ports.reset_word("SHIFT") == 0x1310
    assert logic_ports.reset_word("PRESET") == 0x1044
    assert logic_ports.reset_word("STATUS") is None


@pytest.mark.parametrize("register, fields", [("GEARS", {"kp": 1}), ("PRESET", {"band": 8}), ("LOCK", {"lock_span": -1}),
                                               ("GEARS", {"track_ki_shift": 8}), ("SHIFT", {"acquire_late": 2})])
def test_pack_refuses_unknown_fields_and_overflow(register, fields):
    with pytest.raises((KeyError, ValueError)):
        logic_ports.pack(register, **fields)


# VERILATOR PORT ORDER

def verilator_ports(folder):
    done = subprocess.run(["verilator", "--cc", "--Mdir", str(folder), "--prefix", "Vlng",
                           "--top-module", logic_ports.TOP, *SOURCES],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    header = (folder / "Vlng.h").read_text()
    return re.findall(r"VL_(IN|OUT)(\d*)\(&(\w+),(\d+),(\d+)\)", header)


def test_verilator_keeps_the_vectors_in_order(tmp_path):
    ports = verilator_ports(tmp_path)
    inputs = [(name, int(msb), size) for kind, size, name, msb, _ in ports if kind == "IN"]
    outputs = [(name, int(msb), size) for kind, size, name, msb, _ in ports if kind == "OUT"]
    name, fields = logic_ports.INPUT
    assert inputs == [(name, logic_ports.width(fields) - 1, "")]
    assert outputs == [(name, logic_ports.width(fields) - 1, "") for name, fields in logic_ports.OUTPUTS]


# ICARUS CHECK AGAINST THE RTL

def field_checks(vector, fields, prefix):
    lines = []
    for name, (msb, lsb) in logic_ports.positions(fields).items():
        inner = f"({prefix}{INTERNAL.get(name, name)})"
        lines.append(f'        if ({vector}[{msb}:{lsb}] !== {inner}) begin '
                     f'$display("FIELD_MISMATCH {vector}.{name} %b %b", {vector}[{msb}:{lsb}], {inner}); end')
    return lines


def register_checks():
    lines = []
    for register, (address, fields) in logic_ports.REGISTERS.items():
        reset = logic_ports.reset_word(register)
        if reset is not None:
            lines.append(f"        read_check({address}, 16'h{reset:04x}, \"{register} reset\");")
    lines.append(f"        read_check({logic_ports.address('STATUS')}, "
                 f"16'h{logic_ports.STATES['SETTLE'] << 8:04x}, \"STATUS after reset\");")
    lines.append(f"        read_check({logic_ports.address('CODES')}, "
                 f"16'h{logic_ports.pack('CODES', band=4, coarse=8, integer=32):04x}, \"CODES after reset\");")
    lines.append(f"        read_check({logic_ports.address('INTEGRAL')}, 16'h{32 << 8:04x}, \"INTEGRAL after reset\");")
    for register in ("GEARS", "ACQUIRE", "LOCK", "PRESET", "FRACTION", "TRIM90", "TRIM180", "TRIM270", "CALIBRATE",
                     "SHIFT"):
        address, fields = logic_ports.REGISTERS[register]
        for pattern in (0, 1):
            values = {}
            for index, (name, msb, lsb, _) in enumerate(fields):
                size = msb - lsb + 1
                values[name] = ((1 << size) - 1) if (index + pattern) % 2 else (0b0101010101010101 & ((1 << size) - 1))
            word = logic_ports.pack(register, **values)
            lines.append(f"        write_word({address}, 16'h{word:04x});")
            lines.append(f"        read_check({address}, 16'h{word:04x}, \"{register} pattern {pattern}\");")
    divide = logic_ports.address("DIVIDE")
    for ratio in logic_ports.RATIOS:
        lines.append(f"        write_word({divide}, 16'd{ratio});")
        lines.append(f"        read_check({divide}, 16'd{ratio}, \"DIVIDE {ratio}\");")
        lines.append(f"        if (dout[{logic_ports.positions(logic_ports.OUTPUTS[0][1])['ext'][0]}:"
                     f"{logic_ports.positions(logic_ports.OUTPUTS[0][1])['p0'][1]}] !== 4'd{ratio - 8}) "
                     f"$display(\"FIELD_MISMATCH divider program at N = {ratio}\");")
    return lines


def bench_text():
    din_name, din_fields = logic_ports.INPUT
    din_positions = logic_ports.positions(din_fields)
    width = logic_ports.width(din_fields)

    def slot(name):
        msb, lsb = din_positions[name]
        return f"{din_name}[{msb}]" if msb == lsb else f"{din_name}[{msb}:{lsb}]"

    declarations = [f"    logic [{width - 1}:0] {din_name} = '0;"]
    for name, fields in logic_ports.OUTPUTS:
        declarations.append(f"    logic [{logic_ports.width(fields) - 1}:0] {name};")
    ports = ", ".join([f".{din_name}"] + [f".{name}" for name, _ in logic_ports.OUTPUTS])
    checks = []
    for name, fields in logic_ports.OUTPUTS:
        checks += field_checks(name, fields, "dut.")
    input_checks = [f'        if ({slot(name)} !== dut.{name}) $display("FIELD_MISMATCH din.{name}");'
                    for name in din_positions]
    rdata = logic_ports.positions(logic_ports.OUTPUTS[2][1])["rdata"]
    return "\n".join([
        "`timescale 1ps / 1fs",
        "module tb_logic_ports;",
        *declarations,
        "    int checked = 0;",
        "    int seed = 9;",
        f"    {logic_ports.TOP} dut ({ports});",
        "",
        f"    always #1600 {slot('clk')} = ~{slot('clk')};",
        f"    always #400 {slot('cnt')} = dut.dco_reset ? 1'b0 : ~{slot('cnt')};",
        "",
        f"    always @(negedge {slot('clk')}) begin",
        f"        {slot('up')} <= $urandom(seed) % 2;",
        f"        {slot('dec')} <= $urandom(seed) % 2;",
        "    end",
        "",
        f"    always @(posedge {slot('clk')}) begin",
        "        #1;",
        *checks,
        *input_checks,
        "        checked++;",
        "    end",
        "",
        "    task automatic write_word(input int where, input [15:0] value);",
        f"        @(negedge {slot('clk')});",
        f"        {slot('we')} = 1'b1;",
        f"        {slot('addr')} = 4'(where);",
        f"        {slot('wdata')} = value;",
        f"        @(negedge {slot('clk')});",
        f"        {slot('we')} = 1'b0;",
        "    endtask",
        "",
        "    task automatic read_check(input int where, input [15:0] value, input string label);",
        f"        @(negedge {slot('clk')});",
        f"        {slot('addr')} = 4'(where);",
        f"        @(posedge {slot('clk')}) #1;",
        f"        if (dstat[{rdata[0]}:{rdata[1]}] !== value)",
        f'            $display("REGISTER_MISMATCH %s reads %h, expected %h", label, dstat[{rdata[0]}:{rdata[1]}], value);',
        "    endtask",
        "",
        "    initial begin",
        f"        {slot('rst')} = 1'b1;",
        f"        repeat (2) @(negedge {slot('clk')});",
        f"        {slot('rst')} = 1'b0;",
        *register_checks(),
        f"        repeat (600) @(negedge {slot('clk')});",
        '        $display("CHECKED %0d", checked);',
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def run_bench(folder, sources):
    bench = folder / "tb_logic_ports.sv"
    bench.write_text(bench_text())
    image = folder / "tb_logic_ports.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(bench)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert compiled.returncode == 0, compiled.stdout[-2000:]
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def test_fields_and_registers_match_the_rtl(tmp_path):
    output = run_bench(tmp_path, SOURCES)
    mismatches = [line for line in output.splitlines() if "MISMATCH" in line]
    assert mismatches == []
    checked = re.search(r"^CHECKED (\d+)$", output, re.M)
    assert checked and int(checked[1]) > 600


def test_a_moved_field_is_caught(tmp_path, monkeypatch):
    dout_fields = list(logic_ports.OUTPUTS[0][1])
    dout_fields[-2], dout_fields[-3] = dout_fields[-3], dout_fields[-2]
    monkeypatch.setattr(logic_ports, "OUTPUTS", (("dout", tuple(dout_fields)),) + logic_ports.OUTPUTS[1:])
    output = run_bench(tmp_path, SOURCES)
    assert "FIELD_MISMATCH dout.fine" in output and "FIELD_MISMATCH dout.coarse" in output


def test_a_wrong_reset_value_is_caught(tmp_path, monkeypatch):
    registers = dict(logic_ports.REGISTERS)
    registers["ACQUIRE"] = (3, (("acquire_length", 11, 0, 100),))
    monkeypatch.setattr(logic_ports, "REGISTERS", registers)
    output = run_bench(tmp_path, SOURCES)
    assert "REGISTER_MISMATCH ACQUIRE reset" in output
