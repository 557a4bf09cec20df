vftlp_garbled: VF-TLP deck whose rise time carries a unit suffix
* ============================================================================
* model_vftlp_garbled.sp   VF-TLP parameters the model cannot read
* ============================================================================

.param v_open  = 53.3
.param t_rise  = 200p
.param t_flat  = 5e-9
.param r_rail  = 0.3
.param r_array = 0.2

.end
