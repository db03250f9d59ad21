Offset bench of sense_amp
* ==============================================================================
* offset.sp  Input offset of one mismatch sample by bisection in one run
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* split is the signed difference BL - BLB that the bitlines develop; the lower
* bitline drops by its size. The decision is the sign of Q - Q_N t_decide
* after SAE.

.param vdd=1.2 cload=20f split=0.1 step=0 rise_now=0
.include readpath.inc
.include standin_mux.inc
vk_read k_read 0 {t_sae+e_sae+t_decide+0.2n}

x1 readpath bl_drop={max(-split, 0)} blb_drop={max(split, 0)} rise={rise_now*step}

* ------------------------------------------------------------------------------
* Search without a supply step
* ------------------------------------------------------------------------------

.control
set rises = ( 0 )
.endc
.include search.ctl
.control
echo "offset_mv = $results[1]"
echo "trials = $trials"
echo "retries = $retries"
.endc
