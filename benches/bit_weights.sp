cdac_array bit weights: top-plate step of each bottom plate in turn
* ======================================================================
* bit_weights.sp  Bit weights of one side's array
* ======================================================================

* ---- held top plate ---------------------------------------------------

* 1 Tohm to mid-rail holds the top plate for seconds, so each step below
* reads as charge sharing alone.
vbias bias 0 0.6
rhold bias top 1e12

* ---- bottom plates ----------------------------------------------------

* b8 rises from 0 to VREF at 20 ns, b7 at 40 ns and so on to b0 at 180 ns.
* bd stays at VREF, as in a conversion.
vb8 b8 0 pwl(0 0  20n 0  21n {vref})
vb7 b7 0 pwl(0 0  40n 0  41n {vref})
vb6 b6 0 pwl(0 0  60n 0  61n {vref})
vb5 b5 0 pwl(0 0  80n 0  81n {vref})
vb4 b4 0 pwl(0 0 100n 0 101n {vref})
vb3 b3 0 pwl(0 0 120n 0 121n {vref})
vb2 b2 0 pwl(0 0 140n 0 141n {vref})
vb1 b1 0 pwl(0 0 160n 0 161n {vref})
vb0 b0 0 pwl(0 0 180n 0 181n {vref})
vbd bd 0 {vref}

xarr top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac_array

.control
save v(top)
tran 0.1n 200n

* ---- top-plate steps --------------------------------------------------

meas tran top_19 find v(top) at=19n
meas tran top_39 find v(top) at=39n
meas tran top_59 find v(top) at=59n
meas tran top_79 find v(top) at=79n
meas tran top_99 find v(top) at=99n
meas tran top_119 find v(top) at=119n
meas tran top_139 find v(top) at=139n
meas tran top_159 find v(top) at=159n
meas tran top_179 find v(top) at=179n
meas tran top_199 find v(top) at=199n
let step8 = top_39 - top_19
let step7 = top_59 - top_39
let step6 = top_79 - top_59
let step5 = top_99 - top_79
let step4 = top_119 - top_99
let step3 = top_139 - top_119
let step2 = top_159 - top_139
let step1 = top_179 - top_159
let step0 = top_199 - top_179

* ---- weights in units of one 511th of the switched array ----------------

* One side's b0 step is one LSB of the differential converter.
let unit = (step8 + step7 + step6 + step5 + step4 + step3 + step2 + step1 + step0) / 511
let error8 = step8 / unit - 256
let error7 = step7 / unit - 128
let error6 = step6 / unit - 64
let error5 = step5 / unit - 32
let error4 = step4 / unit - 16
let error3 = step3 / unit - 8
let error2 = step2 / unit - 4
let error1 = step1 / unit - 2
let error0 = step0 / unit - 1
let worst = max(abs(error8), abs(error7))
let worst = max(worst, abs(error6))
let worst = max(worst, abs(error5))
let worst = max(worst, abs(error4))
let worst = max(worst, abs(error3))
let worst = max(worst, abs(error2))
let worst = max(worst, abs(error1))
let worst = max(worst, abs(error0))
let unit_mv = unit * 1e3
echo "unit_step_mv = $&unit_mv"
echo "weight_error_b8_lsb = $&error8"
echo "weight_error_b7_lsb = $&error7"
echo "weight_error_b6_lsb = $&error6"
echo "weight_error_b5_lsb = $&error5"
echo "weight_error_b4_lsb = $&error4"
echo "weight_error_b3_lsb = $&error3"
echo "weight_error_b2_lsb = $&error2"
echo "weight_error_b1_lsb = $&error1"
echo "weight_error_b0_lsb = $&error0"
echo "bit_weight_error_lsb = $&worst"
.endc

.end
