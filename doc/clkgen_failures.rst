Failures of the transistor clkgen
=================================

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
non-overlap became 2.5 times the smallest (3.06 ns at ss, 1.62 V, -40 C against 1.21 ns at ff,
1.98 V, -40 C), with 0.21 ns and 0.94 ns to spare, on the tree before K2 was switched.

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

Fix. The clock input became a short inverter loaded by a 5 um by 11 um nfet gate, which delayed
both clk edges alike, so every phase moved about 1 ns later at ff and the phase widths stayed
where they were. p2e then opened 1.85 ns after the read edge at ff and -40 C, and thd at ff_hot
with reltol 1e-4 read -75.5 dBc (HD2 -77.8 dBc). Since p1 also opens later after clk falls,
the bench ADC's tracking start moved from 68 ns to 71 ns into the period, 2.0 ns after p1 has
opened at ss, 1.62 V, -40 C. The present clock input is described in the design note Clock
generator.

Overlap after a short clk pulse
-------------------------------

The clkgen of the sections above put both phases at full rail together after one short clk pulse. On the
clkgen_pulse bench (design note Clock generator) a high pulse of 8.15 ns at the clk pin after a
long low level left phase 1 and p2e at 99 % of vdd together at ss, 1.62 V, -40 C, and the
figure read 98 % to 99 % at tt and ff_hot (copies of the bench at each corner's own
temperature). Pulses slightly shorter gave a p2e pulse with no phase 1.

Cause. hold1 and hold2 were taken from the late paths and re-armed through minimum 0.84/0.15
pfets into 350 fF to 400 fF, so for 2 ns to 4 ns after a phase started only clk kept the other
NOR gate off. A pulse that ended in that time let the other phase start while the first was
still closed.

Fix. Each hold now arms from the early path through a wide pfet (4 um on hold2, 2 um on hold1)
and is released through a minimum nfet only once the last switch of its phase has opened. Its
gate capacitor shrank to 5x7.6 and 5x7, since a single nfet discharges it.

Overlap after a low pulse in the first fix
------------------------------------------

With the holds armed from the early paths but the clock input unchanged, a low clk pulse of
5.25 ns at the pin left phase 1 and p2e at 28 % of vdd together at ss, 1.62 V, 125 C (a copy of
the clkgen_pulse bench with widths in 0.1 ns steps).

Cause. clk reached phase 1's NOR gate through clk_bar and phase 2's through one more inverter.
On a rising clk edge clk_bar fell and let phase 1 start before clk_true rose and stopped phase 2,
so a phase 2 that had only just started was still closed as phase 1 closed, before hold1 had
armed.

Fix. Two inverters take clk in parallel, and their sizes and the NOR thresholds stop the ending
phase well before the other phase's stop input lets go, on both edges. The same copy of the
bench then read at most 0.36 % at every corner and temperature. With a 2 um arming pfet on hold2
a high pulse of 4.15 ns at ss, 1.62 V, 27 C still left 3 % together, so that pfet is 4 um.

Non-overlap timed on phases that close no switch
------------------------------------------------

The clkgen bench took the gap from phase 2 to phase 1 from p2 and p2b, which close no switch,
and printed 2.94 ns at ss, 1.62 V, -40 C. p2e opened 4.30 ns after clk rose and p1e closed 9.58
ns after, so the real gap was 5.28 ns against the 4 ns row. It printed a phase width of 56.4 ns
where every switch of phase 1 was closed for 54.8 ns (the present bench on the previous clkgen,
in a copy).

Cause. hold1 followed late2_bar, so the gap to phase 1 held phase 2's early lead as well as
hold1's delay, and the bench measured from the late outputs.

Fix. hold1 follows early2_bar, since p2e is the last switch of phase 2 to open, and p2 and p2b
are held. Every gap, lead and window of the bench is timed on p1, p1b, p1e and p2e. The largest
gap is now 2.86 ns at ss, 1.62 V, -40 C.

v1 drift with a shorter read delay
----------------------------------

With 5 um x 10 um stop gates, p2e left its top level 2.28 ns after the read edge at tt and 3.78
ns at ss, 1.62 V, -40 C, against 2.62 ns and 4.15 ns for the previous clkgen. settle_v1 then read
0.321 mV at tt and 0.307 mV at ss_cold against its 0.3 mV row (filter, extracted core).

Cause. v1 dips by about 0.35 mV at the read edge and takes about 3 ns to recover. The window of
settle_v1 ends where p2e starts to open, so with the shorter delay it ended inside the recovery.

Fix. The stop gates are 5 um x 13 um, which puts p2e 2.90 ns after the read edge at tt and 4.72
ns at ss, 1.62 V, -40 C. settle_v1 reads 0.192 mV at tt and 0.272 mV at ss_cold.

These are the drift figures that settle_v1 read at the time. The row now reads the settling
error left where the clk source starts to rise, ahead of the read edge and of its dip (design
note Settling figures), so the dip no longer enters it. The longer delay stays, because p2e
should open only once v1 has recovered, and THD at ff_hot reads best near it (design note Clock
generator, Read delay).
