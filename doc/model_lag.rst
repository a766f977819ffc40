Model 2 MHz gap from OTA 2's lag
================================

The first model took vin at each phase end as OTA 2's output saw it. Against the whole
filter on the model bench's short record, it agreed at 500 kHz within 0.032 dB to 0.052 dB
but read 0.46 dB to 0.64 dB less attenuation at 2 MHz (model, tt, ss_cold and ff_hot, first
runs). The circuit then had K2 unswitched from vin to x2 and was read at the end of p2. With vin
continuous, vout in p2 followed it through K2 only as fast as OTA 2's loop, whose time
constant 1/(2 pi f_u beta) is about 4 ns at tt (48 MHz in the hold load, feedback factor
0.82). At the read edge vout therefore showed the K2 share of vin as it was about 4 ns
earlier. At 2 MHz the read value is a near cancellation of the K2 path against the switched
paths, so a 2.9 degree lag on the K2 path moved it by half a decibel.

The model then passed vin through one pole for each of OTA 2's loops, with the time constant of
that phase, and used the result in the charge balance of integrator 2. The virtual ground
holds the difference, so the part of it that right56 takes away at the end of p1 is lost, as in
the circuit. Replayed on the transistor records of the first runs, the gap fell to 0.17 dB to
0.19 dB at 2 MHz and 0.023 dB to 0.037 dB at 500 kHz, and the reruns of the bench read the same.

With K2 switched, vin reaches vout through K2 in p1 alone and integrator 2 holds through p2, so
the model keeps the pole of p1 (time constant about 5.7 ns at tt, 44.9 MHz in the integrating
load with a feedback factor of 0.62) and has no vin path in p2. The rest of the 2 MHz gap was traced to the extracted
couplings that the model left out, and counting them took the gap to 0.003 dB at 2 MHz on the
earlier circuit (design note Real-number model, section Gap to the transistors with the
unswitched K2). The 1 kohm source against the input's capacitance and the delay from the clk pin
to p1e, each under a nanosecond, are still not in the model. A 1 ohm source moves the
transistors' 3 MHz gain by 0.02 dB at tt (design note Real-number model, section Gap at 3 MHz).
