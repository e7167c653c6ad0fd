JEWRA offset: read-path input offset over the worst separation
* ============================================================================
* offset.spice
* Read-path trip current over the worst separation, one sample
* ============================================================================

.param r_cell     = 3.75k
.param r_ref      = 2.5k
.param cell_state = 0
.param vb_level   = 1.0

.include $ROOT/benches/read_path.spice

* Every decision starts with dout at 1, held there in the operating point
* that starts its transient
.ic v(dout) = {vdd}

* Reads the kit's mismatch switch, so that the run can return to it
Vmismatch mismatch_flag 0 {MC_MM_SWITCH}
Rmismatch mismatch_flag 0 1meg

.control
set num_threads=1
op
let mismatch = v(mismatch_flag)
set mismatch = $&mismatch
let half = v(vdd) / 2
set half = $&half
let low_level = 0.1 * v(vdd)
set low_level = $&low_level
let middle = i(vsense0) - i(vsensep) - i(vsenseap)
set middle = $&middle

* ----------------------------------------------------------------------------
* Trip current of this sample by bisection, junction at mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P (dout 0) and the high end reads AP (dout 1). The
* bracket is centred on this sample's difference of cell and reference
* current from the first operating point, +-12.8 uA, halved nine times to
* 0.05 uA.
*
* Each decision is read from dout, as the read takes it. A run that reads AP
* goes on to 0.3 ns after sense enable falls and is judged there. A run is
* stopped as soon as dout falls below 10 % of the supply, because the
* comparator has then latched P and the output latch holds it past the end
* of the window. An amplifier that never decides leaves dout at its starting
* 1, so the search then fails at its low end. The step is capped at 50 ps,
* because 80 ps already moved the trip and 200 ps let the comparator settle
* to the wrong side.
let low = $middle - 12.8u
let high = $middle + 12.8u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(se) v(dout)
stop when v(dout) < $low_level

repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 3.1n 0 50p
  let last = length(time) - 1
  if v(dout)[last] lt $low_level
    set low = $middle
  else
    let se_last_high = maximum(time * (v(se) gt $half))
    if se_last_high gt time[last] - 0.3n or v(se)[last] gt $half
      echo "ERROR: sense enable did not end 0.3 ns before the end of the run"
      quit 1
    end
    if v(dout)[last] gt $half
      set high = $middle
    else
      set low = $middle
    end
  end
end

delete all

if $low eq $start_low or $high eq $start_high
  echo "ERROR: the trip current lies outside the search range"
  quit 1
end
let trip_point = ($low + $high) / 2
set trip_point = $&trip_point

* ----------------------------------------------------------------------------
* Worst separation and mid-point current of the corner, mismatch off
* ----------------------------------------------------------------------------
* A sample's own separation holds its own offset, which the trip current
* already counts, so both are taken without mismatch in the same run. The
* worst P read has the cell's R_P at +3 sigma and the P reference's at -3
* sigma, and the worst AP read has the P reference's at +3 sigma (3 % each).
* The junctions are changed by alter, which needs no reset. Results are kept
* in control variables, because every analysis opens a new plot and hides
* the vectors of the last one.
alterparam MC_MM_SWITCH = 0
reset
op
let centre = i(vsense0) - i(vsensep) - i(vsenseap)
set centre = $&centre

set separation = 1
foreach corner_case 0 1
  if $corner_case = 0
    alter @n.xj0.njunction[state0] = 0
    alter @n.xj0.njunction[rp] = 2.725k
    alter @n.xjp.njunction[rp] = 2.275k
  else
    alter @n.xj0.njunction[state0] = 1
    alter @n.xj0.njunction[rp] = 2.5k
    alter @n.xjp.njunction[rp] = 2.725k
  end
  op
  let cell = i(vsense0)
  let reference = i(vsensep) + i(vsenseap)
  let margin = (1 - 2 * $corner_case) * (cell - reference)
  let margin_ua = margin * 1e6
  if $corner_case = 0
    echo "sep_p_ua = $&margin_ua"
  else
    echo "sep_ap_ua = $&margin_ua"
  end
  set margin = $&margin
  if $margin lt $separation
    set separation = $margin
  end
end
if $separation le 0
  echo "ERROR: no separation at this corner"
  quit 1
end

* ----------------------------------------------------------------------------
* Offset against the reference
* ----------------------------------------------------------------------------
* Without offset the trip current equals the mid-point cell current less the
* reference current, so the offset is the trip current less that nominal
* difference. It is positive when the read leans toward P.
let trip = $trip_point - $centre
let offset_over_sep = trip / $separation
let separation_ua = $separation * 1e6
let centre_ua = $centre * 1e6
let trip_ua = trip * 1e6
echo "separation_ua = $&separation_ua"
echo "centre_ua = $&centre_ua"
echo "trip_ua = $&trip_ua"
echo "offset_over_sep = $&offset_over_sep"
.endc
.end
