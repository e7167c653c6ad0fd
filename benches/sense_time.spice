JEWRA sense_time: sense enable to settled data at a small input
* ============================================================================
* sense_time.spice
* Sense enable to settled dout, small input in both states
* ============================================================================

.param r_cell     = 2.725k
.param r_ref      = 2.275k
.param cell_state = 0
.param vb_level   = 1.0
.param dout_start = 0

.include $ROOT/benches/read_path.spice

* dout is held at the previous word in the operating point that starts each
* transient, and released with it
.ic v(dout) = {dout_start}

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = v(vdd) / 2
set half = $&half
let low_level = 0.1 * v(vdd)
set low_level = $&low_level
let high_level = 0.9 * v(vdd)
set high_level = $&high_level

* ----------------------------------------------------------------------------
* Worst separation of the corner, mismatch off
* ----------------------------------------------------------------------------
* As in the offset bench: the worst P read has the cell's R_P at +3 sigma and
* the P reference's at -3 sigma, the worst AP read the P reference's at
* +3 sigma (3 % each).
alterparam MC_MM_SWITCH = 0
foreach state 0 1
  if $state = 0
    alterparam cell_state = 0
    alterparam r_cell = 2.725k
    alterparam r_ref = 2.275k
  else
    alterparam cell_state = 1
    alterparam r_cell = 2.5k
    alterparam r_ref = 2.725k
  end
  reset
  op
  let margin = (1 - 2 * $state) * (i(vsense0) - i(vsensep) - i(vsenseap))
  if $state = 0
    set margin_p = $&margin
  else
    set margin_ap = $&margin
  end
end
set separation = $margin_p
if $margin_ap lt $margin_p
  set separation = $margin_ap
end
if $separation le 0
  echo "ERROR: no separation at this corner"
  quit 1
end

* ----------------------------------------------------------------------------
* Each state at 0.15 of the worst separation
* ----------------------------------------------------------------------------
* The injected current stands for offset against the data: it takes the
* state's own separation down to 0.15 of the corner's worst. One correction
* step takes out the small change of the cell current with rl. dout starts
* from the other state.
set worst = 0
foreach state 0 1
  if $state = 0
    alterparam cell_state = 0
    alterparam r_cell = 2.725k
    alterparam r_ref = 2.275k
    alterparam dout_start = $supply
    let inject = $margin_p - 0.15 * $separation
  else
    alterparam cell_state = 1
    alterparam r_cell = 2.5k
    alterparam r_ref = 2.725k
    alterparam dout_start = 0
    let inject = 0.15 * $separation - $margin_ap
  end
  reset
  set inject = $&inject
  alter iinject dc = $inject
  op
  let input = (1 - 2 * $state) * (i(vsense0) - $inject - i(vsensep) - i(vsenseap))
  let inject = $inject + (1 - 2 * $state) * (input - 0.15 * $separation)
  set inject = $&inject
  alter iinject dc = $inject
  op
  let input = (1 - 2 * $state) * (i(vsense0) - $inject - i(vsensep) - i(vsenseap))
  let input_ratio = input / $separation
  if input_ratio lt 0.145 or input_ratio gt 0.155
    echo "ERROR: the input did not reach 0.15 of the worst separation"
    quit 1
  end
  let input_ua = input * 1e6
  set input_ua = $&input_ua

  save v(se) v(dout)
  tran 5p 3n 0 20p
  let last = length(time) - 1
  let t_se = -1
  let t_end = -1
  let t_settled = -1
  meas tran t_se when v(se)=$half rise=1
  meas tran t_end when v(se)=$half fall=1
  if $state = 0
    meas tran t_settled when v(dout)=$low_level fall=last
    let wrong = v(dout)[last] gt $low_level
  else
    meas tran t_settled when v(dout)=$high_level rise=last
    let wrong = v(dout)[last] lt $high_level
  end
  if t_se le 0 or t_end le t_se
    echo "ERROR: sense enable not found"
    quit 1
  end
  if t_settled le t_se or wrong
    echo "ERROR: dout did not settle to the data of state $state"
    quit 1
  end
  let sense_ns = (t_settled - t_se) * 1e9
  if $state = 0
    echo "input_p_ua = $input_ua"
    echo "sense_p_ns = $&sense_ns"
  else
    echo "input_ap_ua = $input_ua"
    echo "sense_ap_ns = $&sense_ns"
  end
  if sense_ns gt $worst
    set worst = $&sense_ns
  end
end

let separation_ua = $separation * 1e6
echo "separation_ua = $&separation_ua"
echo "sense_ns = $worst"
.endc
.end
