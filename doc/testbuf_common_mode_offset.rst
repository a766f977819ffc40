Test buffer offset moving with the input
========================================

With an lvt mirror of 10/1 and an output driver of 80/1 at 200 uA, the buffer's offset changed
from 7.1 mV to 4.2 mV as the input moved from 0.3 V to 0.9 V (buffer_dc, ss_cold, schematic).
This is an incremental gain error of 0.4 % to 1.1 %. The mirror and the driver ran at different
current densities, so the two pair drains sat 0.11 V apart, and the pair's short channel turned
that into a current difference that changed with the input.

The mirror was set to 4/1 and the driver to 2 x 80/1, exactly 40 times the mirror density at
40 times its current. The error fell to 0.044 % over 0.4 V to 0.8 V and the offset at vcm to
0.45 mV.
