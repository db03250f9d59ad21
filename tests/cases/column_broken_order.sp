Deliberate test bug: column bench with the read mux of the written column on during writes
* ==============================================================================
* column_broken_order.sp  Column bench with the write order broken
* ==============================================================================
* This copy of benches/column.sp breaks the write contract on purpose. SEL_N
* of the written column falls with WE and WSEL in every write, so the sense
* amplifier's trio fights the write driver through the read mux. The channel
* current of the read-mux devices must show above 1 uA.

* ------------------------------------------------------------------------------
* Conditions and phases (s)
* ------------------------------------------------------------------------------
* The restore phase takes what the other three leave of the cycle. PCH_N falls
* at its end, so the bitlines are restored by the precharge phase alone.

.param vdd=1.2 cload=20f
.param t_cycle=4n                             $ one access
.param t_pch=0.57n                            $ precharge, PCH_N low
.param t_acc=0.56n                            $ access, word line high
.param t_sense=0.72n                          $ sense, SAE high
.param e_ctl=50p                              $ control input edge
.param e_sae=50p                              $ SAE and SAE_N input edge
.param cycles=20

.include ../../benches/column.inc

* ------------------------------------------------------------------------------
* Events within a cycle
* ------------------------------------------------------------------------------
* Each input edge starts at the time named, with the cycle starting as PCH_N
* falls. A selected column's SEL_N falls only once PCH_N has risen, SAE rises
* one SAE edge after SEL_N is back high, and PRE_N falls one SAE edge after
* SAE. WE and WSEL fall one edge after the word line, whose buffer adds two
* inverter delays.

.param t_open='t_pch+e_ctl'                   $ SEL_N falls, word line and WE rise
.param t_sense_at='t_pch+t_acc'               $ SEL_N rises; a write's word line falls
.param t_sae='t_sense_at+e_ctl+e_sae'         $ SAE rises
.param t_restore_at='t_pch+t_acc+t_sense'     $ word line and SAE fall
.param t_pre_fall='t_restore_at+2*e_sae'      $ PRE_N falls
.param t_we_fall='t_sense_at+2*e_ctl'         $ WE and WSEL fall
.param t_din_fall='t_we_fall+2*e_ctl'         $ DIN returns low

* ------------------------------------------------------------------------------
* Pattern
* ------------------------------------------------------------------------------
* access     0    1    2    3    4    5    6    7    8    9
* operation  W    W    R    W    R    W    W    R    W    R
* row        7    0    7    7    0    7    0    7    7    0
* data       0    1    0    0    1    1    0    1    1    0
*
* Cycles 0 to 9 run on column 0 and cycles 10 to 19 repeat them on column 1.
* Every read follows a write of the opposite value to the other end of the
* same column. Each pattern signal holds its value through the cycle, so the
* pin inputs below are the cycle's waveform gated by the pattern, and each
* gate changes only while its waveform is at zero.

bcycle  pat_cycle  0 v = floor(time / {t_cycle})
baccess pat_access 0 v = v(pat_cycle) - 10 * floor(v(pat_cycle) / 10)
bread   pat_read   0 v = (v(pat_access) == 2 || v(pat_access) == 4 || v(pat_access) == 7 || v(pat_access) == 9) ? 1 : 0
bcolumn pat_column 0 v = v(pat_cycle) >= 10 ? 1 : 0
brow    pat_row    0 v = (v(pat_access) == 1 || v(pat_access) == 4 || v(pat_access) == 6 || v(pat_access) == 9) ? 0 : 7
bdata   pat_data   0 v = (v(pat_access) == 1 || v(pat_access) == 4 || v(pat_access) == 5 || v(pat_access) == 7 || v(pat_access) == 8) ? 1 : 0

* ------------------------------------------------------------------------------
* Waveforms of one cycle, 0 idle and 1 active
* ------------------------------------------------------------------------------

vw_pch  w_pch  0 pulse(1 0 {t_pch} {e_ctl} {e_ctl} {t_cycle-t_pch-e_ctl} {t_cycle})
vw_pre  w_pre  0 pulse(0 1 {t_pch} {e_ctl} {e_ctl} {t_pre_fall-t_pch-e_ctl} {t_cycle})
vw_sel  w_sel  0 pulse(0 1 {t_open} {e_ctl} {e_ctl} {t_sense_at-t_open-e_ctl} {t_cycle})
vw_sae  w_sae  0 pulse(0 1 {t_sae} {e_sae} {e_sae} {t_restore_at-t_sae-e_sae} {t_cycle})
vw_wlr  w_wlr  0 pulse(0 1 {t_open} {e_ctl} {e_ctl} {t_restore_at-t_open-e_ctl} {t_cycle})
vw_wlw  w_wlw  0 pulse(0 1 {t_open} {e_ctl} {e_ctl} {t_sense_at-t_open-e_ctl} {t_cycle})
vw_we   w_we   0 pulse(0 1 {t_open} {e_ctl} {e_ctl} {t_we_fall-t_open-e_ctl} {t_cycle})
vw_din  w_din  0 pulse(0 1 {t_pch} {e_ctl} {e_ctl} {t_din_fall-t_pch-e_ctl} {t_cycle})

