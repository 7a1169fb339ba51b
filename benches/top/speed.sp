COTAP speed probe
.param range = 0
.include benches/top/sweep_bench.spice
.param cp = 2.5p
.param run_length = {2.3*period}
.end
