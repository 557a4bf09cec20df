# ============================================================================
# gintrig_pad_sizes.tcl   diode stripe sizes of the pad cell
# ============================================================================

# Stripe width and length in um. The narrowest stripe the generator draws
# gives the least capacitance for a given r_diode, and each count leaves
# about 0.1 V on its row at ss_cold (design note 49); the schematic's
# vector instances hold the same counts.

# upper diode, p+ in n-well from PAD to VDD
set upper_width    0.45
set upper_length   40
set upper_stripes  28

# lower diode, n+ in p-well from VSS to PAD
set lower_width    0.45
set lower_length   40
set lower_stripes  34