* ------------------------------------------------------------------------------
* Pin inputs
* ------------------------------------------------------------------------------
* Each drive inverts, so an input is high where its pin is low.

bpch_in   pch_in   0 v = {vdd} * v(w_pch)
bpre_in   pre_in   0 v = {vdd} * (1 - v(pat_read) * v(w_pre))
bsae_in   sae_in   0 v = {vdd} * (1 - v(pat_read) * v(w_sae))
bsaen_in  saen_in  0 v = {vdd} * v(pat_read) * v(w_sae)
bsel0_in  sel0_in  0 v = {vdd} * (1 - v(pat_column)) * (v(pat_read) * v(w_sel) + (1 - v(pat_read)) * v(w_we))
bsel1_in  sel1_in  0 v = {vdd} * v(pat_column) * (v(pat_read) * v(w_sel) + (1 - v(pat_read)) * v(w_we))
bwsel0_in wsel0_in 0 v = {vdd} * (1 - (1 - v(pat_read)) * (1 - v(pat_column)) * v(w_we))
bwsel1_in wsel1_in 0 v = {vdd} * (1 - (1 - v(pat_read)) * v(pat_column) * v(w_we))
bwe_in    we_in    0 v = {vdd} * (1 - (1 - v(pat_read)) * v(w_we))
bdin_in   din_in   0 v = {vdd} * (1 - (1 - v(pat_read)) * v(pat_data) * v(w_din))

* Word-line window of the cycle: a read holds the line through the sense phase
bwindow   w_wl     0 v = v(pat_read) * v(w_wlr) + (1 - v(pat_read)) * v(w_wlw)
badr0 address0 0 v = {vdd} * (v(pat_row) == 0 ? 1 : 0) * v(w_wl)
badr1 address1 0 v = 0
badr2 address2 0 v = 0
badr3 address3 0 v = 0
badr4 address4 0 v = 0
badr5 address5 0 v = 0
badr6 address6 0 v = 0
badr7 address7 0 v = {vdd} * (v(pat_row) == 7 ? 1 : 0) * v(w_wl)

* ------------------------------------------------------------------------------
* Stored values at the start
* ------------------------------------------------------------------------------
* Rows 7 and 0 hold the opposite of the value first written to them (0 and 1).
* Rows 1 to 6 alternate, starting with 1 in row 1.

.ic v(xc0r0.q)=0      v(xc0r0.qb)={vdd} v(xc1r0.q)=0      v(xc1r0.qb)={vdd}
.ic v(xc0r1.q)={vdd}  v(xc0r1.qb)=0     v(xc1r1.q)={vdd}  v(xc1r1.qb)=0
.ic v(xc0r2.q)=0      v(xc0r2.qb)={vdd} v(xc1r2.q)=0      v(xc1r2.qb)={vdd}
.ic v(xc0r3.q)={vdd}  v(xc0r3.qb)=0     v(xc1r3.q)={vdd}  v(xc1r3.qb)=0
.ic v(xc0r4.q)=0      v(xc0r4.qb)={vdd} v(xc1r4.q)=0      v(xc1r4.qb)={vdd}
.ic v(xc0r5.q)={vdd}  v(xc0r5.qb)=0     v(xc1r5.q)={vdd}  v(xc1r5.qb)=0
.ic v(xc0r6.q)=0      v(xc0r6.qb)={vdd} v(xc1r6.q)=0      v(xc1r6.qb)={vdd}
.ic v(xc0r7.q)={vdd}  v(xc0r7.qb)=0     v(xc1r7.q)={vdd}  v(xc1r7.qb)=0

* ------------------------------------------------------------------------------
* Schedule read back in the control section
* ------------------------------------------------------------------------------

vk_vdd     k_vdd     0 {vdd}
vk_cycle   k_cycle   0 {t_cycle}
vk_cycles  k_cycles  0 {cycles}
vk_sense   k_sense   0 {t_sense_at}
vk_restore k_restore 0 {t_restore_at}

