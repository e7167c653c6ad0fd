JEWRA read: first read after read-mode entry and back-to-back reads
* ============================================================================
* read.spice
* Read access from word-line enable to latched data
* ============================================================================

* Row 15 holds all P, row 14 all AP and every other storage row AP. Rows
* 14 and 15 are the farthest from the sense amplifiers, so their reads settle
* last. Every burst read moves all 16 outputs, the first read of row 14 is
* the first after read-mode entry, and every P read of the burst comes right
* after an AP read.
*
* The storage R_P is at + 3 sigma (3 % sigma), the P reads' least cell
* current. rp_ref_sigma sets the P reference. At + 3 sigma, the default, it
* gives the first read after entry, of AP cells and the slowest, its least
* separation. At - 3 sigma it gives the P reads theirs (design notes,
* section 1.17).
.param rp_ref_sigma = 3
.param ref_sigma    = {rp_ref_sigma}
.param junction_rp  = 2.725k
.param junction_rp_ref = {2.5k * (1 + 0.03 * ref_sigma)}
.param junction_rap = 5k
.param row0_state   = 1
.param row1_state   = 1
.param row14_state  = 1
.param row15_state  = 0
.param rows_state   = 1
.param ref_p_state  = 0
.param ref_ap_state = 1

.include $ROOT/benches/macro_harness.spice
.model host_model d_cosim simulation="ivlng" delay=350p sim_args=["$ROOT/build/rtl/bench_read_far.vvp"]

.control
save v(vdd) v(wl_on14) v(wl_on15) v(valid) v(hs_done)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
stop when v(hs_done) > 0.9
* The step stays below the sequencer's 350 ps output delay, so that d_cosim
* never has to cut a step back to release an output (macro_harness.spice).
tran 50p 220n 0 300p

let half = v(vdd)[0] / 2
let last = length(time) - 1
let done = v(hs_done)[last]
if done lt half
  echo "ERROR: the host did not finish its reads"
  quit 1
end

* ----------------------------------------------------------------------------
* Wrong bits
* ----------------------------------------------------------------------------
* The five reads are of rows 15, 14, 15, 14 and 15. Each output is taken where
* valid falls, just after the host has sampled it and before the next sense.
let wrong = 0
foreach read 1 2 3 4 5
  let sample = 0
  meas tran sample when v(valid)=$&half fall=$read
  if sample le 0
    echo "ERROR: valid of read $read not found"
    quit 1
  end
  let sample_{$read} = sample
  let expected = 0
  if $read = 2 or $read = 4
    let expected = 1
  end
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -1
    meas tran level find v(dout$column) at=$&sample
    if level lt -0.5
      echo "ERROR: dout$column not found at read $read"
      quit 1
    end
    let high = level gt half
    if high ne expected
      let wrong = wrong + 1
    end
  end
end
echo "wrong_bits = $&wrong"

* ----------------------------------------------------------------------------
* Access of the burst reads
* ----------------------------------------------------------------------------
* Reads 2 and 4 are of row 14, where every right output rises, and reads 3
* and 5 of row 15, where it falls. Read 2 is the first after read-mode entry.
* An output that did not move was already right, because the read before it
* was wrong, and has no access of its own.
let worst = 0
let first = 0
let measured = 0
foreach read 2 3 4 5
  let start = 0
  if $read = 2
    meas tran start when v(wl_on14)=$&half rise=1
  end
  if $read = 3
    meas tran start when v(wl_on15)=$&half rise=2
  end
  if $read = 4
    meas tran start when v(wl_on14)=$&half rise=2
  end
  if $read = 5
    meas tran start when v(wl_on15)=$&half rise=3
  end
  let sample = sample_{$read}
  if start le 0 or start ge sample
    echo "ERROR: word-line enable of read $read not found"
    quit 1
  end
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let latched = 0
    if $read = 2 or $read = 4
      meas tran latched when v(dout$column)=$&half rise=1 td=$&start
    else
      meas tran latched when v(dout$column)=$&half fall=1 td=$&start
    end
    if latched gt start and latched lt sample
      let access = latched - start
      let measured = measured + 1
      if access gt worst
        let worst = access
      end
      if $read = 2 and access gt first
        let first = access
      end
    end
  end
end

* With every output wrong there is no access to give, and the access rows
* then fail for want of a figure.
if measured = 0
  echo "no output latched a new value"
else
  let access_ns = worst * 1e9
  echo "access_ns = $&access_ns"
end
if first gt 0
  let first_ns = first * 1e9
  echo "first_access_ns = $&first_ns"
end
.endc
.end
