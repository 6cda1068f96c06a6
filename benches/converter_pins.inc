* ======================================================================
* converter_pins.inc  Converter instance with its clock, reset and loads
* ======================================================================
* The including deck sets tclk, mode_level and t_release, includes the
* converter top and the supplies, and drives vinp_s and vinn_s.

* ----------------------------------------------------------------------
* Clock, reset, mode
* ----------------------------------------------------------------------

vclk   clk_s  0 pulse(0 {dvdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk   clk_s  clk 50
vrst   rst_s  0 pwl(0 0 {t_release} 0 {t_release + 1n} {dvdd})
rrst   rst_s  rst_n 50
vmode  mode_s 0 {mode_level*dvdd}
rmode  mode_s mode 50

* ----------------------------------------------------------------------
* Inputs behind the source impedance
* ----------------------------------------------------------------------

rinp   vinp_s vinp 1k
rinn   vinn_s vinn 1k

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------

xdut vinp vinn vref avdd 0 dvdd 0 clk rst_n mode
+    data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid bentar

* Output register loads, one kit cell input each
xload9 data9 0 0 dvdd dvdd load9 sky130_fd_sc_hd__buf_2
xload8 data8 0 0 dvdd dvdd load8 sky130_fd_sc_hd__buf_2
xload7 data7 0 0 dvdd dvdd load7 sky130_fd_sc_hd__buf_2
xload6 data6 0 0 dvdd dvdd load6 sky130_fd_sc_hd__buf_2
xload5 data5 0 0 dvdd dvdd load5 sky130_fd_sc_hd__buf_2
xload4 data4 0 0 dvdd dvdd load4 sky130_fd_sc_hd__buf_2
xload3 data3 0 0 dvdd dvdd load3 sky130_fd_sc_hd__buf_2
xload2 data2 0 0 dvdd dvdd load2 sky130_fd_sc_hd__buf_2
xload1 data1 0 0 dvdd dvdd load1 sky130_fd_sc_hd__buf_2
xload0 data0 0 0 dvdd dvdd load0 sky130_fd_sc_hd__buf_2
xloadv valid 0 0 dvdd dvdd loadv sky130_fd_sc_hd__buf_2

* Output code as a voltage, for reading only
bcode code 0 v = 512*u(v(data9) - dvdd/2) + 256*u(v(data8) - dvdd/2)
+              + 128*u(v(data7) - dvdd/2) +  64*u(v(data6) - dvdd/2)
+              +  32*u(v(data5) - dvdd/2) +  16*u(v(data4) - dvdd/2)
+              +   8*u(v(data3) - dvdd/2) +   4*u(v(data2) - dvdd/2)
+              +   2*u(v(data1) - dvdd/2) +       u(v(data0) - dvdd/2)