.tran 2p {cycles*t_cycle} 0 10p

* ------------------------------------------------------------------------------
* Figures of each access, in pattern order
* ------------------------------------------------------------------------------
* A read prints read_value (1 for Q high, 0 for Q_N high, 999 when neither
* output is decided as SAE falls), read_match, split_mv (SBL - SBLB as SEL_N
* rises through 0.5 VDD), develop_ps (word line rising through 0.5 VDD to
* SEL_N rising through 0.5 VDD), resolve_ps (start of the sense phase to the
* higher output reaching 0.8 VDD, 999 if not before SAE falls), precharge_ps
* (PCH_N falling through 0.5 VDD to both bitlines of the column within 50 mV
* of VDD and within 10 mV of each other, 999 if not inside the phase) and
* sel_guard_ps (bitlines back within 50 mV of VDD to SEL_N leaving VDD - 50
* mV, -999 if not back inside the phase).
*
* A write prints write_level_v, the lowest level of the bitline it pulls down
* while the word line is above 0.5 VDD, and write_guard_ps, the time from the
* last SEL_N rise through VDD - 50 mV to the first of WE and WSEL rising
* through 50 mV. It is -999 if any SEL_N is below VDD - 50 mV at the end of
* the next precharge phase.
*
* The run ends with errors, mux_fight_ua, mux_port_ua, mux_port_fc and steps.
* mux_fight_ua is the largest channel current (ids) of any read-mux device
* while a WSEL is above 50 mV, which is the current of a fight. mux_port_ua is
* the largest current through either 0 V source in the same window and
* mux_port_fc the largest charge that it carries in one write cycle. The port
* current also holds the displacement current into the mux's own wiring and
* the off devices' capacitance, so it is printed for information only.
*
* The runner names the read-mux devices of the column_mux subcircuit in the
* variable mux_devices, because the extracted netlist numbers its devices.

.control
* Channel current of each read-mux device
* A save of one vector drops the default of all nodes, so save all comes
* first. The device name is braced because ngspice reads the dot after a
* variable as part of its name.
save all
foreach device $mux_devices
  save @n.xmux.{$device}.nsg13_lv_pmos[ids]
end
run
let supply = v(k_vdd)[0]
let half = supply / 2
let top = supply - 0.05
let tc = v(k_cycle)[0]
let count = v(k_cycles)[0]
let sense = v(k_sense)[0]
let decide = v(k_restore)[0]
let finish = tc * count

* Bitlines ready, and back within 50 mV of VDD
let back0 = (abs(v(bl0) - supply) le 0.05) and (abs(v(blb0) - supply) le 0.05)
let back1 = (abs(v(bl1) - supply) le 0.05) and (abs(v(blb1) - supply) le 0.05)
let ready0 = back0 and (abs(v(bl0) - v(blb0)) le 0.01)
let ready1 = back1 and (abs(v(bl1) - v(blb1)) le 0.01)

* Read mux low, and write mux or driver on
let sel_low = (v(sel_n0) lt top) or (v(sel_n1) lt top)
let write_on0 = (v(we) gt 0.05) or (v(wsel0) gt 0.05)
let write_on1 = (v(we) gt 0.05) or (v(wsel1) gt 0.05)
let split = v(sbl) - v(sblb)

* Read-mux channel and port currents while a write mux is on
let wsel_on = (v(wsel0) gt 0.05) or (v(wsel1) gt 0.05)
let channel = 0 * time
foreach device $mux_devices
  let drain = abs(@n.xmux.{$device}.nsg13_lv_pmos[ids])
  let channel = (channel + drain + abs(channel - drain)) / 2
end
let fight = wsel_on * channel
let i_sbl = abs(i(vsbl))
let i_sblb = abs(i(vsblb))
let port = wsel_on * (i_sbl + i_sblb + abs(i_sbl - i_sblb)) / 2
let word = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7)
let output = (v(q) + v(q_n) + abs(v(q) - v(q_n))) / 2

