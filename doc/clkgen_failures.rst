Failures of the first transistor clkgen
=======================================

Non-overlap out of its window
-----------------------------

The first transistor clkgen took its delays from inverters of 0.42/0.5 nfets and 0.84/0.5
pfets, each loaded by a cap_mim_m3_1 (5 um by 5 um for the early lead, 8 um by 8 um for the
non-overlap). The clkgen bench gave 0.86 ns of non-overlap at ff, 1.98 V, -40 C, under the
1 ns row, and 3.11 ns at ss, 1.62 V, 125 C, against the 4 ns row. Scaling both delay
capacitors could not bring both ends inside, because the largest figure over the corners was
3.6 times the smallest, and the window allows 4 with no margin at either end. Longer delay
nfets (0.42/1) left the ratio where it was, and gave 1.29 ns at ff and 4.65 ns at ss,
1.62 V, 125 C (clkgen bench, every corner at -40 C, 27 C and 125 C, schematic clkgen).

Cause. Three effects multiplied. A long-channel device loses more current than a short one
at low supply and high temperature, so its delay spreads wider over the corners. The MIM
capacitor follows the corner's cap setting, high (2.23 fF/um^2) at ss_cold and low
(1.78 fF/um^2) at ff_hot, which adds 25 % to the spread. The two transitions also differed
by 0.17 ns to 0.49 ns, so the smallest non-overlap came from one edge and the largest from the
other.

Fix. Each delay is now a minimum nfet (0.42/0.15) discharging the gate of an nfet_01v8, whose
capacitance moves by about 1 % over the corners, and the recharge goes through a wider pfet.
The two hold gates were sized apart until both transitions agree within 0.1 ns. The largest
non-overlap is now 2.5 times the smallest (3.06 ns at ss, 1.62 V, -40 C against 1.21 ns at ff,
1.98 V, -40 C), with 0.21 ns and 0.94 ns to spare (design note Clock generator).

The steps between, each on the clkgen bench at every corner and temperature of the rows:

============================================== ============== =============== ==========
delay stages                                   least (ns),    greatest (ns),  ratio
                                               ff, -40 C      corner
============================================== ============== =============== ==========
0.42/0.5 nfet, MIM loads                       0.86           3.11, ss 125 C  3.6
0.42/1 nfet, 0.84/0.15 pfet, MIM loads         1.29           4.65, ss 125 C  3.6
0.42/0.15 nfet, larger MIM loads               0.82           3.01, ss -40 C  3.7
0.42/0.15 nfet, nfet gate loads                0.75           2.18, ss -40 C  2.9
as above, hold gates sized apart and scaled    1.31           3.23, ss -40 C  2.5
============================================== ============== =============== ==========

HD2 from a short read delay
---------------------------

The transistor clkgen as first committed opened p2e 0.79 ns after the read edge at ff and
-40 C, through a long-channel nfet in its clock input, which met the 0.7 ns that the bench
ADC's sample needs. thd at ff_hot with reltol 1e-4 then read -71.7 dBc, with HD2 at -72.5 dBc,
against -72.9 dBc and -73.9 dBc for the circuit before the change (copies of the thd deck).
At the default tolerance the same circuit read -69.9 dBc, 0.7 dB below the worst THD of the
release run.

Cause. HD2 fell as p2e moved later after the ADC's sample, while opening p1e 0.4 ns later
changed nothing, so the kick of the ADC's switch, which depends on the signal, reached the
charge that p2e ends when p2e opened soon after it. The path from vout into that charge was
not traced.

Fix. The clock input is now a short inverter loaded by a 5 um by 11 um nfet gate, which delays
both clk edges alike, so every phase moves about 1 ns later at ff and the phase widths stay
where they were. p2e now opens 1.85 ns after the read edge at ff and -40 C, and thd at ff_hot
with reltol 1e-4 reads -75.5 dBc (HD2 -77.8 dBc). Since p1 also opens later after clk falls,
the bench ADC's tracking start moved from 68 ns to 71 ns into the period, 2.0 ns after p1 has
opened at ss, 1.62 V, -40 C.

