Offset probe of sense_amp
* ==============================================================================
* offset_probe.sp  Single decisions of one mismatch sample at listed splits
* ==============================================================================
* The read path and the decision are the offset bench's. The splits (V) come
* in as the control variable probes, set by the test ahead of this section.
* The drawn threshold shift of MN1 is printed before the first and after the
* last trial, and that of MN2 once.

.param vdd=1.2 cload=20f split=0
.include ../../benches/readpath.inc
.include ../../benches/standin_mux.inc
vk_read k_read 0 {t_sae+e_sae+1.2n}
x1 readpath bl_drop={max(-split, 0)} blb_drop={max(split, 0)}

.control
op
let shift = @n.x1.xdut.xmn1.nsg13_lv_nmos[delvto]
echo "delvto_first = $&shift"
let other = @n.x1.xdut.xmn2.nsg13_lv_nmos[delvto]
echo "delvto_other = $&other"
let read_at = v(k_read)
set read_at = "$&read_at"
let half = v(k_vdd) / 2
set half = "$&half"
foreach value $probes
  alterparam split = $value
  reset
  tran 1p $read_at
  meas tran sae_at when v(x1.sae)=$half rise=1
  let decide_at = sae_at + 1e-9
  meas tran q find v(x1.q) at=$&decide_at
  meas tran qn find v(x1.q_n) at=$&decide_at
  meas tran full find v(x1.vdd_cell) at=$&decide_at
  let one = q gt 0.8 * full and qn lt 0.2 * full
  let zero = qn gt 0.8 * full and q lt 0.2 * full
  let decision = one - zero
  echo "decision = $&decision"
end
let shift = @n.x1.xdut.xmn1.nsg13_lv_nmos[delvto]
echo "delvto_last = $&shift"
.endc
