.. list-table:: Model and extracted transistor netlist (make va-report at commit ce1bfa7, in a build of that commit on this machine)
   :header-rows: 1

   * - Corner
     - Load (fF)
     - Zt (ohm), model
     - Zt (ohm), transistors
     - -3 dB (MHz), model
     - -3 dB (MHz), transistors
     - peaking (dB), model
     - peaking (dB), transistors
     - noise (nA), model
     - noise (nA), transistors
   * - tt
     - 50
     - 3871.5
     - 3871.5
     - 969.7
     - 970.8
     - 0.162
     - 0.165
     - 103.55
     - 103.86
   * - tt
     - 200
     - 3871.5
     - 3871.5
     - 819.5
     - 820.9
     - 1.024
     - 1.036
     - 103.91
     - 104.22
   * - ss_hot (least bandwidth)
     - 50
     - 4206.8
     - 4206.8
     - 786.7
     - 787.6
     - 0.001
     - 0.001
     - 119.71
     - 120.18
   * - ss_hot
     - 200
     - 4206.8
     - 4206.8
     - 693.4
     - 694.7
     - 0.547
     - 0.555
     - 120.37
     - 120.86
   * - ss_cold (most peaking)
     - 50
     - 4187.2
     - 4187.2
     - 828.0
     - 828.9
     - 0.327
     - 0.330
     - 97.35
     - 97.73
   * - ss_cold (least bandwidth)
     - 200
     - 4187.2
     - 4187.2
     - 685.4
     - 686.4
     - 1.217
     - 1.229
     - 98.24
     - 98.64
   * - ff_cold
     - 50
     - 3506.0
     - 3506.1
     - 1121.8
     - 1122.9
     - 0.302
     - 0.306
     - 92.85
     - 93.07
   * - ff_cold (most peaking)
     - 200
     - 3506.1
     - 3506.1
     - 932.9
     - 934.5
     - 1.260
     - 1.276
     - 92.95
     - 93.17
   * - ff_hot
     - 50
     - 3527.4
     - 3527.4
     - 1056.2
     - 1057.7
     - 0.010
     - 0.011
     - 117.91
     - 118.21
   * - ff_hot
     - 200
     - 3527.4
     - 3527.4
     - 923.7
     - 925.8
     - 0.674
     - 0.685
     - 117.96
     - 118.27
   * - ss_lowr_hot
     - 50
     - 3379.3
     - 3379.3
     - 892.5
     - 893.7
     - 0.000
     - 0.000
     - 124.31
     - 124.75
   * - ss_lowr_hot
     - 200
     - 3379.3
     - 3379.3
     - 797.7
     - 799.5
     - 0.401
     - 0.408
     - 124.58
     - 125.03
   * - ff_hot_low
     - 50
     - 3454.1
     - 3454.1
     - 964.9
     - 966.2
     - 0.000
     - 0.000
     - 120.46
     - 120.79
   * - ff_hot_low
     - 200
     - 3454.1
     - 3454.1
     - 858.0
     - 860.0
     - 0.485
     - 0.494
     - 120.61
     - 120.94
