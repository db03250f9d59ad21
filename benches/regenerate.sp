Regeneration bench of sense_amp
* ==============================================================================
* regenerate.sp  Regeneration time constant and metastable window
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Data 1 with two small splits a decade apart. A search trial counts once Q is
* above 0.8 VDD and Q_N below 0.2 VDD, so each trial's settling time is the
* later of Q's last rise through 0.8 VDD and Q_N's last fall through 0.2 VDD
* (none if Q_N never reaches 0.2 VDD). The two times give the latch's time
* constant, and extrapolated to the decision time (1 ns after SAE) the split
* below which a trial would not count. The splits are taken from centre, the
* cell's own crossing, which is 0 V for the mirror-symmetric schematic; an
* extracted cell needs its nominal offset there.

.param vdd=1.2 cload=20f split=1e-3 centre=0
.param far=1e-4 near=1e-5
.include readpath.inc
.include standin_mux.inc

x1 readpath bl_drop={max(-centre-split, 0)} blb_drop={max(centre+split, 0)}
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
let value = 0.2 * v(k_vdd)
set low = "$&value"
let value = v(k_far)
set far = "$&value"
let value = v(k_near)
set near = "$&value"
set times = ( )
foreach split $far $near
  alterparam split = $split
  reset
  tran 1p 4n
  meas tran sae_at when v(x1.sae)=$half rise=1
  meas tran up_at when v(x1.q)=$high rise=last
  meas tran peak max v(x1.q_n) from=$&sae_at to=4n
  let down_at = sae_at
  if peak gt $low
    meas tran down_at when v(x1.q_n)=$low fall=last
  end
  let value = max(up_at, down_at) - sae_at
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
