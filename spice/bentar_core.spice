* ======================================================================
* bentar_core.spice  Analog core: switches, arrays, drivers, comparator
* ======================================================================

.include sample_switch.spice
.include cdac_array.spice
.include cdac_drivers.spice
.include comparator.spice

.subckt bentar_core vinp vinn smp clk quiet
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmpp cmpn avdd vref avss

* ----------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------

xswitchp  vinp topp smp avdd avss                                       sample_switch
xarrayp   topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref avss            cdac_array
xdriversp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+         bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref avss                 cdac_drivers

* ----------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------

xswitchn  vinn topn smp avdd avss                                       sample_switch
xarrayn   topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref avss            cdac_array
xdriversn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+         bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref avss                 cdac_drivers

* ----------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------

xcomparator topp topn clk quiet cmpp cmpn avdd avss                     comparator

.ends bentar_core
