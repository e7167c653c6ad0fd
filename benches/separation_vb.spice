JEWRA separation_vb: one-column worst separation at the ends of the read bias
* ============================================================================
* separation_vb.spice
* Worst separation at V_b 0.95 and 1.05 V
* ============================================================================

.param r_cell     = 3.75k
.param r_ref      = 2.5k
.param cell_state = 0
.param vb_level   = 0.95

.include $ROOT/benches/read_path.spice

* ----------------------------------------------------------------------------
* V_b 0.95 V
* ----------------------------------------------------------------------------
.control
set num_threads=1
.endc

.include $ROOT/benches/separation_search.spice

.control
echo "sep_p_vb095_ua = $sep_p_ua"
echo "sep_ap_vb095_ua = $sep_ap_ua"
set least = $separation
alterparam vb_level = 1.05
.endc

* ----------------------------------------------------------------------------
* V_b 1.05 V
* ----------------------------------------------------------------------------
.include $ROOT/benches/separation_search.spice

.control
echo "sep_p_vb105_ua = $sep_p_ua"
echo "sep_ap_vb105_ua = $sep_ap_ua"
if $separation lt $least
  set least = $separation
end
let least_ua = $least * 1e6
echo "sep_vb_ua = $&least_ua"
.endc
.end
