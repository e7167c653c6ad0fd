* ============================================================================
* separation_search.spice
* Worst one-column separation of a corner, mismatch off
* ============================================================================

* Included by the offset and separation_vb benches after their read path.
* The worst P read has the cell's R_P at +3 sigma and the P reference's at
* -3 sigma, and the worst AP read has the P reference's at +3 sigma (3 %
* each). Results are left in control variables (separation in A, sep_p_ua
* and sep_ap_ua), because every analysis opens a new plot and hides the
* vectors of the last one.
.control
alterparam MC_MM_SWITCH = 0
set separation = 1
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
  let margin = (1 - 2 * $corner_case) * (cell - reference)
  let margin_ua = margin * 1e6
  if $corner_case = 0
    set sep_p_ua = $&margin_ua
  else
    set sep_ap_ua = $&margin_ua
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
.endc
