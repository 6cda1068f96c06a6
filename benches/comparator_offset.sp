Comparator input-referred offset against common mode
* ======================================================================
* comparator_offset.sp  Comparator offset against common mode
* ======================================================================

* ---- Trial input ---------------------------------------------------
.param vcm   = 0.6
.param vdiff = 0

* ---- Harness, fast mode --------------------------------------------
.param qmode = 0
.include comparator.inc

* ---- Inputs --------------------------------------------------------
vinp inp_s 0 {vcm + vdiff/2}
vinn inn_s 0 {vcm - vdiff/2}
rinp inp_s inp 1k
rinn inn_s inn 1k
ctp  inp 0 3.3p
ctn  inn 0 3.3p

* ---- One fast-mode decision ----------------------------------------
vclk clk_s 0 pulse(0 {dvdd} 5n 1n 1n 30.25n 62.5n)

.option noinit

.control
save v(outp) v(outn)
set lsb = 2.34375e-3

* ---- Binary search of the trip point at each common mode -----------
* The offset is inp - inn at the trip point. Each trial restarts from the
* reset state, so no decision leaks into the next one, and results are
* kept in variables because every transient makes a new plot. A trip
* point outside +-32 mV reads as the edge of the window.
set offsets = ( )
foreach vcm 0.6 0.45 0.3 0.15 0.02
  alterparam vcm = $vcm
  set low = -32e-3
  set high = 32e-3
  let step = 0
  while step < 12
    destroy all
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 20p 34n 0 50p
    let decision = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if decision > 0
      set high = $middle
    else
      set low = $middle
    end
    let step = step + 1
  end
  destroy all
  let trip = ($low + $high)/2/$lsb
  let millivolts = $vcm*1000
  set trip = $&trip
  set millivolts = $&millivolts
  set offsets = ( $offsets $trip )
  echo "offset_cm{$millivolts}_lsb = $trip"
end

* ---- Figures -------------------------------------------------------
let offset_lsb = $offsets[1]
let spread = vector(5)
let index = 0
foreach trip $offsets
  let spread[index] = $trip
  let index = index + 1
end
let offset_shift_lsb = maximum(spread) - minimum(spread)
print offset_lsb offset_shift_lsb
.endc
.end
