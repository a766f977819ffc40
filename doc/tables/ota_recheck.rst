OTA re-check against Cc, output-stage length and first-stage current
=====================================================================

Made by ``make ota-recheck`` from the ota_recheck bench on the schematic, at tt, ss_cold
and ff_hot, each at -40, 27 and 125 C, with the open-loop margin in the 3.0 pF load.
A design passes with at least 65.0 dB of gain and 60.0 degrees of margin at every point.
Every point is in ota_recheck.csv.

============================================== ================ ============= =================== ============= ====================== ======
design                                         lowest gain (dB) where         lowest margin (deg) where         UGF, ss at 125 C (MHz) result
============================================== ================ ============= =================== ============= ====================== ======
Cc 18 units, output stage L = 1 um, tail 50 uA 66.9             ff_hot, 125 C 61.5                ff_hot, 125 C 36.8                   pass
Cc scaled by 0.889 (16 units)                  66.9             ff_hot, 125 C 56.5                ff_hot, 125 C 39.6                   fail
Cc scaled by 1.111 (20 units)                  66.9             ff_hot, 125 C 65.8                ff_hot, 125 C 34.3                   pass
output stage L = 0.75 um, same W/L             64.7             ff_hot, 125 C 65.9                ff_hot, 125 C 36.7                   fail
output stage L = 1.5 um, same W/L              68.6             ff_hot, 125 C 50.5                ff_hot, 125 C 35.2                   fail
tail current scaled by 0.8                     66.6             ff_hot, 125 C 63.4                ff_hot, 125 C 31.6                   pass
tail current scaled by 1.2                     67.1             ff_hot, 125 C 60.0                ff_hot, 125 C 41.3                   pass
============================================== ================ ============= =================== ============= ====================== ======
