set_timing_derate -early 0.9000
set_timing_derate -late 1.0500
set_timing_derate -late -net_delay -clock -rise 1.0200
