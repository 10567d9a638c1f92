// CASE BOOKKEEPING
string case_name = "";
int    case_errors = 0;
int    unknown_errors = 0;

task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
endtask

task automatic expect_true(input logic condition, input string detail);
    if (condition !== 1'b1) begin
        case_errors++;
        if (case_errors <= 5)
            $display("  mismatch in %s at %0.1f ns: %s", case_name, $realtime / 1000.0, detail);
    end
endtask

// Icarus returns 1 from $isunknown on a known concatenation, so the X test
// uses the reduction XOR instead.
function automatic logic unknown(input logic [63:0] value);
    return (^value) === 1'bx;
endfunction

task automatic end_case();
    if (case_errors == 0)
        $display("PASS %s", case_name);
    else
        $display("FAIL %s (%0d mismatches)", case_name, case_errors);
endtask

task automatic end_unknown_case();
    begin_case("no unknown output after reset");
    expect_true(unknown_errors == 0, $sformatf("%0d samples held X or Z", unknown_errors));
    end_case();
endtask
