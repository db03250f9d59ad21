Regeneration bench of sense_amp
* ==============================================================================
* regenerate.sp  Regeneration time constant and metastable window
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Data 1 with two small splits a decade apart. Q must reach 0.8 VDD; the
* difference of the two times over ln 10 is the latch's time constant, and the
* split that would reach 0.8 VDD exactly at the decision time (1 ns after SAE)
* is the half-width of the window in which a search trial does not count.

.param vdd=1.2 cload=20f split=1e-3
.param far=1e-3 near=1e-4
.include readpath.inc

x1 readpath blb_drop={split}
vk_far  k_far  0 {far}
vk_near k_near 0 {near}

* ------------------------------------------------------------------------------
* Two trials
* ------------------------------------------------------------------------------

.control
op
let value = v(k_vdd) / 2
set half = "$&value"
let value = 0.8 * v(k_vdd)
set high = "$&value"
let value = v(k_far)
set far = "$&value"
let value = v(k_near)
set near = "$&value"
set times = ( )
foreach split $far $near
  alterparam split = $split
  reset
  tran 1p 3.5n
  meas tran sae_at when v(x1.sae)=$half rise=1
  meas tran up_at when v(x1.q)=$high rise=1
  let value = up_at - sae_at
  set times = ( $times "$&value" )
end
let tau = ($times[2] - $times[1]) / ln($far / $near)
let window = $near * exp(-(1e-9 - $times[2]) / tau)
let far_ps = $times[1] * 1e12
let near_ps = $times[2] * 1e12
let tau_ps = tau * 1e12
let window_uv = window * 1e6
echo "far_ps = $&far_ps"
echo "near_ps = $&near_ps"
echo "tau_ps = $&tau_ps"
echo "window_uv = $&window_uv"
.endc
