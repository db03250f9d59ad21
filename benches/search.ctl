* ==============================================================================
* search.ctl  Offset search by bisection on one mismatch sample
* ==============================================================================
* rises lists the supply steps to search under, in units of step. Each search
* tries both ends of the bracket first and then halves it 11 times; its result
* in mV is appended to results, or 999 when an end decides the wrong way or a
* trial leaves the outputs between 0.2 and 0.8 of the cell's supply at the
* time of the decision, which a step has moved. A static amplifier
* (static_amp=1) near its crossing leaves both outputs between those levels,
* so its bisection trials are decided by the sign of Q - Q_N alone and only
* its end trials keep the full-swing rule. Where SAE never rises, sae_at
* keeps 0 and the outputs are read at 1 ns, where neither has risen. The bracket, the flags
* and the counts are control variables, which outlive each analysis; a vector
* made after an analysis would vanish with its plot.

.control
op
let read_at = v(k_read)
set read_at = "$&read_at"
let half = v(k_vdd) / 2
set half = "$&half"
let static_now = v(k_static)
set static = "$&static_now"
set results = ( )
set trials = 0

foreach rise $rises
  alterparam rise_now = $rise
  set low = -0.2
  set high = 0.19993
  set valid = 1

  foreach end $low $high
    alterparam split = $end
    reset
    tran 1p $read_at
    let sae_at = 0
    meas tran sae_at when v(x1.sae)=$half rise=1
    let decide_at = sae_at + 1e-9
    meas tran q find v(x1.q) at=$&decide_at
    meas tran qn find v(x1.q_n) at=$&decide_at
    meas tran full find v(x1.vdd_cell) at=$&decide_at
    let one = q gt 0.8 * full and qn lt 0.2 * full
    let zero = qn gt 0.8 * full and q lt 0.2 * full
    let wanted = $end gt 0
    if one eq zero
      set valid = 0
    end
    if one ne wanted
      set valid = 0
    end
    let count = $trials + 1
    set trials = "$&count"
  end

  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam split = $middle
    reset
    tran 1p $read_at
    let sae_at = 0
    meas tran sae_at when v(x1.sae)=$half rise=1
    let decide_at = sae_at + 1e-9
    meas tran q find v(x1.q) at=$&decide_at
    meas tran qn find v(x1.q_n) at=$&decide_at
    meas tran full find v(x1.vdd_cell) at=$&decide_at
    let one = q gt 0.8 * full and qn lt 0.2 * full
    let zero = qn gt 0.8 * full and q lt 0.2 * full
    if $static
      let one = q gt qn
      let zero = 1 - one
    end
    if one eq zero
      set valid = 0
    end
    if one
      set high = $middle
    else
      set low = $middle
    end
    let count = $trials + 1
    set trials = "$&count"
  end

  let found = ($low + $high) / 2 * 1000
  if $valid eq 0
    let found = 999
  end
  set found = "$&found"
  set results = ( $results $found )
end
.endc
