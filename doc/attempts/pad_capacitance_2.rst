.. ============================================================================
.. pad_capacitance_2.rst   second attempt at the pad capacitance row
.. ============================================================================

pad_capacitance, attempt 2
==========================

The sizes of attempt 1 were kept (25 upper and 33 lower stripes of
0.45 x 40 um), and the upper metal was thinned where PAD faces the other
nets: the metal3 straps were drawn 1.2 um wide in place of 2.4 um, and the
whole metal4 plates were replaced by a metal4 strip over each strap along
the half of the cell that its own metal5 pin covers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - pad_capacitance, tt, PAD at 0.9 V
     - 2.191 pF (limit 1.0 pF)
     - ``signoff sim signoff/gintrig.toml pad_capacitance --corner tt``, extracted cell
   * - r_diode, upper and lower
     - 0.568 and 0.962 ohm
     - ``python3 tools/r_diode.py`` on the drawn cell

The wiring fell by 0.17 pF, and r_diode rose by 0.057 and 0.041 ohm, which
would take pad_pd_1a at ss_cold from 1.927 V to about 1.98 V (attempt 1's
run plus the added resistance; the pad benches were not run at these
values). The row was missed by 1.19 pF. This metal is the one drawn, with
the stripes raised to 28 and 34 to restore the margin on pad_pd_1a and
pad_ns_1a.
