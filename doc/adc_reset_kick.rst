ADC reset on the vcm pin
========================

The first biquad runs with the ADC's sampling capacitor on vout read +0.89 dB at 50 kHz (biquad,
tt), while the coefficient script predicts 0.00 dB. The bench ADC reset its 1 pF capacitor to the
filter's vcm pin while clk was low. That reset lands on the falling edge of clk, 0.5 ns before
p1e opens, when the right plates of K1 and K4 are still sampling vcm. The charge of the last
sample, proportional to vout, moved vcm through the 100 ohm source, and the kick entered the K4
branch as a gain term.

The ADC now resets to its own reference, as a converter does. Its capacitor still kicks vout
when tracking starts, which is now early in p2, after p1 and p1e have opened (see THD and the
ADC's sampling kick). With the earlier timing it kicked vout at the start of each p1, and the
biquad then read -0.04 dB at 50 kHz, -2.93 dB at 500 kHz and 27.9 dB at 2 MHz (biquad, tt,
read at the falling edge of clk). Note that any circuit that loads the vcm pin must not switch
charge into it near the falling edge of clk.
