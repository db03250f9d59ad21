* ==============================================================================
* search.ctl  Offset search by bisection on one mismatch sample
* ==============================================================================
* rises lists the supply steps to search under, in units of step. Each search
* tries both ends of the bracket first and then halves it steps times; its
* result in mV is appended to results. A trial decides when one output is
* above 0.8 and the other below 0.2 of the cell's supply at the time of the
* decision, which a step has moved. The ends must decide 0 at the low end
* and 1 at the high end, or the search gives 999.
*
* A bisection trial that does not decide lies in the latch's metastable
* window, which surrounds the crossing. It is retried one final step below
* and above, and the crossing is taken at the undecided split when those two
* decide 0 and 1; otherwise the search gives 999, so a cell that decides only
* for large splits never reads as a small offset. A static amplifier
* (static_amp=1) near its crossing never reaches full swing, so its bisection
* trials are decided by the sign of Q - Q_N alone.
*
* Where SAE never rises, sae_at keeps 0 and the outputs are read at the
* decision delay, where neither has risen. The bracket, the flags and the
* counts are control variables, which outlive each analysis; a vector made
* after an analysis would vanish with its plot.

.control
op
let read_at = v(k_read)
set read_at = "$&read_at"
let decide_after = v(k_decide)
set decide_after = "$&decide_after"
let half = v(k_vdd) / 2
set half = "$&half"
let static_now = v(k_static)
set static = "$&static_now"
let steps_now = v(k_bisections)
set steps = "$&steps_now"
set results = ( )
set trials = 0
set retries = 0

foreach rise $rises
  alterparam rise_now = $rise
  set low = -0.2
  set high = 0.19993
  let last_now = ($high - $low) / 2 ^ $steps
  set last = "$&last_now"
  set valid = 1
  set halvings = 0

* stages: 0 low end, 1 high end, 2 bisection, 3 retry below, 4 retry above
  set stage = 0
  while $stage lt 5
    if $stage eq 0
      set at = $low
    end
    if $stage eq 1
      set at = $high
    end
    if $stage eq 2
      let at_now = ($low + $high) / 2
      set at = "$&at_now"
      set middle = $at
    end
    if $stage eq 3
      let at_now = $middle - $last
      set at = "$&at_now"
    end
    if $stage eq 4
      let at_now = $middle + $last
      set at = "$&at_now"
    end

    alterparam split = $at
    reset
    tran 1p $read_at
    let sae_at = 0
    meas tran sae_at when v(x1.sae)=$half rise=1
    let decide_at = sae_at + $decide_after
    meas tran q find v(x1.q) at=$&decide_at
    meas tran qn find v(x1.q_n) at=$&decide_at
    meas tran full find v(x1.vdd_cell) at=$&decide_at
    let one = q gt 0.8 * full and qn lt 0.2 * full
    let zero = qn gt 0.8 * full and q lt 0.2 * full
    if $stage eq 2
      if $static
        let one = q gt qn
        let zero = 1 - one
      end
    end
    let count = $trials + 1
    set trials = "$&count"

    if $stage eq 0
      set next = 1
      if zero - one ne 1
        set valid = 0
      end
    end
    if $stage eq 1
      set next = 2
      if one - zero ne 1
        set valid = 0
        set next = 5
      end
      if $valid eq 0
        set next = 5
      end
    end
    if $stage eq 2
      set next = 2
      if one eq zero
        let count = $retries + 1
        set retries = "$&count"
        set next = 3
      else
        if one
          set high = $middle
        else
          set low = $middle
        end
        let count = $halvings + 1
        set halvings = "$&count"
        if $halvings ge $steps
          set next = 5
        end
      end
    end
    if $stage eq 3
      set next = 4
      if zero - one ne 1
        set valid = 0
        set next = 5
      end
    end
    if $stage eq 4
      set next = 5
      if one - zero ne 1
        set valid = 0
      end
      set low = $middle
      set high = $middle
    end
    set stage = $next
  end

  let found = ($low + $high) / 2 * 1000
  if $valid eq 0
    let found = 999
  end
  set found = "$&found"
  set results = ( $results $found )
end
.endc
