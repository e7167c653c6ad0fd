JEWRA model path: transistor read path at the worst junctions
* ============================================================================
* model_path.spice
* Column read path for the model bench
* ============================================================================

* Run by model/model_bench.py, which fills in the lines marked with @. The
* column is the one of the offset bench, with mismatch off.
.include @HEADER@
.include @NETLIST@

.param r_cell     = 2.725k
.param r_ref      = 2.275k
.param cell_state = 0
.param vb_level   = 1.0

.include @ROOT@/benches/read_path.spice

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Separation at the worst junctions
* ----------------------------------------------------------------------------
* The P read has the cell's R_P at +3 sigma and the P reference's at -3
* sigma, the AP read the P reference's at +3 sigma (3 % each). Each case
* also prints the read level and the currents, for the model's record.
foreach corner_case 0 1
  if $corner_case = 0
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
  let cell = i(vsense0)
  let reference = i(vsensep) + i(vsenseap)
  let margin_ua = (1 - 2 * $corner_case) * (cell - reference) * 1e6
  let cell_ua = cell * 1e6
  let wlr_v = v(wlr)
  let rl_v = v(rl)
  let rlr_v = v(rlr)
  if $corner_case = 0
    set sep_p = $&margin_ua
    echo "path_sep_p_ua = $&margin_ua"
    echo "path_cell_p_ua = $&cell_ua"
    echo "path_wlr_v = $&wlr_v"
    echo "path_rl_p_v = $&rl_v"
    echo "path_rlr_p_v = $&rlr_v"
  else
    set sep_ap = $&margin_ua
    echo "path_sep_ap_ua = $&margin_ua"
    echo "path_cell_ap_ua = $&cell_ua"
  end
end

* ----------------------------------------------------------------------------
* Sense window of the worse read
* ----------------------------------------------------------------------------
* The latch integrates the difference current from sense enable until its
* outputs split by half the supply. The window is taken from the case with
* the smaller separation, where the latch is slowest.
if $sep_p lt $sep_ap
  alterparam cell_state = 0
  alterparam r_cell = 2.725k
  alterparam r_ref = 2.275k
end
reset
save v(vdd) v(se) v(@SENSE@out_cell) v(@SENSE@out_ref)
tran 20p 5n 0 50p
let half = v(vdd)[0] / 2
let t_se = -1
let t_split = -1
meas tran t_se when v(se)=$&half rise=1
let split = abs(v(@SENSE@out_cell) - v(@SENSE@out_ref))
meas tran t_split when split=$&half rise=1
if t_se le 0 or t_split le t_se
  echo "ERROR: sense enable or latch split not found"
  quit 1
end
let window_ns = (t_split - t_se) * 1e9
echo "path_window_ns = $&window_ns"

* ----------------------------------------------------------------------------
* Trip current by bisection, junction at the mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P and the high end reads AP. The bracket is the
* nominal difference of cell and reference current +-6.4 uA, halved eight
* times to 0.05 uA.
alterparam cell_state = 0
alterparam r_cell = 3.75k
alterparam r_ref = 2.5k
reset
op
let centre = i(vsense0) - i(vsensep) - i(vsenseap)
set centre = $&centre
let low = $centre - 6.4u
let high = $centre + 6.4u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(@SENSE@out_cell) v(@SENSE@out_ref)

repeat 8
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 1.2n 0 200p
  let last = length(time) - 1
  let split = v(@SENSE@out_ref)[last] - v(@SENSE@out_cell)[last]
  if split gt 0
    set high = $middle
  else
    set low = $middle
  end
end

if $low eq $start_low or $high eq $start_high
  echo "ERROR: the trip current lies outside the search range"
  quit 1
end

* Positive when the read leans toward P, as in the offset bench
let trip_ua = (($low + $high) / 2 - $centre) * 1e6
let centre_ua = $centre * 1e6
echo "path_centre_ua = $&centre_ua"
echo "path_trip_ua = $&trip_ua"
.endc
.end
