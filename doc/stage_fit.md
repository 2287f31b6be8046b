# Stage fit

One rect_stage is fitted to the square-wave approximation of the reference article "Analysis and Design Methodology of RF Energy Harvesting Rectifier Circuit for Ultra-Low Power Applications" (Section II), I = (I_ST/2)[exp((k V_A - V_D)/(eta V_t)) - 1]. V_A is the differential drive amplitude and V_D the stage's output voltage.

| parameter | value |
|---|---|
| k | 4.7440 |
| eta | 9.7533 |
| I_ST | 39.5 pA |
| V_t | 25.865 mV (27 C) |
| residual (rms, relative) | 0.0702 |
| worst point error (of the largest current) | 0.0616 |

## Grid

Each point is a transient of 1080 cycles at 915 MHz, with the drive from ideal sources, bot and vss at 0 V and top held at V_D. The current is averaged over the last 40 cycles, and the window before it must agree within 1% (of at least 1% of the largest current).

| V_A (V) | V_D (V) | ngspice (uA) | fit (uA) |
|---|---|---|---|
| 0.4 | 0.1 | 0.0292 | 0.02454 |
| 0.4 | 0.2 | 0.02133 | 0.0165 |
| 0.4 | 0.3 | 0.01305 | 0.0111 |
| 0.4 | 0.4 | -0.003034 | 0.007458 |
| 0.55 | 0.1 | 0.3912 | 0.4124 |
| 0.55 | 0.2 | 0.2844 | 0.2774 |
| 0.55 | 0.3 | 0.1976 | 0.1866 |
| 0.55 | 0.4 | 0.1162 | 0.1255 |
| 0.7 | 0.1 | 6.523 | 6.925 |
| 0.7 | 0.2 | 4.91 | 4.658 |
| 0.7 | 0.3 | 3.376 | 3.134 |
| 0.7 | 0.4 | 2.06 | 2.108 |

Each point is held to 20% of its own current or of 1% of the largest current, whichever is larger, because the fit weights its points the same way. The fit is within that at every point. The fit and the simulation differ in sign at V_A 0.4 V with V_D 0.4 V, which lies near the stage's open-circuit voltage.

## Run

This page was written by `make fit` (model/stage_fit.py) from an ngspice-45 run at the tt corner, with the PDK loaded by `.lib` and the netlist build/xschem/rect_stage.spice (SHA-256 276b9a03f30d). The deck and its log are in build/fit/tt, and you regenerate the page with `make fit`.
