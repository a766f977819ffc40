The stopband at the read edge
=============================

Failure
-------

With vout read at the end of p2, the filter lost the bilinear stopband above 2 MHz. The
coefficient script gave 24.6 dB at 2 MHz, 24.2 dB at 3 MHz and 22.6 dB at 4 MHz at that edge,
where the bilinear Butterworth has 28.1 dB at 2 MHz and 43.4 dB at 3 MHz. The transistors
agreed: 24.9 dB to 25.0 dB at 2 MHz over the three corners (filter, schematic, design note THD
and the ADC's sampling kick). No bench looked above 2 MHz, so 3 MHz was never measured at that
edge.

Cause
-----

K2 ran straight from vin to x2, with no switch. Integrator 2 integrates in p1, but through p2
the unswitched K2 kept moving vout by -K2 times the change of vin, so the value read at the end
of p2 held half a period of continuous input on top of the sampled response. That term does
not vanish at half the clock rate and fills in the double zero there.

Fix
---

K2 is sampled in p1 alone. Its bottom plate left2 is joined to vin by an lvt gate on p1 and
its top plate right2 to x2 on p1e, and both plates float through p2, so integrator 2 holds its
output and K2 passes C2 (vin(n) - vin(n-1)) in the next p1. p1e opens before the vin gate, so
the floating top plate keeps the charge of vin at that instant (bottom-plate sampling). The read
edge, the ADC's timing and the phases are unchanged. The design note Read edge and K2
describes the branch.

============================= ================= ================= ==============
figure                        before            after             source
============================= ================= ================= ==============
gain at 500 kHz               -3.105 dB         -2.978 dB         coefficients
attenuation at 2 MHz          24.57 dB          28.17 dB          coefficients
attenuation at 3 MHz          24.21 dB          43.98 dB          coefficients
gain at 50 kHz                -0.006 dB         -0.004 dB         filter, tt
gain at 500 kHz               -3.09 dB          -3.06 dB          filter, tt
attenuation at 2 MHz          24.9 dB           28.8 dB           filter, tt
attenuation at 3 MHz          not measured      47.2 dB           filter, tt
THD, 0.6 Vpp at 100 kHz       -77.9 dBc         -81.5 dBc         thd, tt
============================= ================= ================= ==============

The runs before are on the schematic at commit 7358434, and those after on the extracted ota
and sc_network at commit 204e5ef. The extracted core reads 46.7 dB to 48.1 dB at 3 MHz over
the three corners (core, ``signoff run signoff/biquad.toml``). The filter bench now carries a
fourth tone of 50 mV at 3 MHz, and the rows stopband_3m (at least 38 dB) and stopband_2m (at
least 27 dB) judge the stopband at every corner. The whole filter was run at tt alone.
