Model 2 MHz gap from OTA 2's lag
================================

The first model took vin at each phase end as OTA 2's output saw it. Against the whole
filter on the model bench's short record, it agreed at 500 kHz within 0.032 dB to 0.052 dB
but read 0.46 dB to 0.64 dB less attenuation at 2 MHz (model, tt, ss_cold and ff_hot, first
runs). With vin continuous, vout in p2 follows it through k2 only as fast as OTA 2's loop,
whose time constant 1/(2 pi f_u beta) is about 4 ns at tt (48 MHz in the hold load, feedback
factor 0.82). At the read edge vout therefore shows the k2 share of vin as it was about 4 ns
earlier. At 2 MHz the read value is a near cancellation of the k2 path against the switched
paths, so a 2.9 degree lag on the k2 path moves it by half a decibel.

The model now passes vin through one pole for each of OTA 2's loops, with the time constant of
that phase, and uses the result in the charge balance of integrator 2. The virtual ground
holds the difference, so the part of it that right56 takes away at the end of p1 is lost, as in
the circuit. Replayed on the transistor records of the first runs, the gap fell to 0.17 dB to
0.19 dB at 2 MHz and 0.023 dB to 0.037 dB at 500 kHz, and the reruns of the bench read the same
(see the design note Real-number model).

The rest of the 2 MHz gap was not traced. The 1 kohm source against the input's capacitance
and the delay from the clk pin to p1e are each under a nanosecond and are not in the model.
