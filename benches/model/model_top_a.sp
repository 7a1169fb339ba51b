COTAP whole circuit at the model comparison points, range A
* =============================================================================
* model_top_a.sp : model comparison run in range A
* =============================================================================

.param cbase = 10p
.param range = 1
.include benches/model/model_top.spice
.end
