* ======================================================================
* comparator.inc  Comparator testbench harness
* ======================================================================
* The including deck sets qmode (0 fast, 1 quiet), drives clk_s and
* connects its inputs to inp and inn.

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

vavdd  avdd_s  0 {vdd}
.include supplies.inc
vhalf  halfvdd 0 {vdd/2}

* ----------------------------------------------------------------------
* Clock and mode through kit buffers
* ----------------------------------------------------------------------

rclk   clk_s  clk_b 50
xbclk  clk_b  0 0 dvdd dvdd clk   sky130_fd_sc_hd__buf_2
vmode  mode_s 0 {qmode*dvdd}
xbmode mode_s 0 0 dvdd dvdd quiet sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Comparator and logic load
* ----------------------------------------------------------------------

xdut inp  inn clk quiet outp outn avdd 0 comparator
xlp  outp 0 0 dvdd dvdd loadp sky130_fd_sc_hd__buf_2
xln  outn 0 0 dvdd dvdd loadn sky130_fd_sc_hd__buf_2
