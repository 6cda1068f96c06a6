* ======================================================================
* bentar.spice  Converter top with the co-simulated conversion logic
* ======================================================================

.include bentar_core.spice

.subckt bentar vinp vinn vref avdd avss dvdd dvss clk rst_n mode
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* ----------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------

xcore vinp vinn smp cmp_clk quiet
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmpp cmpn avdd vref avss bentar_core

* ----------------------------------------------------------------------
* Conversion logic
* ----------------------------------------------------------------------

* Bridge delays are set to those of a small flip-flop and its input
* stage, where the defaults would add a nanosecond to every edge.
.model logic_input  adc_bridge (in_low = {0.5*dvdd} in_high = {0.5*dvdd}
+                               rise_delay = 50p fall_delay = 50p)
.model logic_output dac_bridge (out_low = 0 out_high = {dvdd}
+                               t_rise = 150p t_fall = 150p)
.model logic_core   d_cosim    (simulation = "$ROOT/build/cosim/sar_cosim.so")

* Comparator outputs into kit cells on DVDD
xbuf_cmpp cmpp dvss dvss dvdd dvdd cmpp_buf sky130_fd_sc_hd__buf_2
xbuf_cmpn cmpn dvss dvss dvdd dvdd cmpn_buf sky130_fd_sc_hd__buf_2

ainputs  [clk rst_n mode cmpp_buf cmpn_buf] [clk_d rst_n_d mode_d cmpp_d cmpn_d] logic_input
alogic   [clk_d rst_n_d mode_d cmpp_d cmpn_d]
+        [smp_d cmp_clk_d quiet_d
+         dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+         dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+         data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+         valid_d] logic_core
aoutputs [smp_d cmp_clk_d quiet_d
+         dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+         dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+         data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+         valid_d]
+        [smp_l cmp_clk_l quiet_l
+         dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+         dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+         data9_l data8_l data7_l data6_l data5_l data4_l data3_l data2_l data1_l data0_l
+         valid_l] logic_output

* ----------------------------------------------------------------------
* Output stage of the logic, kit cells on DVDD
* ----------------------------------------------------------------------

xbuf_smp     smp_l     dvss dvss dvdd dvdd smp     sky130_fd_sc_hd__buf_2
xbuf_cmp_clk cmp_clk_l dvss dvss dvdd dvdd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_quiet   quiet_l   dvss dvss dvdd dvdd quiet   sky130_fd_sc_hd__buf_2
xbuf_dp0 dp0_l dvss dvss dvdd dvdd dp0 sky130_fd_sc_hd__buf_2
xbuf_dp1 dp1_l dvss dvss dvdd dvdd dp1 sky130_fd_sc_hd__buf_2
xbuf_dp2 dp2_l dvss dvss dvdd dvdd dp2 sky130_fd_sc_hd__buf_2
xbuf_dp3 dp3_l dvss dvss dvdd dvdd dp3 sky130_fd_sc_hd__buf_2
xbuf_dp4 dp4_l dvss dvss dvdd dvdd dp4 sky130_fd_sc_hd__buf_2
xbuf_dp5 dp5_l dvss dvss dvdd dvdd dp5 sky130_fd_sc_hd__buf_2
xbuf_dp6 dp6_l dvss dvss dvdd dvdd dp6 sky130_fd_sc_hd__buf_2
xbuf_dp7 dp7_l dvss dvss dvdd dvdd dp7 sky130_fd_sc_hd__buf_2
xbuf_dp8 dp8_l dvss dvss dvdd dvdd dp8 sky130_fd_sc_hd__buf_2
xbuf_dn0 dn0_l dvss dvss dvdd dvdd dn0 sky130_fd_sc_hd__buf_2
xbuf_dn1 dn1_l dvss dvss dvdd dvdd dn1 sky130_fd_sc_hd__buf_2
xbuf_dn2 dn2_l dvss dvss dvdd dvdd dn2 sky130_fd_sc_hd__buf_2
xbuf_dn3 dn3_l dvss dvss dvdd dvdd dn3 sky130_fd_sc_hd__buf_2
xbuf_dn4 dn4_l dvss dvss dvdd dvdd dn4 sky130_fd_sc_hd__buf_2
xbuf_dn5 dn5_l dvss dvss dvdd dvdd dn5 sky130_fd_sc_hd__buf_2
xbuf_dn6 dn6_l dvss dvss dvdd dvdd dn6 sky130_fd_sc_hd__buf_2
xbuf_dn7 dn7_l dvss dvss dvdd dvdd dn7 sky130_fd_sc_hd__buf_2
xbuf_dn8 dn8_l dvss dvss dvdd dvdd dn8 sky130_fd_sc_hd__buf_2
xbuf_data0 data0_l dvss dvss dvdd dvdd data0 sky130_fd_sc_hd__buf_2
xbuf_data1 data1_l dvss dvss dvdd dvdd data1 sky130_fd_sc_hd__buf_2
xbuf_data2 data2_l dvss dvss dvdd dvdd data2 sky130_fd_sc_hd__buf_2
xbuf_data3 data3_l dvss dvss dvdd dvdd data3 sky130_fd_sc_hd__buf_2
xbuf_data4 data4_l dvss dvss dvdd dvdd data4 sky130_fd_sc_hd__buf_2
xbuf_data5 data5_l dvss dvss dvdd dvdd data5 sky130_fd_sc_hd__buf_2
xbuf_data6 data6_l dvss dvss dvdd dvdd data6 sky130_fd_sc_hd__buf_2
xbuf_data7 data7_l dvss dvss dvdd dvdd data7 sky130_fd_sc_hd__buf_2
xbuf_data8 data8_l dvss dvss dvdd dvdd data8 sky130_fd_sc_hd__buf_2
xbuf_data9 data9_l dvss dvss dvdd dvdd data9 sky130_fd_sc_hd__buf_2
xbuf_valid valid_l dvss dvss dvdd dvdd valid sky130_fd_sc_hd__buf_2

.ends bentar
