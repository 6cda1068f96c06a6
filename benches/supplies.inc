* ======================================================================
* supplies.inc  Bench supplies and reference behind their impedances
* ======================================================================
* The including deck drives avdd_s, AVDD ahead of its 1 ohm.

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------

ravdd  avdd_s avdd   1
vdvdd  dvdd_s 0      {dvdd}
rdvdd  dvdd_s dvdd   1
vvref  vref_s 0      {vref}
rvref  vref_s vref_l 20
lvref  vref_l vref   1n
