.. list-table:: Model and extracted transistor netlist (clean-clone CI run at commit 3236d32 on eight cores, then make va-report in its build)
   :header-rows: 1

   * - Corner
     - Zt (ohm), model
     - Zt (ohm), transistors
     - -3 dB (MHz), model
     - -3 dB (MHz), transistors
     - peaking (dB), model
     - peaking (dB), transistors
     - noise (nA), model
     - noise (nA), transistors
   * - tt
     - 3871.5
     - 3871.5
     - 970.6
     - 970.8
     - 0.162
     - 0.165
     - 103.55
     - 103.86
   * - ss_hot (least bandwidth)
     - 4206.8
     - 4206.8
     - 787.5
     - 787.6
     - 0.001
     - 0.001
     - 119.71
     - 120.18
   * - ss_cold (most peaking)
     - 4187.2
     - 4187.2
     - 828.8
     - 828.9
     - 0.327
     - 0.330
     - 97.34
     - 97.73
   * - ff_cold
     - 3506.0
     - 3506.1
     - 1122.7
     - 1122.9
     - 0.302
     - 0.306
     - 92.85
     - 93.07
   * - ff_hot
     - 3527.4
     - 3527.4
     - 1057.5
     - 1057.7
     - 0.010
     - 0.011
     - 117.90
     - 118.21
   * - ss_lowr_hot
     - 3379.3
     - 3379.3
     - 893.5
     - 893.7
     - 0.000
     - 0.000
     - 124.30
     - 124.75
   * - ff_hot_low
     - 3454.1
     - 3454.1
     - 966.0
     - 966.2
     - 0.000
     - 0.000
     - 120.45
     - 120.79
