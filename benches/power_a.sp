COTAP power in range A, electrode touched
.param cbase = 10p
.param range = 1
.include benches/power_bench.spice
.end
