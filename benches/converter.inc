* ======================================================================
* converter.inc  Whole-converter testbench harness
* ======================================================================
* Each deck that includes this sets tclk, mode_level and t_release, and
* drives the nodes avdd_s (AVDD before its 1 ohm), vinp_s and vinn_s.

.include ../spice/bentar.spice

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------

.include supplies.inc

* ----------------------------------------------------------------------
* Converter and its pins
* ----------------------------------------------------------------------

.include converter_pins.inc
