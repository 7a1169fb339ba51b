COTAP whole circuit in range A with VR from a board source
* =============================================================================
* top_vr.sp : VR interface at its stated limit, range A
* =============================================================================

.include benches/top/vr_bench.spice

.param range         = 1
.param cbase         = 10p

* The source resistance is the board's, and the decoupling the smallest that
* keeps vr above ground at every corner with it.
.param vr_source     = 10k
.param vr_decoupling = 2.2p
.end
