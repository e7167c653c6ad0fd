JEWRA read_vb: reads of both states at one read bias
* ============================================================================
* read_vb.spice
* Wrong bits of one column's reads at a given V_b
* ============================================================================

* The row sets vb_level. Each read starts with dout at the other state and
* from settled cell currents, because the rows are selected in the operating
* point, so it judges the sense amplifier's decision alone. A read right
* after an access of the other row is left to the whole-macro read bench.
.param r_cell     = 2.725k
.param r_ref      = 2.275k
.param cell_state = 0
.param vb_level   = 1.0
.param dout_start = 0

.include $ROOT/benches/read_path.spice

* dout is held at the previous word in the operating point that starts each
* read, and released with it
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
* A P read and an AP read, each at its worst junctions
* ----------------------------------------------------------------------------
* The P read has the cell's R_P at +3 sigma and the P reference's at -3
* sigma, the AP read the P reference's at +3 sigma (3 % each), as in the
* offset bench. dout is judged 0.3 ns after sense enable falls, when the
* output latch holds the word, and must sit within 10 % of its rail.
alterparam MC_MM_SWITCH = 0
set wrong_bits = 0
foreach state 0 1
  if $state = 0
    alterparam cell_state = 0
    alterparam r_cell = 2.725k
    alterparam r_ref = 2.275k
    alterparam dout_start = $supply
  else
    alterparam cell_state = 1
    alterparam r_cell = 2.5k
    alterparam r_ref = 2.725k
    alterparam dout_start = 0
  end
  reset
  op
  let margin_ua = (1 - 2 * $state) * (i(vsense0) - i(vsensep) - i(vsenseap)) * 1e6
  if $state = 0
    echo "sep_p_ua = $&margin_ua"
  else
    echo "sep_ap_ua = $&margin_ua"
  end

  save v(se) v(dout)
  tran 10p 3.3n 0 20p
  let t_end = -1
  meas tran t_end when v(se)=$half fall=1
  if t_end le 0
    echo "ERROR: the end of sense enable was not found"
    quit 1
  end
  let t_judge = t_end + 0.3n
  set t_judge = $&t_judge
  let held = -10
  meas tran held find v(dout) at=$t_judge
  if held lt -1
    echo "ERROR: dout was not found 0.3 ns after sense enable"
    quit 1
  end
  if $state = 0
    let miss = held gt $low_level
  else
    let miss = held lt $high_level
  end
  if miss
    echo "read of state $state wrong: dout held at $&held V"
    let wrong_bits = $wrong_bits + 1
    set wrong_bits = $&wrong_bits
  end
end

echo "wrong_bits = $wrong_bits"
.endc
.end
