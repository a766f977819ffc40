K6 raised by array wiring
=========================

Failure
-------

The first extracted network gave K6 = 0.74902 at tt and 0.75091 at ff_hot in the sc_ratio
bench, against at most 0.7494 (1 % above the bilinear 0.7420). The schematic gives 0.73684.

Cause
-----

In p1 the charge into x2 comes through cb and k6, and in p2 through cb alone. Any wiring
capacitance from the vout side (vout, left4, left6) to the x2 side (x2, right56) therefore
adds to K6 and to nothing else. In the first extraction it summed to about 26 fF (vout to
right56 12.4 fF, left6 to x2 7.8 fF, left4 to right56 4.2 fF, left4 to x2 2.1 fF), mostly
where metal4 stubs cross metal3 trunks of other nets in the channels. ff_hot is the worst
corner because its low MIM capacitance leaves the wiring a larger share.

Fix
---

Stubs, trunks and buses were narrowed to the metal's 0.3 um minimum (from 0.48 um to 0.6 um
stubs and 0.4 um trunks), which cuts the crossing area. The extracted K6 is now 0.74574 to
0.74865 over the three corners (``signoff run signoff/sc_network.toml``, commit 7521292),
inside the row with 0.07 % to spare at ff_hot. A slot order that keeps the x2-side trunks
away from the vout-side stubs was not tried.
