Switch on-resistance sweep
==========================

Schematic, made by ``make switch-sweep`` (bench switch_sweep, signal level 0.25 V to 0.95 V,
worst point of the sweep). The ss, 125 C run is ss_cold with the temperature moved to 125 C.

================= ======== ======== ======== ======== ======== ======== =======
run               ron_kohm ron_c_ns k1_kohm  k4_kohm  k5_kohm  k6_kohm  unit_ff
================= ======== ======== ======== ======== ======== ======== =======
tt                0.4228   0.2455   0.4228   0.4228   0.1596   0.1596   53.05   
ss, 1.62 V, -40 C 2.711    1.632    2.711    2.711    0.9172   0.9172   61.35   
ss, 1.62 V, 125 C 1.384    0.841    1.384    1.384    0.4727   0.4727   61.35   
================= ======== ======== ======== ======== ======== ======== =======
