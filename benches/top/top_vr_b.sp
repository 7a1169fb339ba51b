COTAP whole circuit in range B with VR from a board source
* =============================================================================
* top_vr_b.sp : VR interface at its stated limit, range B
* =============================================================================

.include benches/top/vr_bench.spice

.param range         = 0
.param cbase         = 2.5p

* the board source and decoupling of top_vr
.param vr_source     = 10k
.param vr_decoupling = 2.2p
.end
