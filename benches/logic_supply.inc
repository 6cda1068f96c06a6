* ======================================================================
* logic_supply.inc  DVDD follows the corner's supply
* ======================================================================

* The crossing runs give dvdd as a corner parameter of their own. This
* default must not be included there, as a later .param wins.
.param dvdd = {vdd}
