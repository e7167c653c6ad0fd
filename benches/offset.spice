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

* Reads the kit's mismatch switch, so that the run can return to it
Vmismatch mismatch_flag 0 {MC_MM_SWITCH}
Rmismatch mismatch_flag 0 1meg

.control
set num_threads=1
op
let mismatch = v(mismatch_flag)
set mismatch = $&mismatch
let middle = i(vsense0) - i(vsensep) - i(vsenseap)
set middle = $&middle

.endc

* ----------------------------------------------------------------------------
* Worst separation and mid-point current of the corner, mismatch off
* ----------------------------------------------------------------------------
* A sample's own separation holds its own offset, which the trip current
* already counts, so both are taken without mismatch in the same run.
.include $ROOT/benches/separation_search.spice

.control
echo "sep_p_ua = $sep_p_ua"
echo "sep_ap_ua = $sep_ap_ua"

alterparam cell_state = 0
alterparam r_cell = 3.75k
alterparam r_ref = 2.5k
reset
op
let centre = i(vsense0) - i(vsensep) - i(vsenseap)
set centre = $&centre

* ----------------------------------------------------------------------------
* Trip current of this sample by bisection, junction at mid-point
* ----------------------------------------------------------------------------
* Injected current lowers the current that the sense amplifier sees on rl,
* so the low end reads P (dout 0) and the high end reads AP (dout 1). The
* bracket is centred on this sample's difference of cell and reference
* current, +-12.8 uA, halved nine times to 0.05 uA. The decision is read from
* the latch nodes, which split well before dout settles. The first operating
* point of the run gave this sample's difference.
alterparam MC_MM_SWITCH = $mismatch
reset
let low = $middle - 12.8u
let high = $middle + 12.8u
set low = $&low
set high = $&high
set start_low = $low
set start_high = $high
save v(xcore.xsense.out_cell) v(xcore.xsense.out_ref)

repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iinject dc = $middle
  tran 50p 1.2n 0 200p
  let last = length(time) - 1
  let split = v(xcore.xsense.out_ref)[last] - v(xcore.xsense.out_cell)[last]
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

* ----------------------------------------------------------------------------
* Offset against the reference
* ----------------------------------------------------------------------------
* Without offset the trip current equals the mid-point cell current less the
* reference current, so the offset is the trip current less that nominal
* difference. It is positive when the read leans toward P.
let trip = ($low + $high) / 2 - $centre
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
