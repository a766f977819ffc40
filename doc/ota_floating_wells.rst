OTA guard rings left unconnected
================================

In the second extraction of the drawn OTA the three guard rings were nets of their own. The
bias PMOS sources were split into one net a row, and the pair's n-well was not on the tail
(Magic extraction of build/layout/ota.gds, flattened).

Cause. The kit's guard_ring procedure draws only the tap diffusion and li when no via options
are given. The via1 that each ring net's m2 track drops onto its ring found no m1 there.

Fix. The rings are drawn with ``viagl`` and ``viagr`` at 100 %, which put mcon and m1 on both
vertical sides, where every track crosses its ring. Via options on all four sides were tried
first and failed DRC at the corners (mcon spacing 0.19 um, m1 width 0.14 um), because the
side strips overlap there.
