Sense bench of sense_amp
* ==============================================================================
* sense.sp  Delay, glitch, energy and static current of one read cycle
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vdd=1.2 split=0.1 cload=20f
.include readpath.inc
.include column_read_mux.inc

* ------------------------------------------------------------------------------
* One read path for each data value
* ------------------------------------------------------------------------------
* The split goes on BLB for data 1 (BL stays the higher) and on BL for data 0.
* Q must rise for data 1 and Q_N for data 0.

x1 readpath blb_drop={split}
x0 readpath bl_drop={split}
bhigh1 high1 0 v=v(x1.q)
blow1  low1  0 v=v(x1.q_n)
bhigh0 high0 0 v=v(x0.q_n)
blow0  low0  0 v=v(x0.q)

* ------------------------------------------------------------------------------
* Figures of each data value
* ------------------------------------------------------------------------------

.control
tran 1p 7n
let half = v(k_vdd)[0] / 2
let t_pre = v(k_pre)[0]
let t_next = v(k_next)[0]
let t_fall = v(k_fall)[0]
let t_sae = v(k_sae)[0]
let t_hold = v(k_hold)[0]
let t_low = v(k_low)[0]
let t_on = v(k_on)[0]
let t_static = t_sae + 2e-9
let t_static_end = t_sae + 3e-9
foreach n 1 0
  meas tran rise when v(x{$n}.sae)=$&half rise=1
  meas tran fall when v(x{$n}.sae_n)=$&half fall=1
  meas tran delay_s trig v(x{$n}.sae) val=$&half rise=1 targ v(high{$n}) val=$&half rise=1
  meas tran glitch max v(low{$n}) from=$&t_sae to=$&t_hold
  let p_cell = -v(x{$n}.vdd_cell) * i(v.x{$n}.vcell)
  meas tran cell integ p_cell from=$&t_pre to=$&t_next
  meas tran pre integ i(v.x{$n}.vpin_pre) from=$&t_pre to=$&t_fall
  meas tran sae integ i(v.x{$n}.vpin_sae) from=$&t_sae to=$&t_hold
  meas tran saen integ i(v.x{$n}.vpin_saen) from=$&t_hold to=$&t_low
  let i_mux = i(v.x{$n}.vin_bl) + i(v.x{$n}.vin_blb)
  meas tran mux integ i_mux from=$&t_on to=$&t_next
  let p_line = -(v(x{$n}.bl_src) * i(v.x{$n}.vbl) + v(x{$n}.blb_src) * i(v.x{$n}.vblb))
  meas tran line integ p_line from=$&t_pre to=$&t_next
  let i_cell = -i(v.x{$n}.vcell)
  meas tran hold avg i_cell from=$&t_static to=$&t_static_end
  let i_load = i(v.x{$n}.vq) + i(v.x{$n}.vqn)
  meas tran load integ i_load from=$&t_sae to=$&t_hold
  let i_mux_abs = abs(i(v.x{$n}.vin_bl)) + abs(i(v.x{$n}.vin_blb))
  meas tran mux_at find i_mux_abs at=$&t_sae

  let delay = delay_s * 1e12
  if glitch ge half
    let delay = 999
  end
  let energy = (cell + 2 * half * (pre + sae + saen + mux)) * 1e15
  let bitline = line * 1e15
  let static = hold * 1e9
  let skew = (fall - rise) * 1e12
  let load_fj = load * 2 * half * 1e15
  let mux_na = mux_at * 1e9
  let cell_fj = cell * 1e15
  let pre_fj = 2 * half * pre * 1e15
  let sae_fj = 2 * half * sae * 1e15
  let saen_fj = 2 * half * saen * 1e15
  let mux_fj = 2 * half * mux * 1e15
  echo "delay_ps = $&delay"
  echo "glitch_v = $&glitch"
  echo "energy_fj = $&energy"
  echo "bitline_fj = $&bitline"
  echo "static_na = $&static"
  echo "skew_ps = $&skew"
  echo "load_fj = $&load_fj"
  echo "mux_na = $&mux_na"
  echo "cell_fj = $&cell_fj"
  echo "pre_fj = $&pre_fj"
  echo "sae_fj = $&sae_fj"
  echo "saen_fj = $&saen_fj"
  echo "mux_fj = $&mux_fj"
end
.endc
