.. =============================================================================
.. doc/plots/README.rst  Folder of the datasheet's generated plots
.. =============================================================================

``python -m ribstrand.views.plots``, the command of ``make plots``, writes the datasheet's
plots into this folder from the runs of ``make plot-runs`` on cgm_bias extracted with wiring
resistance and capacitance. The command refuses a folder that does not exist, so this note
keeps it. No plot is committed here, since those runs have not been made on the cell in use,
and the cgm_bias datasheet, section 3, says so. The command writes the following pictures.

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
