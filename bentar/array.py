# ======================================================================
# array.py  Unit capacitor of the drawn array
# ======================================================================
"""The unit side that the array netlist, the layout script and the budget share."""

# One drawable step above the budget sweep's 1.50 um at ff_hot. Both the
# netlist and the layout read it here, so a larger unit is one edit.
UNIT_SIDE_UM = 1.55
