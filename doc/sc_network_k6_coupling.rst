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

K2's top plate
--------------

When K2 was switched, its top plate became right2, which joins x2 in p1 and floats in p2. Its
first layout gave right2 the trunk slot, bus and track that follow the array order, next to
right14 and right56. The extracted K6 then read 0.74689 to 0.75019, over the row at ff_hot
(``signoff run signoff/sc_network.toml``). right2 carried 2.7 fF to the vout side (vout
1.4 fF, left6 0.9 fF, left4 0.4 fF), where its bus crossed the vout side's trunks in every
channel and its track lay under the jogs of the K4 and K6 gates. The units' plates have the
same fringe to their neighbours as before, but K2's now counts in p1 alone.

Fix. The tracks of right56, x2 and right2 moved to the top of the track stack, above every
jog of the vout side. Tracks of inner nets start at their own bus. right2's trunks sit at the
top of their channels above the vss trunk and run right to a bus of its own on the right edge
of the array. right2 then carries 1.2 fF to the vout side (vout 0.68 fF, left6 0.49 fF, left4
0.04 fF). That rest was not traced further; the fringe of the two K2 plates to their cb and k6
neighbours is one likely part. The whole coupling from the vout side to the x2 side fell from 25.5 fF to 22.7 fF, and K6 reads
0.74549 to 0.74835 (``signoff run signoff/sc_network.toml``, commit 204e5ef).
