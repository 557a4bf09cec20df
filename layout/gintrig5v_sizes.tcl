# ============================================================================
# gintrig5v_sizes.tcl   sizes that the Gintrig5v core and macro scripts share
# ============================================================================

# Driver pull-down, kept apart for the HBM-tail window of the driver NMOS:
# the release at ff_hot bounds it from above in L and the 4 kV tail from
# below (design notes 42 and 43).
set driver_nmos_width  0.42
set driver_nmos_length 1.5
