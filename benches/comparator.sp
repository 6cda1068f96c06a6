Comparator resolution time and energy
* ======================================================================
* comparator.sp  Comparator resolution time and energy
* ======================================================================

* ---- Timing --------------------------------------------------------
.param tper  = 62.5n
.param tdel  = 20n
.param qmode = 0
.param vd    = 0.234375m
.param tcm   = {tdel + 5.5*tper}

* ---- Harness -------------------------------------------------------
.include comparator.inc
vhalfd halfdvdd 0 {dvdd/2}

* ---- Inputs: +-0.1 LSB alternating, 0.6 V then 0.02 V --------------
vcm  cm 0 pulse(0.6 0.02 {tcm-1n} 2n 2n 1 2)
vsp  inp_s cm pulse({vd/2} {-vd/2} {tdel+tper/2-0.5n} 1n 1n {tper-1n} {2*tper})
vsn  inn_s cm pulse({-vd/2} {vd/2} {tdel+tper/2-0.5n} 1n 1n {tper-1n} {2*tper})
rinp inp_s inp 1k
rinn inn_s inn 1k
ctp  inp 0 3.3p
ctn  inn 0 3.3p

* ---- Clock ---------------------------------------------------------
vclk clk_s 0 pulse(0 {dvdd} {tdel-0.5n} 1n 1n {tper/2-1n} {tper})

.option noinit

.control
save v(clk) v(outp) v(outn) v(halfvdd) v(halfdvdd) v(avdd_s) i(vavdd)

* ---- Decisions and energy ------------------------------------------
* Cycles 2 to 5 run at 0.6 V and 8 to 11 at 0.02 V, alternating in sign,
* so every decision flips the SR latch. Each delay and decision starts
* at an impossible value that stays if its measure fails.
let mode = 0
while mode < 2
  if mode = 0
    let tper = 62.5e-9
    tran 20p 800n 0 50p
  else
    let tper = 500e-9
    alterparam tper = 500n
    alterparam qmode = 1
    reset
    tran 20p 6.2u 0 0.2n
  end
  let tdel = 20e-9
  let half = v(halfvdd)[0]
  let half_logic = v(halfdvdd)[0]
  let worst_high = 0
  let worst_low = 0
  let wrong = 0
  let cycle = 2
  while cycle < 12
    if cycle = 6
      let cycle = 8
    end
    let tclk = tdel + cycle*tper - 2e-9
    let tsample = tdel + (cycle+1)*tper - 1e-9
    let delay_p = 1
    let delay_n = 1
    if cycle % 2 = 0
      meas tran delay_p trig v(clk) val=$&half_logic rise=1 td=$&tclk targ v(outp) val=$&half rise=1 td=$&tclk
      meas tran delay_n trig v(clk) val=$&half_logic rise=1 td=$&tclk targ v(outn) val=$&half fall=1 td=$&tclk
    else
      meas tran delay_p trig v(clk) val=$&half_logic rise=1 td=$&tclk targ v(outp) val=$&half fall=1 td=$&tclk
      meas tran delay_n trig v(clk) val=$&half_logic rise=1 td=$&tclk targ v(outn) val=$&half rise=1 td=$&tclk
    end
    let held_p = 0
    let held_n = 0
    meas tran held_p find v(outp) at=$&tsample
    meas tran held_n find v(outn) at=$&tsample
    let polarity = 1 - 2*(cycle % 2)
    if polarity*(held_p - held_n) < half
      let wrong = wrong + 1
    end
    let delay = max(delay_p, delay_n)
    if cycle < 6
      let worst_high = max(worst_high, delay)
    else
      let worst_low = max(worst_low, delay)
    end
    let cycle = cycle + 1
  end
  let tfrom = tdel + 2*tper - 2e-9
  let tto = tdel + 12*tper - 2e-9
  meas tran charge integ i(vavdd) from=$&tfrom to=$&tto
  let high_ns = worst_high*1e9
  let low_ns = worst_low*1e9
  let worst_ns = max(worst_high, worst_low)*1e9
  let energy_pj = -charge*v(avdd_s)[0]/10*1e12
  if mode = 0
    set fast_high = $&high_ns
    set fast_low = $&low_ns
    set resolve_fast = $&worst_ns
    set energy_fast = $&energy_pj
    set wrong_fast = $&wrong
  else
    set resolve_quiet = $&worst_ns
    set energy_quiet = $&energy_pj
    set wrong_quiet = $&wrong
  end
  let mode = mode + 1
end

* ---- Figures -------------------------------------------------------
let wrong_decisions = $wrong_fast + $wrong_quiet
echo "resolve_fast_cm600_ns = $fast_high"
echo "resolve_fast_cm20_ns = $fast_low"
echo "resolve_fast_ns = $resolve_fast"
echo "resolve_quiet_ns = $resolve_quiet"
print wrong_decisions
echo "energy_fast_pj = $energy_fast"
echo "energy_quiet_pj = $energy_quiet"
.endc
.end
