COTAP whole circuit at the model comparison points, range B
* =============================================================================
* model_top_b.sp : model comparison run in range B
* =============================================================================

.param cbase = 2.5p
.param range = 0
.include benches/model/model_top.spice
.end
