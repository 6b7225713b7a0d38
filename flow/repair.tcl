# ---------------------------------------------------------------------------
# repair.tcl  timing repair with room for hold buffers
# ---------------------------------------------------------------------------
# The hold margin needs a delay cell on nearly every flop-to-flop path
# (synchronisers, counter, output registers), which is more than the 20 %
# buffer budget that repair_timing allows by default. The stock helper is
# wrapped to allow 60 % at CTS and after global routing.
if {[info procs stock_repair_timing_helper] eq ""} {
    rename repair_timing_helper stock_repair_timing_helper
    proc repair_timing_helper {args} {
        stock_repair_timing_helper -max_buffer_percent 60 {*}$args
    }
}
