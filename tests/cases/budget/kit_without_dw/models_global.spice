* ======================================================================
* models_global.spice  MIM matching line in the kit's format
* ======================================================================
*          vary sw_cap_mim_ca            dist=gauss   std=2.7*process_mc_factor       percent=yes
.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data
