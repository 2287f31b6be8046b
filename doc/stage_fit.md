# Stage fit

Each rect_stage is described by the square-wave approximation of the reference article "Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power Applications" (Section II), I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1]. V_A is the differential drive amplitude at the devices (the fundamental of the voltage between the two drains, behind the coupling capacitors) and V_D the stage's output voltage.

A chain of n stages runs each stage at V_D = V_rail/n, so the stage is fitted once for each count, over the grid points at the stage voltages 1.2/n, 1.45/n and 1.7/n V where a chain carries 0.5 to 60 uA. That is where a count holds the rail or loses it against the microcontroller's load. Above that the clamp takes the surplus, and below it the count cannot hold.

| count | k | eta | I_ST | points | rms error | worst error |
|---|---|---|---|---|---|---|
| 4 | 3.908 | 10.16 | 953.3 pA | 18 | 15% | 20% |
| 3 | 3.189 | 8.12 | 1.124 nA | 18 | 19% | 32% |
| 2 | 1.694 | 4.44 | 19.37 nA | 17 | 23% | 42% |
| 1 | 0.924 | 6.66 | 11.05 uA | 11 | 60% | 87% |

## What the values mean

In the article's analysis, k is the amplitude of the square wave that delivers the sine's power, so it lies a little below 1, and eta is the subthreshold slope factor, 1.2 to 1.6 for these devices. The fitted values are far from that. The stage's devices are driven above threshold over most of the range that the chain uses, so the current grows more slowly than an exponential with the drive, and it falls almost linearly with the stage voltage, as from a source with an internal resistance. The form can follow that only with a large eta, which makes the exponent shallow in V_D, and a large k, which restores its slope in V_A. The form is kept, with the parameters that the article names, and its values are local to each count. Do not read k and eta as device properties.

Count 1 fits worst. Its stages sit at 1.2 to 1.7 V, and a stage's open-circuit voltage there lies about 0.3 V above a line through the origin in V_A, which the form cannot give, because its open-circuit voltage is k V_A. The fit then trades the points of one stage voltage against another. At some corners it runs to its linear limit (k and eta both very large, with the current almost independent of V_D), which the model bench prints as it is. The model's count 1 is therefore the least reliable of the four, and a count-1 figure of the model should be read with that in mind.

The same runs give each stage's input conductance. Its in-phase RF current is close to a fixed multiple of its output current (about 1.85 to 1.95 at tt for counts 2 to 4), in line with the article's input-power relation, so the model takes the conductance from the fitted current and that ratio rather than from the coarse table.

## Grid

Each point is a transient of 188 cycles at 915 MHz, with the drive from ideal sources at the stage's pins, bot and vss at 0 V and top held at V_D. The current is averaged over the last 24 cycles, and the window before it must agree within 1% of the larger of the current and 3 uA. A point that has not settled is left out of the fits. The same window gives the stage's input conductance and capacitance, which the model uses to find the drive from the source. A coarse grid comes first, and up to 3 more runs place 5 points across the fit window at each stage voltage that has fewer than three.

