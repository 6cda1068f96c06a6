sampling switch: largest voltage across the terminals of its devices
* ======================================================================
* switch_voltages.sp  Device voltages inside the sampling switch
* ======================================================================

* ---- supplies ---------------------------------------------------------

vavdd avdd_s 0 {vdd}
.include supplies.inc

* ---- sampling clock ---------------------------------------------------

* hold to 20 ns, so that a bootstrapped switch charges its capacitor,
* then track and hold for 40 ns each, ending on the hold edge at 220 ns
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
* Every node is kept for the scan, which reads the switch's devices and
* their terminals from the netlist that this run simulates.
tran 10p 230n 0 10p
write switch_voltages.raw
.endc

.end
