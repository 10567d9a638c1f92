# LIBRARY AND NETLIST
foreach library $::env(CROSSING_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(CROSSING_NETLIST)
link_design pi_filter

# CLOCKS
# cnt runs at the shortest slot of N = 13 to 16, four DCO periods at 5 GHz.
# The crossing is a window from the reference edge to the first cnt edge
# after it, less the skew between the two clock trees. It is never a false
# path.
set reference_period 3200.0
set count_period $::env(CROSSING_COUNT_PERIOD)

create_clock -name clk -period $reference_period [get_ports clk]

# INPUTS
# Every data input comes from a reference-clock flop of the top. hold is the
# DCO reset, which stops cnt, so its release is not timed against cnt.
set data_inputs [list]
foreach port [all_inputs] {
    if {[lsearch {clk cnt hold} [get_full_name $port]] < 0} {
        lappend data_inputs $port
    }
}
set_input_delay 0 -clock clk $data_inputs
set_driving_cell -lib_cell DFFHQx4_ASAP7_75t_R -from_pin CLK -pin Q $data_inputs
set_timing_derate -late 1.05

# CHECKS
# One JSON report a check and window, and the full paths in the log.
proc check {name window from to delay} {
    set path [file join $::env(CROSSING_REPORTS) "${name}_${delay}_${window}.json"]
    report_checks -from $from -to $to -path_delay $delay -format json > $path
    puts "== $name $delay, window $window ps"
    report_checks -from $from -to $to -path_delay $delay -digits 1 -fields {slew cap fanout}
}

foreach window $::env(CROSSING_WINDOWS) {
    create_clock -name cnt -period $count_period -waveform [list $window [expr {$window + $count_period / 2}]] \
        [get_ports cnt]
    set_clock_transition 15 [all_clocks]
    set_clock_uncertainty $::env(CROSSING_SKEW_WITHIN) [all_clocks]
    set_clock_uncertainty -from [get_clocks clk] -to [get_clocks cnt] $::env(CROSSING_SKEW_BETWEEN)

    set reference_flops [all_registers -clock clk -clock_pins]
    set count_flops [all_registers -clock cnt -clock_pins]
    set count_inputs [all_registers -clock cnt -data_pins]
    foreach delay {max min} {
        check crossing $window $reference_flops $count_inputs $delay
        check ports $window $data_inputs $count_inputs $delay
        check count $window $count_flops $count_inputs $delay
        check reference $window $reference_flops [all_registers -clock clk -data_pins] $delay
    }
}
