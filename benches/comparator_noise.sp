Comparator input-referred noise estimate
* ======================================================================
* comparator_noise.sp  Comparator input-referred noise estimate
* ======================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate. A transient of one decision
* gives the integration time T_int, from the tail switching on (clkb at
* vdd/2) to the latch nodes' mean reaching 0.1 V, and the integration
* nodes' voltage halfway through it. The comparator is then held in that
* state: clock high, integration nodes at that voltage and latch nodes at
* ground through noiseless controlled-source conductances. .noise gives
* the input-referred white density S at 1/(2 T_int), well above the flicker
* corner, and the rms noise is sqrt(S/(2 T_int)), which is S integrated
* over the noise bandwidth of an integrator that runs for T_int. The source
* resistors are noiseless so that only the comparator is counted.

* ---- Operating point -----------------------------------------------
.param vcm   = 0.6
.param qmode = 0
.param hold  = 0
.param vmid  = 0.3
.param ghold = 0.1

* ---- Harness -------------------------------------------------------
.include comparator.inc

* ---- Inputs, source resistors noiseless ----------------------------
vinp inp_s 0 {vcm}
vinn inn_s 0 {vcm}
rinp inp_s inp_t 1k noisy=0
rinn inn_s inn 1k noisy=0
ctp  inp_t 0 3.3p
ctn  inn 0 3.3p
vsig inp inp_t dc 0 ac 1

* ---- Clock ---------------------------------------------------------
vclk clk_s 0 pulse({hold*dvdd} {dvdd} 10n 1n 1n 100n 200n)

* ---- Hold for .noise, open in transient ----------------------------
vmid mid 0 {vmid}
ghip xdut.intp mid xdut.intp mid {hold*ghold}
ghin xdut.intn mid xdut.intn mid {hold*ghold}
ghlp xdut.latp 0 xdut.latp 0 {hold*ghold}
ghln xdut.latn 0 xdut.latn 0 {hold*ghold}

.option noinit

.control
save v(xdut.clkb) v(xdut.intp) v(xdut.intn) v(xdut.latp) v(xdut.latn) v(halfvdd)
set lsb = 2.34375e-3
let case = 0
while case < 4
  let quiet = floor(case/2)
  let vcm = 0.6
  if case % 2 = 1
    let vcm = 0.02
  end
  alterparam vcm = $&vcm
  alterparam qmode = $&quiet
  alterparam hold = 0
  reset
  tran 10p 80n 0 20p

  let icm = (v(xdut.intp) + v(xdut.intn))/2
  let lcm = (v(xdut.latp) + v(xdut.latn))/2
  let tstart = 1
  let tend = 0
  meas tran tstart when v(xdut.clkb)=v(halfvdd)[0] fall=1
  meas tran tend when lcm=0.1 rise=1
  let tint = tend - tstart
  let tmid = tstart + tint/2
  let vmid = 0
  meas tran vmid find icm at=$&tmid

  if tint <= 0
    let tint = 1e-15
  end
  let fwhite = 1/(2*tint)
  let tint_ns = tint*1e9
  set tint_now = $&tint
  set tint_ns = $&tint_ns
  set fwhite = $&fwhite
  alterparam hold = 1
  alterparam vmid = $&vmid
  reset
  destroy all
  noise v(xdut.intp, xdut.intn) vsig lin 1 $fwhite $fwhite
  setplot noise1
  let density = mean(inoise_spectrum)
  let noise_uv = density/sqrt(2*$tint_now)*1e6
  if case = 0
    set fast_high = $&noise_uv
    set tint_fast = $tint_ns
  end
  if case = 1
    set fast_low = $&noise_uv
  end
  if case = 2
    set quiet_high = $&noise_uv
    set tint_quiet = $tint_ns
  end
  if case = 3
    set quiet_low = $&noise_uv
  end
  let case = case + 1
end

* ---- Figures -------------------------------------------------------
let noise_fast_lsb = max($fast_high, $fast_low)*1e-6/$lsb
let noise_quiet_lsb = max($quiet_high, $quiet_low)*1e-6/$lsb
echo "noise_fast_cm600_uv = $fast_high"
echo "noise_fast_cm20_uv = $fast_low"
echo "noise_quiet_cm600_uv = $quiet_high"
echo "noise_quiet_cm20_uv = $quiet_low"
echo "tint_fast_ns = $tint_fast"
echo "tint_quiet_ns = $tint_quiet"
print noise_fast_lsb noise_quiet_lsb
.endc
.end
