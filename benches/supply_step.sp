Supply step bench of sense_amp
* ==============================================================================
* supply_step.sp  Offset shift under a VDD step centred on SAE
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The cell and its drivers share a supply that steps by step volts with an
* edge of edge seconds, centred on SAE, once up and once down.

.param vdd=1.2 cload=20f split=0.1 step=0.1 edge=100p rise_now=0
.include readpath.inc
.include standin_mux.inc
.param e_step={edge}
vk_read k_read 0 {t_sae+e_sae+t_decide+0.2n}

x1 readpath bl_drop={max(-split, 0)} blb_drop={max(split, 0)} rise={rise_now*step}

* ------------------------------------------------------------------------------
* Searches without, with a rising and with a falling step
* ------------------------------------------------------------------------------

.control
set rises = ( 0 1 -1 )
.endc
.include search.ctl
.control
set still = $results[1]
set upward = $results[2]
set downward = $results[3]
let shift_up = $upward - $still
let shift_down = $downward - $still
if $still eq 999 or $upward eq 999
  let shift_up = 999
end
if $still eq 999 or $downward eq 999
  let shift_down = 999
end
echo "offset_mv = $still"
echo "offset_rise_mv = $upward"
echo "offset_fall_mv = $downward"
echo "shift_mv = $&shift_up"
echo "shift_mv = $&shift_down"
echo "trials = $trials"
echo "retries = $retries"
.endc
