OTA Cc plates shorted by the generator's stubs
==============================================

The first extraction of the drawn OTA put both plates of every Cc unit on the out net, and LVS
reported 20 nets in the layout against 10 in the schematic (``signoff extract`` on
signoff/ota.toml).

Cause. The kit's cap_mim_m3_1 generator, with its default ``bconnect 1``, draws m4 stubs from
the bottom-plate via3 strips as well as from the top-plate contacts, and both kinds of stub
end at the same height above the array. The m4 bus that was meant to join the top plates
touched both, which tied the top plates to the bottom plates and so to out.

Fix. The array is generated with ``bconnect 0``. Its bottom-plate strips then stop 0.36 um
below the bus, and the bottom plates are joined by an m3 sheet under the whole array instead.
The next extraction gave 18 units between zero and out, and LVS matched.
