sampling switch: largest voltage across the terminals of its devices
* ======================================================================
* switch_voltages.sp  Device voltages inside the sampling switch
* ======================================================================

* ---- supplies ---------------------------------------------------------

vavdd avdd_s 0 {vdd}
.include supplies.inc

* ---- sampling clock ---------------------------------------------------

* hold to 20 ns, so that the bootstrap capacitor charges, then track and
* hold for 40 ns each, ending on the hold edge at 220 ns
vsmp smp_src 0 pwl(0 0 20n 0 21n {dvdd} 60n {dvdd} 61n 0 100n 0 101n {dvdd} 140n {dvdd} 141n 0 180n 0 181n {dvdd} 220n {dvdd} 221n 0)
rsmp smp_src smp_a 50

* ---- switches ----------------------------------------------------------

* 1: 1.2 V held at 60 ns, tracks 0 V from 100 ns, 0 V held at 140 ns,
*    tracks 1.2 V from 180 ns
* 2: the mirror image of 1
* 3: 0.6 V throughout
vin1 in1_src 0 pwl(0 1.2 80n 1.2 81n 0   160n 0   161n 1.2)
vin2 in2_src 0 pwl(0 0   80n 0   81n 1.2 160n 1.2 161n 0)
vin3 in3_src 0 0.6
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
xbuf1 smp_a 0 0 dvdd dvdd smp1 sky130_fd_sc_hd__buf_2
xbuf2 smp_a 0 0 dvdd dvdd smp2 sky130_fd_sc_hd__buf_2
xbuf3 smp_a 0 0 dvdd dvdd smp3 sky130_fd_sc_hd__buf_2
xsw1 in1 top1 smp1 avdd 0 sample_switch
xsw2 in2 top2 smp2 avdd 0 sample_switch
xsw3 in3 top3 smp3 avdd 0 sample_switch
xarr1 top1 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr2 top2 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr3 top3 vref vref vref vref vref vref vref vref vref vref 0 cdac_array

.control

* The stress peaks last 0.05 to 0.5 ns, so the step is held to 10 ps.
tran 10p 230n 0 10p

* ---- devices of sample_switch -----------------------------------------

* Name, drain, gate, source and bulk of every transistor, in the order of
* spice/sample_switch.spice. The table is kept in step with the netlist
* by hand.
set table = (
+ xinvn1   smpb   smp    avss   avss
+ xinvp1   smpb   smp    avdd   avdd
+ xinvn2   smpd   smpb   avss   avss
+ xinvp2   smpd   smpb   avdd   avdd
+ xinvn3   smpdb  smpd   avss   avss
+ xinvp3   smpdb  smpd   avdd   avdd
+ xswn     out    g      in     pwell
+ xmc1     x      smpdb  avss   avss
+ xmc2b    nc     smpd   avdd   y
+ xmc2a    y      g      nc     y
+ xms      g      z      y      y
+ xmx      x      g      in     pwell
+ xmz1     z      smp    nz     avss
+ xmz2     nz     smpd   x      avss
+ xmz3     z      smp    avdd   avdd
+ xmz4     z      g      y      y
+ xgo2     g      avdd   ng     avss
+ xgo1     ng     smpb   avss   avss
+ xpin     pwell  g      in     pwell
+ xpss     pwell  smpdb  avss   avss
+ )
let count = $#table

* ---- scan -------------------------------------------------------------

* From the first track edge on, as the bootstrap capacitor starts empty.
let after = time ge 20n
let worst = 0
let worst_time = 0
set worst_pair = none

foreach k 1 2 3
  let node_in = v(in{$k})
  let node_out = v(top{$k})
  let node_smp = v(smp{$k})
  let node_avdd = v(avdd)
  let node_avss = 0 * time
  let node_g = v(xsw{$k}.g)
  let node_y = v(xsw{$k}.y)
  let node_x = v(xsw{$k}.x)
  let node_z = v(xsw{$k}.z)
  let node_nz = v(xsw{$k}.nz)
  let node_nc = v(xsw{$k}.nc)
  let node_ng = v(xsw{$k}.ng)
  let node_smpb = v(xsw{$k}.smpb)
  let node_smpd = v(xsw{$k}.smpd)
  let node_smpdb = v(xsw{$k}.smpdb)
  let node_pwell = v(xsw{$k}.pwell)

  let index = 1
  while index < count
    set device = $table[$&index]
    let index = index + 1
    set drain = $table[$&index]
    let index = index + 1
    set gate = $table[$&index]
    let index = index + 1
    set source = $table[$&index]
    let index = index + 1
    set bulk = $table[$&index]
    let index = index + 1

    let stress = abs(node_$gate - node_$source) * after
    if vecmax(stress) > worst
      let worst = vecmax(stress)
      let worst_time = vecmax(time * (stress ge worst))
      set worst_pair = "xsw{$k}.$device gate-source, $gate to $source"
    end
    let stress = abs(node_$gate - node_$drain) * after
    if vecmax(stress) > worst
      let worst = vecmax(stress)
      let worst_time = vecmax(time * (stress ge worst))
      set worst_pair = "xsw{$k}.$device gate-drain, $gate to $drain"
    end
    let stress = abs(node_$gate - node_$bulk) * after
    if vecmax(stress) > worst
      let worst = vecmax(stress)
      let worst_time = vecmax(time * (stress ge worst))
      set worst_pair = "xsw{$k}.$device gate-bulk, $gate to $bulk"
    end
    let stress = abs(node_$drain - node_$source) * after
    if vecmax(stress) > worst
      let worst = vecmax(stress)
      let worst_time = vecmax(time * (stress ge worst))
      set worst_pair = "xsw{$k}.$device drain-source, $drain to $source"
    end
  end
end

* Every inverter holds the whole supply across its off device, so a
* smaller figure means that the scan missed its nodes.
if worst < 0.9 * vecmax(node_avdd)
  echo "device scan read less than the supply"
  quit 1
end

let worst_time_ns = worst_time * 1e9
echo "worst pair: $worst_pair at $&worst_time_ns ns"
echo "device_voltage_max_v = $&worst"
.endc

.end
