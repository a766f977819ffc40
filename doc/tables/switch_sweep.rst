Switch on-resistance sweep
==========================

Schematic, made by ``make switch-sweep`` (bench switch_sweep, signal level 0.25 V to 0.95 V,
worst point of the sweep). The ss, 125 C run is ss_cold with the temperature moved to 125 C.

================= ======== ======== ======== ======== ======== ======== ======== ======== =======
run               ron_kohm ron_c_ns k1_kohm  k4_kohm  k5_kohm  k6_kohm  k2_kohm  k2_c_ns  unit_ff
================= ======== ======== ======== ======== ======== ======== ======== ======== =======
tt                0.8726   0.2455   0.4228   0.4228   0.1596   0.1596   0.8726   0.09257  53.05   
ss, 1.62 V, -40 C 5.745    1.632    2.711    2.711    0.9172   0.9172   5.745    0.7049   61.35   
ss, 1.62 V, 125 C 2.893    0.841    1.384    1.384    0.4727   0.4727   2.893    0.3549   61.35   
================= ======== ======== ======== ======== ======== ======== ======== ======== =======
