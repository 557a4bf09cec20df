.. ============================================================================
.. pad_capacitance_1.rst   first attempt at the pad capacitance row
.. ============================================================================

pad_capacitance, attempt 1
==========================

The diodes were drawn at the sizes that the pad sizing sweep (design note
49) gave with some margin on pad_pd_1a and pad_ns_1a: 25 upper and 33 lower
stripes of 0.45 x 40 um. The metal was the first plan, as over the BFET
arrays: full-length metal1 on every stripe and tap, metal2 bands at a 2.5 um
pitch, 2.4 um metal3 straps at a 3 um pitch, and whole metal4 plates under
the metal5 pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - pad_capacitance, tt, PAD at 0.9 V
     - 2.364 pF (limit 1.0 pF)
     - ``signoff sim signoff/gintrig.toml pad_capacitance --corner tt``, extracted cell
   * - pad_pd_1a, ss_cold
     - 1.927 V (limit 2.0 V)
     - ``signoff sim signoff/gintrig.toml pad_pd_1a --corner ss_cold``, extracted cell
   * - pad_ns_1a, ss_cold
     - 1.889 V (limit 2.0 V)
     - ``signoff sim signoff/gintrig.toml pad_ns_1a --corner ss_cold``, extracted cell
   * - r_diode, upper and lower
     - 0.511 and 0.921 ohm
     - ``python3 tools/r_diode.py`` on the drawn cell

The junctions take about 1.07 pF of this (the sweep's shares of 25 upper
and 31 to 44 lower stripes) and the wiring about 1.3 pF. Magic's extraction
gave 0.53 pF from PAD to VDD and 0.72 pF from PAD to VSS for the first
drawing at 24 and 32 stripes, most of it as edge capacitance between the
full-length li and metal1 of neighbouring stripes and taps. The row was
missed by 1.36 pF.