let errors = 0
let most_charge = 0
let k = 0
while k < count
  let start = k * tc
  let middle = start + tc / 2
  let stop = start + tc
  let after = stop + tc
  meas tran at_read find v(pat_read) at=$&middle
  meas tran at_column find v(pat_column) at=$&middle
  meas tran at_data find v(pat_data) at=$&middle
  meas tran pch_rise when v(pch_n)=$&half rise=1 from=$&start to=$&stop
  if at_column gt 0.5
    let ready = ready1
    let back = back1
    let line = v(bl1)
    let line_b = v(blb1)
    let sel = v(sel_n1)
    let write_on = write_on1
  else
    let ready = ready0
    let back = back0
    let line = v(bl0)
    let line_b = v(blb0)
    let sel = v(sel_n0)
    let write_on = write_on0
  end

  if at_read gt 0.5
    * Precharge time and the read-side guard
    meas tran pch_fall when v(pch_n)=$&half fall=1 from=$&start to=$&pch_rise
    meas tran ready_max max ready from=$&pch_fall to=$&pch_rise
    meas tran ready_start find ready at=$&pch_fall
    let precharge = 999
    if ready_start gt 0.5
      let precharge = 0
    else
      if ready_max gt 0.5
        meas tran ready_at when ready=0.5 rise=1 from=$&pch_fall to=$&pch_rise
        let precharge = (ready_at - pch_fall) * 1e12
      end
    end
    meas tran back_max max back from=$&pch_fall to=$&pch_rise
    meas tran back_start find back at=$&pch_fall
    let guard = -999
    if back_max gt 0.5
      let back_at = pch_fall
      if back_start lt 0.5
        meas tran back_when when back=0.5 rise=1 from=$&pch_fall to=$&pch_rise
        let back_at = back_when
      end
      meas tran sel_leave when sel=$&top fall=1 from=$&back_at to=$&stop
      let guard = (sel_leave - back_at) * 1e12
    end

    * Split as SEL_N rises, and the decision before SAE falls
    meas tran sel_rise when sel=$&half rise=1 from=$&pch_rise to=$&stop
    meas tran split_at find split at=$&sel_rise
    meas tran word_at when word=$&half rise=1 from=$&pch_rise to=$&stop
    let develop = (sel_rise - word_at) * 1e12
    let decided = start + decide
    let sensed = start + sense
    let level_out = 0.8 * supply
    meas tran output_max max output from=$&sensed to=$&decided
    let resolve = 999
    if output_max gt level_out
      meas tran output_at when output=$&level_out rise=1 from=$&sensed to=$&decided
      let resolve = (output_at - sensed) * 1e12
    end
    meas tran q_at find v(q) at=$&decided
    meas tran qn_at find v(q_n) at=$&decided
    let value = 999
    if q_at gt 0.8 * supply
      if qn_at lt 0.2 * supply
        let value = 1
      end
    end
    if qn_at gt 0.8 * supply
      if q_at lt 0.2 * supply
        let value = 0
      end
    end
    let match = 0
    if value eq at_data
      let match = 1
    end
    let errors = errors + 1 - match
    let split_mv = split_at * 1000
    echo "read_value = $&value"
    echo "read_match = $&match"
    echo "split_mv = $&split_mv"
    echo "develop_ps = $&develop"
    echo "resolve_ps = $&resolve"
    echo "precharge_ps = $&precharge"
    echo "sel_guard_ps = $&guard"
  else
    * Lowest level of the pulled-down bitline within the write pulse
    meas tran word_rise when word=$&half rise=1 from=$&start to=$&stop
    meas tran word_fall when word=$&half fall=1 from=$&word_rise to=$&stop
    if at_data gt 0.5
      meas tran level min line_b from=$&word_rise to=$&word_fall
    else
      meas tran level min line from=$&word_rise to=$&word_fall
    end
    meas tran port_charge integ port from=$&start to=$&stop
    if port_charge gt most_charge
      let most_charge = port_charge
    end

    * Write-side guard up to the end of the next precharge phase
    meas tran on_at when write_on=0.5 rise=1 from=$&start to=$&stop
    let guard_end = finish
    if k lt count - 1
      meas tran next_rise when v(pch_n)=$&half rise=1 from=$&stop to=$&after
      let guard_end = next_rise
    end
    meas tran low_end find sel_low at=$&guard_end
    meas tran low_max max sel_low from=0 to=$&guard_end
    let guard = -999
    if low_end lt 0.5
      let guard = on_at * 1e12
      if low_max gt 0.5
        meas tran sel_high when sel_low=0.5 fall=last from=0 to=$&guard_end
        let guard = (on_at - sel_high) * 1e12
      end
    end
    echo "write_level_v = $&level"
    echo "write_guard_ps = $&guard"
  end
  let k = k + 1
end

let fight_ua = vecmax(fight) * 1e6
let port_ua = vecmax(port) * 1e6
let port_fc = most_charge * 1e15
let steps = length(time)
echo "errors = $&errors"
echo "mux_fight_ua = $&fight_ua"
echo "mux_port_ua = $&port_ua"
echo "mux_port_fc = $&port_fc"
echo "steps = $&steps"
rusage trantime
.endc
