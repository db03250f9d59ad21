Sense bench of sense_amp
* ==============================================================================
* sense.sp  Delay, glitch, energy and static current of one read cycle
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions and read-cycle schedule (s)
* ------------------------------------------------------------------------------

.param vdd=1.2 split=0.1 cload=20f
.param t_pre=0.1n  e_pre=20p                  $ PRE_N rises, precharge ends
.param t_split=0.1n e_split=200p              $ bitline split develops
.param t_sel=0.35n e_sel=50p                  $ read mux off
.param e_sae=50p                              $ SAE and SAE_N edge
.param t_sae='t_sel+e_sel+e_sae'              $ one SAE edge after the mux is off
.param t_hold=3.2n                            $ SAE high
.param t_back=3.7n                            $ bitlines back to VDD, mux still off
.param t_fall='t_sae+t_hold+0.2n'             $ PRE_N falls after SAE
.param t_on='t_fall+0.45n'                    $ read mux on once the trio has restored
.param t_precharge=1.25n                      $ PRE_N low before the next cycle
.param t_next='t_fall+t_precharge'
.param t_low='t_next+t_sae-t_pre'             $ SAE_N lowered in the next cycle

* ------------------------------------------------------------------------------
* Control pin driver
* ------------------------------------------------------------------------------

.subckt drive in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends drive

* ------------------------------------------------------------------------------
* One read cycle of one data value
* ------------------------------------------------------------------------------
* The split goes on BLB for data 1 (BL stays the higher) and on BL for data 0.
* The cell's VDD is counted whole; the drivers' own supply is not the cell's.
* Each driver feeds its pin through a 0 V source, so that each pin's charge
* is read at VDD, and the read mux feeds the cell through 0 V sources too.

.subckt cycle high low data=1
vcell vdd_cell 0 {vdd}
vdrv  vdd_drv  0 {vdd}

vbl  bl_src  0 pwl(0 {vdd} {t_split} {vdd} {t_split+e_split} {vdd-(1-data)*split} {t_back} {vdd-(1-data)*split} {t_back+e_split} {vdd})
vblb blb_src 0 pwl(0 {vdd} {t_split} {vdd} {t_split+e_split} {vdd-data*split} {t_back} {vdd-data*split} {t_back+e_split} {vdd})
cbl  bl_src  0 25f
cblb blb_src 0 25f
vsel sel_n 0 pwl(0 0 {t_sel} 0 {t_sel+e_sel} {vdd} {t_on} {vdd} {t_on+e_sel} 0)
xmux_bl  bl_src  sel_n bl_mux  vdd_drv sg13_lv_pmos w=1u l=0.13u ng=1 mm_ok=0
xmux_blb blb_src sel_n blb_mux vdd_drv sg13_lv_pmos w=1u l=0.13u ng=1 mm_ok=0
vin_bl  bl_mux  bl  0
vin_blb blb_mux blb 0

vpre_in  pre_in  0 pwl(0 {vdd} {t_pre} {vdd} {t_pre+e_pre} 0 {t_fall} 0 {t_fall+e_pre} {vdd} {t_next} {vdd} {t_next+e_pre} 0)
vsae_in  sae_in  0 pwl(0 {vdd} {t_sae} {vdd} {t_sae+e_sae} 0 {t_sae+t_hold} 0 {t_sae+t_hold+e_sae} {vdd})
vsaen_in saen_in 0 pwl(0 0 {t_sae} 0 {t_sae+e_sae} {vdd} {t_sae+t_hold} {vdd} {t_sae+t_hold+e_sae} 0 {t_low} 0 {t_low+e_sae} {vdd})
xdrv_pre  pre_in  pre_drv  vdd_drv 0 drive
xdrv_sae  sae_in  sae_drv  vdd_drv 0 drive
xdrv_saen saen_in saen_drv vdd_drv 0 drive
vpin_pre  pre_drv  pre_n 0
vpin_sae  sae_drv  sae   0
vpin_saen saen_drv sae_n 0

xdut bl blb pre_n sae sae_n q q_n vdd_cell vss_cell sense_amp
vvss vss_cell 0 0
cq  q   q_load  {cload}
cqn q_n qn_load {cload}
vq  q_load  0 0
vqn qn_load 0 0
bhigh high 0 v='data > 0.5 ? v(q) : v(q_n)'
blow  low  0 v='data > 0.5 ? v(q_n) : v(q)'
.ends cycle

x1 high1 low1 cycle data=1
x0 high0 low0 cycle data=0

* ------------------------------------------------------------------------------
* Schedule read back in the control section
* ------------------------------------------------------------------------------
* Each time is carried by a source, so that the schedule is written once.

vk_pre  k_pre  0 {t_pre}
vk_next k_next 0 {t_next}
vk_fall k_fall 0 {t_fall}
vk_sae  k_sae  0 {t_sae}
vk_hold k_hold 0 {t_sae+t_hold}
vk_low  k_low  0 {t_low}
vk_on   k_on   0 {t_on+e_sel/2}
vk_vdd  k_vdd  0 {vdd}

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
  echo "delay_ps = $&delay"
  echo "glitch_v = $&glitch"
  echo "energy_fj = $&energy"
  echo "bitline_fj = $&bitline"
  echo "static_na = $&static"
  echo "skew_ps = $&skew"
  echo "load_fj = $&load_fj"
  echo "mux_na = $&mux_na"
end
.endc
