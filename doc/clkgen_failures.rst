clkgen non-overlap out of its window
====================================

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
non-overlap is now 2.5 times the smallest (3.03 ns at ss, 1.62 V, -40 C against 1.21 ns at ff,
1.98 V, -40 C), with 0.21 ns and 0.97 ns to spare (design note Clock generator).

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
