.. written by scripts/extraction_report.py from a signoff run's report.json

Extraction signed off per cell, clean-clone CI at commit a149159.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extraction
     - Wiring (fF)
     - Wire resistors
     - pex
   * - tia
     - klayout-pex 0.11.1 (KPEX/2.5D engine, RC)
     - 264.2
     - 794
     - pass
   * - tia_bias
     - klayout-pex 0.11.1 (KPEX/2.5D engine, RC)
     - 124.7
     - 318
     - pass
   * - tia_feedback
     - klayout-pex 0.11.1 (KPEX/2.5D engine, RC)
     - 36.46
     - 47
     - pass
   * - tia_input_pair
     - klayout-pex 0.11.1 (KPEX/2.5D engine, RC)
     - 22.06
     - 124
     - pass
   * - tia_load_mirror
     - klayout-pex 0.11.1 (KPEX/2.5D engine, RC)
     - 54.04
     - 260
     - pass