| V_pin (V) | V_D (V) | V_A (V) | current (uA) | G (uS) | C (fF) |
|---|---|---|---|---|---|
| 0.4 | 0.3 | 0.385 | 0.03183 | 0.07939 | 18.5 |
| 0.4 | 0.362 | 0.385 | 0.02559 | -0.1815 | 18.5 |
| 0.4 | 0.4 | 0.385 | 0.01946 | -0.3902 | 18.4 |
| 0.4 | 0.425 | 0.385 | 0.01497 | -0.5103 | 18.3 |
| 0.4 | 0.483 | 0.385 | 0.003262 | -0.7049 | 18.1 |
| 0.4 | 0.567 | 0.385 | 0.04439 | -0.9439 | 18.2 |
| 0.55 | 0.3 | 0.529 | 0.2961 | 0.7072 | 19 |
| 0.55 | 0.362 | 0.529 | 0.2376 | 0.3477 | 18.8 |
| 0.55 | 0.4 | 0.529 | 0.1959 | 0.1521 | 18.6 |
| 0.55 | 0.425 | 0.529 | 0.1682 | 0.03396 | 18.5 |
| 0.55 | 0.483 | 0.530 | 0.1115 | -0.1338 | 18.2 |
| 0.7 | 0.3 | 0.672 | 3.495 | 9.334 | 20 |
| 0.7 | 0.362 | 0.672 | 2.703 | 7.266 | 19.7 |
| 0.7 | 0.4 | 0.672 | 2.266 | 6.137 | 19.5 |
| 0.7 | 0.425 | 0.673 | 1.999 | 5.445 | 19.3 |
| 0.7 | 0.483 | 0.673 | 1.458 | 4.054 | 19 |
| 0.7 | 0.567 | 0.674 | 0.7912 | 2.353 | 18.7 |
| 0.7 | 0.6 | 0.674 | 0.4501 | 1.491 | 18.6 |
| 0.85 | 0.3 | 0.813 | 29.96 | 64.6 | 21.6 |
| 0.85 | 0.362 | 0.814 | 25.42 | 54.99 | 21.2 |
| 0.85 | 0.4 | 0.814 | 22.73 | 49.31 | 21 |
| 0.85 | 0.425 | 0.814 | 20.98 | 45.61 | 20.8 |
| 0.85 | 0.483 | 0.815 | 17.11 | 37.43 | 20.4 |
| 0.85 | 0.567 | 0.816 | 12.22 | 27.12 | 19.9 |
| 0.85 | 0.6 | 0.816 | 10.46 | 23.4 | 19.8 |
| 0.85 | 0.725 | 0.817 | 3.045 | 8.004 | 19.5 |
| 1 | 0.3 | 0.951 | 101 | 181.4 | 25.1 |
| 1 | 0.362 | 0.952 | 92.14 | 165.9 | 24.4 |
| 1 | 0.4 | 0.953 | 86.62 | 156.3 | 24 |
| 1 | 0.425 | 0.954 | 82.89 | 149.8 | 23.7 |
| 1 | 0.483 | 0.955 | 74.14 | 134.5 | 23 |
| 1 | 0.567 | 0.956 | 61.6 | 112.5 | 22.2 |
| 1 | 0.6 | 0.956 | 56.53 | 103.6 | 21.9 |
| 1 | 0.725 | 0.958 | 35.53 | 66.85 | 20.9 |
| 1 | 0.85 | 0.958 | 7.075 | 17.92 | 20.6 |
| 1.2 | 0.3 | 1.127 | 251.6 | 365.1 | 34.4 |
| 1.2 | 0.362 | 1.129 | 239.5 | 348.6 | 33.2 |
| 1.2 | 0.4 | 1.130 | 231.8 | 338 | 32.4 |
| 1.2 | 0.425 | 1.131 | 226.4 | 330.5 | 31.9 |
| 1.2 | 0.483 | 1.133 | 212.9 | 311.9 | 30.7 |
| 1.2 | 0.567 | 1.136 | 191.4 | 281.9 | 29 |
| 1.2 | 0.6 | 1.137 | 181.9 | 268.7 | 28.3 |
| 1.2 | 0.725 | 1.141 | 141.2 | 211.6 | 25.8 |
| 1.2 | 0.85 | 1.144 | 89.84 | 139.9 | 23.7 |
| 1.45 | 0.3 | 1.334 | 486.6 | 562.3 | 50 |
| 1.45 | 0.362 | 1.337 | 471.2 | 546.3 | 48.3 |
| 1.45 | 0.4 | 1.339 | 461.6 | 536.2 | 47.3 |
| 1.45 | 0.425 | 1.340 | 454.9 | 529.2 | 46.6 |
| 1.45 | 0.483 | 1.343 | 438.4 | 511.8 | 45 |
| 1.45 | 0.567 | 1.348 | 411.5 | 483 | 42.5 |
| 1.45 | 0.6 | 1.350 | 399.2 | 469.9 | 41.5 |
| 1.45 | 0.725 | 1.357 | 344.1 | 410.3 | 37.2 |
| 1.45 | 0.85 | 1.364 | 273.6 | 333.5 | 32.8 |
| 1.75 | 0.3 | 1.570 | 800.1 | 735.1 | 69.7 |
| 1.75 | 0.362 | 1.574 | 779.2 | 718.7 | 67.5 |
| 1.75 | 0.4 | 1.577 | 766.7 | 708.8 | 66.2 |
| 1.75 | 0.425 | 1.579 | 758.3 | 702.2 | 65.3 |
| 1.75 | 0.483 | 1.583 | 738.4 | 686.3 | 63.3 |
| 1.75 | 0.567 | 1.589 | 708.1 | 662 | 60.5 |
| 1.75 | 0.6 | 1.591 | 695 | 651.3 | 59.3 |
| 1.75 | 0.725 | 1.601 | 636.9 | 604 | 54.4 |
| 1.75 | 0.85 | 1.612 | 559.4 | 540.1 | 48.8 |
| 1.75 | 1.2 | 1.640 | 218.2 | 256.7 | 33.1 |
| 2.1 | 0.3 | 1.826 | 1203 | 882.8 | 92.8 |
| 2.1 | 0.362 | 1.835 | 1169 | 861.9 | 89.1 |
| 2.1 | 0.4 | 1.840 | 1150 | 850.8 | 87.2 |
| 2.1 | 0.425 | 1.843 | 1138 | 843.9 | 86.1 |
| 2.1 | 0.483 | 1.849 | 1112 | 828.2 | 83.6 |
| 2.1 | 0.567 | 1.857 | 1075 | 805.6 | 80.2 |
| 2.1 | 0.6 | 1.860 | 1060 | 796.3 | 78.9 |
| 2.1 | 0.725 | 1.872 | 999.8 | 759.3 | 73.8 |
| 2.1 | 0.85 | 1.885 | 924.7 | 712.9 | 68.2 |
| 2.1 | 1.2 | 1.926 | 575.4 | 491.3 | 48.9 |
| 2.1 | 1.45 | 1.948 | 198.8 | 249.4 | 37.8 |
| 2.5 | 0.3 | 2.075 | 1755 | 1026 | 125 |
| 2.5 | 0.362 | 2.094 | 1701 | 1004 | 119 |
| 2.5 | 0.4 | 2.105 | 1669 | 989.7 | 115 |
| 2.5 | 0.425 | 2.112 | 1647 | 980.1 | 113 |
| 2.5 | 0.483 | 2.127 | 1597 | 957.6 | 108 |
| 2.5 | 0.567 | 2.146 | 1531 | 926.5 | 102 |
| 2.5 | 0.6 | 2.152 | 1507 | 915.1 | 99.6 |
| 2.5 | 0.725 | 2.170 | 1430 | 878.7 | 93.3 |
| 2.5 | 0.85 | 2.185 | 1352 | 842 | 87.7 |
| 2.5 | 1.2 | 2.234 | 1019 | 681.9 | 68.6 |
| 2.5 | 1.45 | 2.269 | 641.7 | 493.5 | 53.8 |
| 2.5 | 1.7 | 2.291 | 168.8 | 253.8 | 43.4 |
| 2.9 | 0.3 | 2.296 | 2345 | 1121 | 155 |
| 2.9 | 0.362 | 2.320 | 2285 | 1104 | 148 |
| 2.9 | 0.4 | 2.335 | 2248 | 1093 | 144 |
| 2.9 | 0.425 | 2.344 | 2223 | 1086 | 142 |
| 2.9 | 0.483 | 2.366 | 2164 | 1067 | 136 |
| 2.9 | 0.567 | 2.396 | 2078 | 1038 | 128 |
| 2.9 | 0.6 | 2.407 | 2043 | 1026 | 125 |
| 2.9 | 0.725 | 2.445 | 1914 | 979 | 114 |
| 2.9 | 0.85 | 2.475 | 1798 | 934.1 | 105 |
| 2.9 | 1.2 | 2.533 | 1469 | 808.7 | 86 |
| 2.9 | 1.45 | 2.576 | 1104 | 664.2 | 70.6 |
| 2.9 | 1.7 | 2.611 | 636.8 | 472.4 | 56.8 |
| 0.56 | 0.3 | 0.538 | 0.3402 | 0.8338 | 19 |
| 0.648 | 0.3 | 0.622 | 1.378 | 3.899 | 19.5 |
| 0.736 | 0.3 | 0.706 | 6.516 | 16.45 | 20.3 |
| 0.825 | 0.3 | 0.790 | 22.6 | 50.37 | 21.3 |
| 0.913 | 0.3 | 0.872 | 54.52 | 108.5 | 22.8 |
| 0.566 | 0.362 | 0.544 | 0.2979 | 0.5387 | 18.8 |
| 0.656 | 0.362 | 0.631 | 1.234 | 3.459 | 19.3 |
| 0.747 | 0.362 | 0.716 | 6.081 | 15.21 | 20.1 |
| 0.837 | 0.362 | 0.802 | 21.93 | 48.25 | 21 |
| 0.928 | 0.362 | 0.886 | 54.26 | 106.4 | 22.5 |
| 0.572 | 0.4 | 0.550 | 0.2685 | 0.4082 | 18.7 |
| 0.663 | 0.4 | 0.638 | 1.165 | 3.271 | 19.2 |
| 0.755 | 0.4 | 0.724 | 5.902 | 14.65 | 20 |
| 0.846 | 0.4 | 0.810 | 21.71 | 47.34 | 20.9 |
| 0.938 | 0.4 | 0.896 | 54.35 | 105.6 | 22.4 |
| 0.577 | 0.425 | 0.555 | 0.25 | 0.3457 | 18.6 |
| 0.669 | 0.425 | 0.643 | 1.133 | 3.197 | 19.1 |
| 0.761 | 0.425 | 0.730 | 5.833 | 14.4 | 19.9 |
| 0.853 | 0.425 | 0.817 | 21.68 | 46.95 | 20.8 |
| 0.945 | 0.425 | 0.903 | 54.55 | 105.2 | 22.3 |
| 0.593 | 0.483 | 0.571 | 0.2088 | 0.2999 | 18.4 |
| 0.686 | 0.483 | 0.659 | 1.113 | 3.16 | 18.9 |
| 0.778 | 0.483 | 0.747 | 5.893 | 14.33 | 19.7 |
| 0.87 | 0.483 | 0.834 | 22.08 | 46.98 | 20.7 |
| 0.963 | 0.483 | 0.920 | 55.61 | 105.4 | 22.2 |
| 0.637 | 0.567 | 0.614 | 0.0879 | 0.2678 | 18.4 |
| 0.727 | 0.567 | 0.699 | 1.416 | 3.915 | 18.9 |
| 0.816 | 0.567 | 0.784 | 7.286 | 17.03 | 19.6 |
| 0.906 | 0.567 | 0.868 | 25.04 | 51.41 | 20.6 |
| 0.995 | 0.567 | 0.951 | 59.27 | 108.8 | 22.1 |
| 0.701 | 0.6 | 0.674 | 0.4628 | 1.525 | 18.6 |
| 0.777 | 0.6 | 0.747 | 2.994 | 7.615 | 19.2 |
| 0.853 | 0.6 | 0.819 | 10.96 | 24.41 | 19.8 |
| 0.929 | 0.6 | 0.891 | 29.03 | 58.09 | 20.7 |
| 1.01 | 0.6 | 0.962 | 59.11 | 107.6 | 22 |
| 0.842 | 0.725 | 0.809 | 2.373 | 6.551 | 19.4 |
| 0.91 | 0.725 | 0.874 | 11.36 | 24.69 | 19.9 |
| 0.978 | 0.725 | 0.938 | 28.3 | 54.86 | 20.6 |
| 1.05 | 0.725 | 1.001 | 54 | 95.77 | 21.7 |
| 0.991 | 0.85 | 0.950 | 5.067 | 14.27 | 20.5 |
| 1.04 | 0.85 | 0.993 | 17 | 35.14 | 20.9 |
| 1.08 | 0.85 | 1.035 | 32.71 | 60.34 | 21.5 |
| 1.13 | 0.85 | 1.078 | 52.1 | 89.09 | 22.2 |
| 1.5 | 1.2 | 1.423 | 9.022 | 56.63 | 26 |
| 1.52 | 1.2 | 1.439 | 22.38 | 71.69 | 26.3 |
| 1.54 | 1.2 | 1.455 | 36.1 | 86.75 | 26.7 |
| 1.56 | 1.2 | 1.472 | 50.18 | 101.8 | 27.1 |
| 1.91 | 1.45 | 1.788 | 6.612 | 103.6 | 32.2 |
| 1.93 | 1.45 | 1.801 | 21.55 | 116.1 | 32.6 |
| 1.94 | 1.45 | 1.814 | 36.61 | 128.6 | 32.9 |
| 1.96 | 1.45 | 1.827 | 51.81 | 140.9 | 33.3 |
| 2.37 | 1.7 | 2.186 | 25.58 | 168.5 | 39.9 |
| 2.39 | 1.7 | 2.198 | 40.8 | 178 | 40.3 |
| 2.4 | 1.7 | 2.209 | 56.06 | 187.5 | 40.6 |

Points where the stage delivers no current (its open-circuit voltage lies below V_D) and points that had not settled are left out of the table.

## Run

This page was written by `make fit` from an ngspice-45 run at the tt corner (27 C), with the PDK and the netlist build/sim/model_tt/spec/model/tt/cells.spice (SHA-256 3f80972e4b80) as the sign-off gives them to the model bench. The deck and its log are in build/sim/model_tt/spec/model/tt.
