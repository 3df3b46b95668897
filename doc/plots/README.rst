.. =============================================================================
.. doc/plots/README.rst  Note on the generated plots of the datasheet
.. =============================================================================

The pictures in this folder are generated and are not edited by hand.
``python -m ribstrand.views.plots``, the command of ``make plots``, wrote them from the runs
of ``make plot-runs`` on cgm_bias extracted with wiring resistance and capacitance. The
cgm_bias datasheet, section 3, names each run and its command as it was run. The pictures are
the following.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - supply.png
     - each output against VDD at tt and -40, 27 and 125 C
   * - compliance.png
     - each output against its own voltage at tt and -40, 27 and 125 C
   * - gm_rs.png
     - gm Rs of MN1 over the seven corners and three temperatures
   * - startup.png
     - the outputs after a 1 us ramp of VDD at ff_wcs and 125 C
   * - wake.png
     - the held nets over 1000 us of power-down and the outputs after the release, at ss_wcs
       and 125 C
   * - mc.png
     - a histogram of each output over 300 mismatch samples at tt and 27 C
   * - layout.png
     - the built cgm_bias, drawn by KLayout
