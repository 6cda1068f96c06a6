Comparator kickback into the arrays and their drivers
* ======================================================================
* kickback.sp  Comparator kickback into the arrays and drivers
* ======================================================================

* ---- Timing --------------------------------------------------------
.param tper = 62.5n
.param tdel = 20n
.param vd   = 0.234375m
.param tcm  = {tdel + 5.5*tper}

* ---- Harness, fast mode --------------------------------------------
* The top plates are the comparator inputs inp and inn.
.param qmode = 0
.include comparator.inc

* ---- Inputs: +-0.1 LSB alternating, 0.6 V then 0.02 V --------------
vcm  cm 0 pulse(0.6 0.02 {tcm-1n} 2n 2n 1 2)
vsp  inp_s cm pulse({vd/2} {-vd/2} {tdel+tper/2-0.5n} 1n 1n {tper-1n} {2*tper})
vsn  inn_s cm pulse({-vd/2} {vd/2} {tdel+tper/2-0.5n} 1n 1n {tper-1n} {2*tper})
rinp inp_s inp 1k
rinn inn_s inn 1k

* ---- Arrays and drivers --------------------------------------------
* The P side holds b8 at ground and b7 to b0 at VREF, the N side the
* reverse, as at D0 of an input just above zero. Each top plate then
* sees half its array through pull-downs and half through pull-ups, on
* opposite bits, so any difference between the two shows as a kick.
xbhighp dvdd 0 0 dvdd dvdd highp sky130_fd_sc_hd__buf_2
xblowp  0    0 0 dvdd dvdd lowp  sky130_fd_sc_hd__buf_2
xbhighn dvdd 0 0 dvdd dvdd highn sky130_fd_sc_hd__buf_2
xblown  0    0 0 dvdd dvdd lown  sky130_fd_sc_hd__buf_2

xdrvp highp lowp lowp lowp lowp lowp lowp lowp lowp
+     bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac_drivers
xdrvn lown highn highn highn highn highn highn highn highn
+     bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac_drivers
xarrp inp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac_array
xarrn inn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac_array

* ---- Clock ---------------------------------------------------------
vclk clk_s 0 pulse(0 {dvdd} {tdel-0.5n} 1n 1n {tper/2-1n} {tper})

.option noinit

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.clkb) v(halfvdd)
+ v(xdut.latp) v(xdut.latn)
set lsb = 2.34375e-3
tran 20p 770n 0 50p

* ---- Kick and decisions --------------------------------------------
* The kick is the largest move of the differential top-plate voltage
* from the tail edge (clkb at vdd/2) until the latch nodes' mean reaches
* 0.1 V, where regeneration takes over and kicks back on its own.
let half = v(halfvdd)[0]
let differential = v(inp) - v(inn)
let latch_mean = (v(xdut.latp) + v(xdut.latn))/2
let tper = 62.5e-9
let tdel = 20e-9
let worst_high = 0
let worst_low = 0
let wrong_decisions = 0
let cycle = 2
while cycle < 12
  if cycle = 6
    let cycle = 8
  end
  let tclk = tdel + cycle*tper - 2e-9
  let tsample = tdel + (cycle+1)*tper - 1e-9
  let tedge = 1
  let tregen = 0
  meas tran tedge when v(xdut.clkb)=$&half fall=1 td=$&tclk
  meas tran tregen when latch_mean=0.1 rise=1 td=$&tedge
  let before = 0
  let lowest = 0
  let highest = 0
  meas tran before find differential at=$&tedge
  meas tran lowest min differential from=$&tedge to=$&tregen
  meas tran highest max differential from=$&tedge to=$&tregen
  let kick = max(highest - before, before - lowest)/$lsb
  if cycle < 6
    let worst_high = max(worst_high, kick)
  else
    let worst_low = max(worst_low, kick)
  end
  let held_p = 0
  let held_n = 0
  meas tran held_p find v(outp) at=$&tsample
  meas tran held_n find v(outn) at=$&tsample
  let polarity = 1 - 2*(cycle % 2)
  if polarity*(held_p - held_n) < half
    let wrong_decisions = wrong_decisions + 1
  end
  let cycle = cycle + 1
end

* ---- Figures -------------------------------------------------------
let kick_cm600_lsb = worst_high
let kick_cm20_lsb = worst_low
let kick_lsb = max(worst_high, worst_low)
print kick_cm600_lsb kick_cm20_lsb kick_lsb wrong_decisions
.endc
.end
