.. ============================================================================
.. pad_capacitance_3.rst   third attempt at the pad capacitance row
.. ============================================================================

pad_capacitance, attempt 3
==========================

The metal of attempt 2 was kept, at 25 upper and 33 lower stripes, and the
full-length mcon along every tap was cut to the stretches under the tap
net's metal2 bands (1.6 um in every 5 um), so that the tap metal1 is only
the band stubs that bfet_bands already draws. This takes out most of the
edge capacitance between the tap metal1 and the stripes' metal1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - pad_capacitance, tt, PAD at 0.9 V
     - 1.925 pF (limit 1.0 pF)
     - ``signoff sim signoff/gintrig.toml pad_capacitance --corner tt``, extracted cell
   * - r_diode, upper and lower
     - 0.670 and 0.968 ohm
     - ``python3 tools/r_diode.py`` on the drawn cell

The tap li now carries the tap current up to 1.7 um to each stub. By hand
that is about 21 ohm for each 3.4 um stretch of a 0.17 um li strip, or about
0.10 ohm over the 26 tap strips of the upper diode and 0.08 ohm over the 34
of the lower one. tools/r_diode.py gave 0.097 ohm for the upper li and only
0.0002 ohm for the lower, because it solves each merged li comb as one line
along its long axis, so its lower figure here is too low by about
0.08 ohm. With the added resistance pad_pd_1a would read about 2.08 V and
pad_ns_1a about 2.0 V at ss_cold (attempt 1's runs plus the added
resistance; not simulated), so both rows would be missed. Restoring them
needs about seven more upper and four more lower stripes, about 0.3 pF of
junction and wiring, which is more than the 0.27 pF that the cut saved.
This attempt gave the lowest capacitance, 1.925 pF, and the row was missed
by 0.93 pF. It was not kept.
