Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and again
later for two cases found in the plan and the specification (R12 and R13). Each finding is
listed with its failing case, severity, fix and the test or run that covers it. Results name
the run that made them, and whether it was on the schematic or on the extracted core.
"Signoff run" without a commit names one ``signoff run signoff/corbi.toml`` of the circuit at
commit c6c11f1 on the schematic, every bench at tt, ss_cold and ff_hot, which ended SIGNOFF
OPEN.

R22 to R30 come from a review of the drawn core, the model and the datasheet, R31 to R35
from a review of the plan for the stopband, the modes and the whole macro, and R36 to R45
from a review of the stopband and CI landing. R26, R30 and R32 concern the test path and the
2 Mb/s mode, which are not built yet, and stand open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - Regular-device transmission gates have a conduction gap at ss, 1.62 V, -40 C (300 kohm
       at 0.9 V for W = 5 um), so the 0.3 V to 0.9 V signals on vin, v1, vout and the mux
       inputs stall.
     - high
     - Every signal gate is nfet_01v8_lvt (L 0.15 um) with pfet_01v8_lvt (L 0.35 um), 8 um to
       24 um wide.
     - ``make switch-sweep`` (0.25 V to 0.95 V at tt, ss_cold and ss at 125 C); thd at
       ss_cold.
     - Worst on-resistance 2.71 kohm and ron C 1.63 ns at ss_cold, under the 2 ns budget
       (doc/tables/switch_sweep.rst). THD -65.2 dBc at ss_cold, -56.2 dBc at tt and
       -57.4 dBc at ff_hot (thd, signoff run).
   * - R2
     - The test buffer's lvt PMOS pair loses its tail current near the top of the test signal
       at ss_cold, so the test path fails there.
     - high
     - Pair in its own n-well on its source, in weak inversion.
     - ``make buffer-dc`` (input 0.3 V to 0.9 V at ss_cold, tail Vsd minus Vdsat); testpath
       row at ss_cold.
     - Tail margin 0.147 V over 0.4 V to 0.8 V and 0.052 V over 0.3 V to 0.9 V at ss_cold
       (doc/tables/buffer_dc.rst). Test-path gain error 0.035 % at ss_cold, 0.048 % at tt
       and 0.19 % at ff_hot (testpath, signoff run).
   * - R3
     - With the clock held, x1 and x2 see only capacitor plates, so ota_stb would measure a
       saturated amplifier.
     - high
     - ota_stb holds each phase with a bench-only 1 GH inductor from each OTA output to its
       input, probes the loop at the OTA input with two runs, and stops with an error when an
       output sits more than 20 mV from vcm.
     - ota_stb operating-point lines at every corner, each phase, mux open and closed.
     - Every held state passed the guard at tt, ss_cold and ff_hot. With the 2.6 kohm Rz the
       lowest margin is 78.8 degrees at tt, 84.4 at ss_cold and 73.9 at ff_hot, each at
       125 C (ota_stb, one run at each corner). The first cut's 3.6 kohm gave 48.5 degrees
       at ss_cold and -40 C (doc/ota_zero_shelf.rst). The small-step transient cross-check
       was not run.
   * - R4
     - After scaling, the OTA load is up to 2.6 pF, so an OTA sized for 1.4 pF falls to about
       42 degrees.
     - high
     - OTA sized for a 3.0 pF load, which covers 2.7 pF and the ADC's 1 pF sampling capacitor
       on vout (R13). Unity-gain frequency near 50 MHz, about 197 uA per OTA.
     - ota_stb in each phase, mux open and closed, every corner at -40, 27 and 125 C; ota_ac
       and ``make ota-recheck`` in the 3.0 pF load.
     - ota-recheck lowest margin 61.1 degrees at ff_hot, 125 C; UGF 35.6 MHz at ss and
       125 C, under the 50 MHz budget, so settling is held by the filter's row
       adc_kick_settled instead (doc/tables/ota_recheck.rst, doc/ota_design.rst).
   * - R5
     - A 45 MHz second-order loop leaves 0.67 % unsettled after 45 ns.
     - medium
     - Settling budget stated as 0.1 % in 50 ns. The filter bench prints how far vout moves
       in the last 5 ns before each read edge.
     - filter, settle_drift_mv, held by the project's row adc_kick_settled (0.6 mV at most).
     - See R13.
   * - R6
     - With a continuous input, the unswitched branch sees vin half a clock after the
       switched one, which moves the 2 MHz attenuation to about 25 dB or 32 dB depending on
       the read edge.
     - medium
     - The read edge is the rising edge of clk at the corbi pin, taken where clk starts to
       rise, at the end of p2, where the ADC samples; every filter bench reads vout there.
       The model is to sample vin at both phase ends.
     - filter and thd at each read edge once at tt; model against transistors at 2 MHz.
     - At the end of p1: 27.8 dB at 2 MHz (filter, signoff run). At the end of p2: 24.9 dB
       at tt, 24.9 dB at ss_cold and 25.0 dB at ff_hot, against 24.6 dB from the coefficient
       script (filter, one schematic run a corner, in the design note THD and the ADC's
       sampling kick). The first trial at the end of p2 lost charge to the ADC (R17). The
       model samples vin at both phase ends and adds OTA 2's lag behind vin through K2. It
       is 0.166 dB to 0.188 dB off the transistors at 2 MHz and 0.023 dB to 0.037 dB at
       500 kHz (model bench, extracted core, one signoff sim a corner at commit 76fbb95,
       doc/model.rst).
   * - R7
     - The OTA pair's tail meets the 100 mV headroom rule at ss_cold only with the well on
       the source and a low Vsg.
     - medium
     - Pair and dummies in an n-well tied to the tail, Vsg at most 0.78 V at ss, -40 C.
     - ota_ac prints tail Vsd minus Vdsat at every corner.
     - Lowest tail margin 0.108 V at ss_cold and -40 C, 0.369 V at tt and -40 C (ota_ac,
       signoff run).
   * - R8
     - 10 um^2 pair devices give 4.9 mV offset sigma against the 3 mV stretch row.
     - medium
     - Pair devices of 75 um^2, mirror of 20 um^2.
     - offset bench, 30 samples at tt.
     - Sigma 1.84 mV over 30 samples at tt, against the 3 mV stretch row (offset, signoff
       run).
   * - R9
     - The 170 uV noise estimate grows to about 211 uV at ff_hot.
     - medium
     - Budget of 160 uV at tt with at most 120 uV from the OTAs.
     - noise bench at every corner, an estimate.
     - The held-phase .noise estimate read 577 uV to 637 uV on the schematic (signoff run).
       It is replaced by a sampled estimate, kT/C of each switched group and each OTA's noise
       in each phase carried to the read edge, which reads 390.7 uV at tt, 353.1 uV at
       ss_cold and 458.2 uV at ff_hot (noise, extracted core, commit 9c0215d). kT/C alone is
       91 uV at tt and OTA 2 in its hold phase 277 uV. A transient with seeded sources for
       the OTAs, sized from .noise, read 259.4 uV against 289.1 uV estimated for them, and
       260.9 uV once the roll-off of their 1 ns steps is allowed for in a one-off calculation
       (tt, schematic, doc/noise.rst). The stretch row is missed and stays open
       (signoff/pending).
   * - R10
     - Eighteen whole-circuit transients of 25 us would take 24 minutes at 8 minutes each, and
       testctl on transistors triples each run.
     - medium
     - 4 CPU minutes per 25 us run; testctl's gate netlist only in chip, startup and supply,
       kit tie cells elsewhere.
     - One filter run at ss_cold with and without testctl's gates, and the whole CI once.
     - One filter run at ss_cold takes 287 s of CPU with tie cells and 1654 s with testctl's
       gates (``make cpu-time``); the signoff run took 36 minutes on 8 cores. Both miss the
       plan's budgets and are open (doc/cpu_time.rst). With the extracted core, the model and
       the logic benches, the .ci/run of commit 2a35ff9 took 2130 s, and its longest run was
       startup at ss_cold, 897 s.
   * - R11
     - A mode change can take 15 cycles before the gate closes and the pad then slews from a
       rail, so a 2 us wait reads an unsettled pad. The gate also closed on the sampling edge.
     - medium
     - Buffer slew 2 V/us, a 4 us wait after the last pin change, gates switched on the edge
       that starts p1, and a chip bench that opens its window 4 us after the change with the
       pad precharged to a rail.
     - chip with the pad precharged to 0 V, window from 7 us; pins skewed by 0, 60 and 200 ns
       with the pad precharged to 0 V and to vdd.
     - At ngspice's default tolerance, pins moved together from 01 to 10 with the pad from
       0 V gave -0.44 dB (skew 0) and -0.66 dB (skew 200 ns); in the first, testctl's flip-flops
       of buf_en and sel_out fell on their own at 11.25 us, a simulator fault
       (doc/testctl_flop_upset.rst). With reltol 1e-4 in every bench with the gates, both
       gave -0.0145 dB (chip at tt on copies of the project). The 0 V, 60 ns case and the
       three vdd cases gave -0.017 dB to -0.016 dB at the default tolerance and were not rerun
       at 1e-4. The new row testctl_gate_sequence checks the gates alone at every corner.
   * - R12
     - The cascoded bias diode puts iref near 1.6 V at ss, 1.62 V, -40 C, and the ideal bench
       source hides that a reference on the same supply would lose its current.
     - medium
     - Wide-swing diode with an lvt cascode and a 15 kohm level shift, so iref sits one Vgs
       plus 0.15 V above ground. The bench reference is a PMOS mirror from vdd, which loses
       its current within about 0.3 V of the supply. The project's row iref_headroom asks
       for at least 0.3 V between vdd and iref.
     - filter, iref_margin_v, at every corner.
     - 0.893 V at tt, 0.660 V at ss_cold and 1.130 V at ff_hot (filter, signoff run).
   * - R13
     - The ADC that samples vout was in no budget and no bench. With a 3 pF sampling
       capacitor OTA2 would drive about 4.8 pF and lose about 15 degrees, and the ADC's
       kick must settle before the read edge.
     - medium
     - The ADC load is a 1 pF capacitor that tracks vout in p2 and is reset to the ADC's
       own reference in p1 (R14, R17). It is in the 3.0 pF OTA load, in ota_stb (held p2)
       and in every whole-filter bench. The project's row adc_kick_settled holds the
       settling.
     - ota_stb; filter, settle_drift_mv.
     - With the ADC tracking in p1, OTA2 in held p1 had the lowest margin of all held
       states, 73.9 degrees at ff_hot and 125 C, and the drift in the last 5 ns before the
       read edge was 0.130 mV at tt, 0.104 mV at ss_cold and 0.219 mV at ff_hot, under the
       0.6 mV row (ota_stb and filter, signoff run).
       With the ADC moved to p2, OTA2 in held p2 has 89.2 degrees and in held p1 88.3 degrees
       at tt and 27 C, where it had 100.8 and 81.5 degrees with the ADC in p1 (ota_stb, tt,
       schematic, on commits 7358434 and 9750213). At ff_hot its lowest is 79.0 degrees, in
       held p2 with the mux on vout at 125 C, and the lowest of all held states is 78.2
       degrees (ota_stb, ff_hot, schematic). At ss_cold the lowest is 90.2 degrees, and
       OTA2's lowest is 91.0 degrees in held p1 at 125 C (ota_stb, ss_cold, schematic).
       With the extracted ota and sc_network the lowest of all held states is 75.6 degrees,
       at ff_hot and 125 C, and the drift is 0.224 mV at worst (ota_stb and filter, signoff
       run of commit 0f3abbe).
   * - R14
     - THD at tt was -56.2 dBc, almost all second harmonic. The ADC's switch opened at the
       read edge and kicked vout by 2.05 mV at 0.30 V, and p1e opened 0.5 ns later, so both
       integrators sampled the kick.
     - high
     - No filter capacitor is on vout when either ADC edge falls. The ADC tracks in p2 from
       after p1 and p1e have opened and samples where clk starts to rise.
     - thd at every corner, schematic and extracted; the design note THD and the ADC's
       sampling kick.
     - -77.9 dBc at tt, -73.1 dBc at ss_cold and -75.4 dBc at ff_hot (thd, one schematic
       run a corner). With the extracted ota and sc_network, -80.0 dBc at tt, -70.6 dBc at
       ss_cold and -73.7 dBc at ff_hot (thd, signoff run of commit 0f3abbe).
   * - R15
     - testbuf held a 0 V source inside the product subcircuit, so that the stability bench
       could break its loop there. It is an ideal element in the IP, and LVS refuses it once
       the buffer is drawn.
     - medium
     - testbuf has a feedback input fb, which corbi ties to pad. buffer_stb breaks the loop
       between pad and fb in the bench.
     - buffer_stb at every corner and temperature.
     - 74.1 degrees at worst, at ff_hot and 125 C (buffer_stb, schematic, signoff run of
       commit 0f3abbe).
   * - R16
     - .ci/run took 101 minutes against the 30-minute aim, with CI refusing a landing at
       120 minutes. chip (60 CPU minutes at tt) and the three startup runs, all with
       testctl's gates at reltol 1e-4, set that time.
     - high
     - chip and startup run testctl's RTL in Icarus through d_cosim, with kit buffer cells
       between its outputs and the analog blocks, at the default tolerance. testctl_alone
       keeps the gates at every corner. chgtol 1e-16 and trtol 1 were tried first and let
       the flops flip at ss_cold (doc/testctl_flop_upset.rst).
     - doc/cpu_time.rst from one signoff run; .ci/run wall time.
     - On the schematic, chip took 152 s of CPU at tt and startup 249 s at ss_cold (one run
       each), against 60 minutes and about 33 minutes before; pad gain -0.0165 dB. With the
       extracted ota and sc_network, .ci/run of commit 0f3abbe took 2400 s (40 minutes) on
       8 cores, and chip read 0.0003 dB (doc/cpu_time.rst). A second .ci/run, of commit
       4953f1c, with sweeps sharing the machine, took 3476 s and timed out four runs at
       30 minutes; the long benches now have a 60 minute time-out.
   * - R17
     - When the ADC's switch closes, its reset charge lands on vout. In the first trial at the
       end of p2 it landed 0.5 ns before p1e ended the sampling of K4 and K6.
     - high
     - The ADC starts to track twelve kit delay cells after clk falls, 1.9 ns or more after p1
       opens at every corner. With the transistor clkgen a source locked to the clock starts
       it 1.1 ns or more after p1 opens (clkgen bench, every corner and temperature).
     - The trial rerun at tt; filter and thd at every corner.
     - Rerun: +1.90 dB at 50 kHz and -5.52 dB at 500 kHz (filter, tt, copy of commit
       9750213). Fixed: -0.007 dB to -0.006 dB at 50 kHz and -3.10 dB to -3.09 dB at
       500 kHz at the three corners (filter, one schematic run a corner).
   * - R18
     - The OTA load budget of 2.7 pF left out the ADC's 1 pF on OTA2 while it tracks.
     - medium
     - OTA sized for 3.0 pF; ota_stb holds the ADC on vout in the phase in which it tracks,
       now held p2 (R13).
     - ota_stb in each phase.
     - See R13.
   * - R19
     - An ADC edge early in p2 would sample the kicks of the filter's own late gates before
       OTA2 settles them.
     - medium
     - The ADC samples at the end of p2, about 60 ns after p1 opens and 58 ns after its own
       track start.
     - filter at ss_cold and ff_hot with the new timing.
     - Drift in the last 5 ns 0.240 mV at tt, 0.234 mV at ss_cold and 0.222 mV at ff_hot,
       most of it vin moving vout through K2 (filter, one schematic run a corner, vout held at
       the last simulated point before the read edge).
   * - R20
     - With testctl in Icarus in every long bench, the supply row would miss the logic's
       current, and no run would show the gates' real state through the supply ramp.
     - medium
     - supply keeps the gate netlist, at the default tolerance behind a guard that stops the
       run if any output of testctl leaves its reset level. The powerup bench runs the gates
       at reltol 1e-4 with the blocks they drive from the start of the supply ramp through
       the end of reset, and the project's row testctl_powerup asks that no output stands
       above half the supply once the supply is over 1 V.
     - supply; powerup, release_supply_v.
     - 0.412 mA at tt with every testctl output under 0.5 mV (supply, schematic, 531 s of
       CPU); a copy with tm0 held high stopped with the guard's error. The outputs follow the
       supply at about two thirds of it until it reaches 0.62 V and then stay low
       (powerup, tt, schematic, 355 s).
   * - R21
     - At 10 CPU minutes a run, the 18 whole-circuit transients alone fill 23 minutes of
       8 cores before the layout checks and the flow.
     - low
     - 4 CPU minutes a run on the schematic and 5 with the extracted core; CI in 30 minutes
       on the schematic and 40 at most with the extracted core.
     - doc/cpu_time.rst from one signoff run; .ci/run wall time.
     - Met on the schematic but for supply (531 s). With the extracted core every
       whole-circuit run takes 10 to 20 minutes (filter at ss_cold 1196 s of wall time in the
       .ci/run of commit 0f3abbe), because the extracted OTA and network carry 2.4 times the
       device work per time point. The budget is open (signoff/pending, doc/cpu_time.rst).
   * - R22
     - Reading vout at the end of p2, while the unswitched K2 still carries vin into x2, fills
       in the bilinear double zero at half the clock rate: 24.6 dB at 2 MHz and 24.2 dB at
       3 MHz from the coefficients, against 28.1 dB and 43.4 dB.
     - high
     - K2 is switched: an lvt gate from vin onto left2 on p1 and p1b, its top plate right2
       joined to x2 on p1e, both floating through p2, so integrator 2 holds through p2. The
       filter bench carries a 3 MHz tone, with the rows stopband_3m (38 dB) and stopband_2m
       (27 dB).
     - filter and thd at tt; tests/test_filter_coefficients.tcl.
     - 28.71 dB to 28.93 dB at 2 MHz and 46.65 dB to 48.18 dB at 3 MHz, -0.004 dB to
       -0.002 dB at 50 kHz, THD -71.4 dBc at worst (ss_cold), in the .ci/run of commit 08ec965
       (filter and thd, every corner, extracted core); the core bench 46.71 dB to 48.30 dB at
       3 MHz (doc/read_edge.rst).
   * - R23
     - CI cost about 18,000 CPU seconds (29,240 s of user CPU at commit 265eb63), over what
       two cores give in the 120 minutes at which a landing is refused. A 3 us filter run took
       138 s, most of it in the kit's standard cells of clkgen and of the bench's ADC timing.
     - high
     - clkgen is redrawn on the kit's transistors (40 transistors and five gate capacitors);
       the bench's ADC takes its edges from sources locked to the clock; the OTA's units are
       one finger each with dummy gates of bare poly tied to their rings, so the extracted OTA
       has the schematic's 37 transistors in place of 100; supply and powerup keep testctl's
       gates over shorter windows; thd reads one period. No simulator setting changed.
       .ci/run runs the configurations one at a time and prints its CPU time.
     - doc/cpu_time.rst; .ci/run under taskset on two cores.
     - A 3 us filter run at tt: 11.8 s of analysis time against 75.0 s on the same day
       (design note CPU time). The .ci/run of commit 08ec965 under taskset on two cores took 1511 s
       of wall time and 2797 s of CPU time, every configuration SIGNOFF PASS; its longest run
       was testctl_alone at ff_hot, 240 s (doc/cpu_time.rst).
   * - R24
     - Only the leftmost of the three NMOS switch rings of sc_network was joined to vss on
       metal, and the PMOS switch well was tied at one end.
     - high
     - A metal2 bar along each row of rings, with an mcon and via1 at every ring edge, runs to
       the vss track and to the vdd pad. The layout script stops without a GDS if a ring
       group has no tie on its own supply's bar or a bar does not reach its supply.
     - tests/test_body_ties.tcl; DRC and LVS of sc_network and of the core.
     - SIGNOFF PASS of signoff/sc_network.toml at commit 204e5ef (doc/sc_network_layout.rst).
   * - R25
     - The model's vout at the read edge depended on the order of simulator events: with clk
       and vin in separate processes it read -2.907 dB at 500 kHz and 24.95 dB at 2 MHz,
       against -3.104 dB and 24.57 dB in its own bench.
     - high
     - The model sets v1 and vout once a period, 1 ps after the falling edge, and holds them
       through the read edge; no block on vin writes an output.
     - model/biquad_split_tb.sv in tests/test_model.tcl, both orders.
     - Both orders agree with the model's own bench within 1e-9 dB (doc/model_event_order.rst).
   * - R26
     - The chip bench cannot tell v1 from vout at 100 kHz, so a swap at the mux or at testctl
       passes.
     - medium
     - open: a bench that compares the pad with the selected node on codes 01 and 10, with a
       planted swap.
     - open
     - open
   * - R27
     - The model agreed with the transistors by cancellation: its K6 left out the switched
       wiring to x2, and a gap of 0.17 dB to 0.19 dB at 2 MHz was untraced.
     - medium
     - The model's network reader counts every extracted capacitance between nets of the
       network where it is switched, and the model solves the charge balance over every
       pair. Putting the K6 wiring into K6 alone, as sc_ratio counts it, made the 500 kHz
       figure worse by 0.14 dB, so it was not done.
     - model_agreement; error_2m_db and error_3m_db of the model bench.
     - Model bench at tt on the old K2 in a copy: 500 kHz, 2 MHz and 3 MHz gaps of 0.005 dB,
       0.003 dB and 0.015 dB (doc/model.rst). With the switched K2 and the core with its
       wiring: 0.008 dB, 0.057 dB and 0.52 dB (model bench, tt, extracted core).
   * - R28
     - The whole-filter rows ran the extracted ota and sc_network with the wires between them
       estimated at 5 fF and 10 fF, where the core's extraction finds 13 fF to 17 fF from each
       virtual ground to vcm and 6 fF to 7 fF between signal nets.
     - medium
     - signoff/corbi.toml lists biquad_core with its layout, and corbi instantiates it, so
       every whole-filter row and the model bench run the drawn core with its wiring.
     - every whole-filter row; doc/biquad_layout.rst.
     - -0.004 dB to -0.002 dB at 50 kHz and -3.088 dB to -3.054 dB at 500 kHz over the three
       corners (filter, .ci/run of commit 08ec965, extracted core; doc/biquad_layout.rst).
   * - R29
     - Settling before the integrators end their sampling was never measured, and the filter
       never ran at ss and 125 C, where the OTAs are slowest.
     - medium
     - The filter bench prints the settling error that each integrator leaves on its output
       when its phase ends (R36, R37); rows settle_v1 and settle_vout of at most 0.3 mV. make
       crossings runs the filter at ss, 1.62 V, 125 C.
     - filter at every corner; make crossings.
     - 0.0585 mV on v1 and 0.0187 mV on vout at worst, both at ss_cold (filter, extracted
       core, .ci/run of commit f213962; doc/settling.rst). The drift figures that
       came first read 0.287 mV and 0.296 mV (.ci/run of commit 08ec965) and 0.139 mV and
       0.272 mV at ss, 1.62 V, 125 C (make crossings), which has not been rerun since.
   * - R30
     - The datasheet's test procedure removes only the buffer offset, while the buffer's gain
       error at ff_hot is 2.3 % at 0.4 V and 17 % at 0.3 V.
     - medium
     - open: the pad's accurate range at each corner, and the characteristics table from the
       run's own files.
     - open
     - open
   * - R31
     - Reading at the end of p1 leaves p2 30 ns to 40 ns at ss, and under 10 ns at 16 MHz.
     - high
     - The read stays at the end of p2, with K2 floating through p2 (R22).
     - settle_v1, settle_vout; stopband_3m.
     - See R22 and R29.
   * - R32
     - Doubling the bias for 2 Mb/s lifts OTA2's loop-gain shelf in held p2 at ss_cold and
       -40 C to about +2.4 dB.
     - high
     - open: the rate pin lowers Rz to about 1.7 kohm.
     - open
     - open
   * - R33
     - Pulling each OTA's ibias node to vdd in power-down leaves the bias sinks on.
     - high
     - iref opened at the pin by an lvt pfet, the bias mirror and cascode gates and the nodes
       between them pulled to vss, ib1 and ib2 pulled to vdd in the bias block (design note
       Power-down).
     - powerdown prints each sink's current beside the total; powerdown_current,
       powerdown_current_hot, powerdown_gates; fault ota1_pullup_missing, caught by
       powerdown_gates.
     - Each sink below 1 nA at every corner; 0.013 uA at tt, 0.0008 uA at ss_cold and
       5.26 uA at ff_hot in all, and the gates at most 0.015 V off their rails (powerdown,
       extracted core, .ci/run of commit f213962). The missing pull-up leaves ib1 0.651 V
       below vdd.
   * - R34
     - A 28 dB row at 2 MHz would leave 0.17 dB against the quantised bilinear response
       (28.17 dB).
     - medium
     - stopband_2m at 27 dB on the locked 2 MHz figure, stopband_3m at 38 dB.
     - stopband_2m, stopband_3m.
     - 28.71 dB to 28.93 dB at 2 MHz and 46.65 dB to 48.18 dB at 3 MHz (filter, .ci/run of
       commit 08ec965, extracted core).
   * - R35
     - The CPU budget did not follow from measured costs; a transistor clkgen might cost
       375 s per 25 us run.
     - medium
     - One 3 us filter run was timed with the first transistor clkgen before the budget per
       run was set; supply and powerup got their own windows.
     - doc/cpu_time.rst.
     - 17.5 s of analysis time for the first transistor clkgen and 11.8 s as committed,
       against 75.0 s for the kit cells on the same day (design note CPU time). Every whole-circuit
       run of the release .ci/run took 45 s to 169 s; the mode rows are not counted yet.
   * - R36
     - settle_vout read vin's own path, not settling. In p1 vout follows vin by C2 / (CB + C6)
       = 2/66, and the four tones' steepest slope gives 0.264 mV in 5 ns of the 0.296 mV
       printed.
     - high
     - The rows read the rest of an exponential tail fitted on a straight line. vout is read
       with 2/66 of vin added back, and v1, whose input arrives as a step from p1, as it is.
     - settle_vout; the fault ota_cc_count; tests/test_bench_figures.tcl.
     - 0.0151 mV, 0.0231 mV and 0.0236 mV at tt, ss_cold and ff_hot (filter, extracted core,
       commit 27b229c), and 0.0152 mV, 0.0187 mV and 0.0164 mV with the redesigned clkgen
       (.ci/run of commit f213962). Cc at twice its units reads 0.589 mV on v1 and 0.380 mV on vout at
       ss_cold, and two tail units left out read 0.288 mV and 0.150 mV (doc/settling.rst).
   * - R37
     - settle_v1 ended its windows inside p2e's edge, and the bench ADC's kick fell inside
       them, so the figure moved from cycle to cycle with the same signal.
     - high
     - Each window ends where the clk source starts its edge, 2.4 ns to 5.1 ns ahead of p1e and
       p2e and ahead of the ADC's sample, with breakpoints on its four samples.
     - settle_v1; the run at ss_cold with the maximum step halved.
     - 0.0081 mV, 0.0565 mV and 0.0019 mV at tt, ss_cold and ff_hot (filter, extracted core,
       commit 27b229c), and 0.0088 mV, 0.0585 mV and 0.0021 mV with the redesigned clkgen
       (.ci/run of commit f213962). With the step halved, ss_cold reads 0.0619 mV on v1 and 0.0270 mV on
       vout.
   * - R38
     - The ring-tie check of the layout script built its ties from the ring edges that placed
       the vias and marked both bars linked, so it could not fail on a drawn fault, and LVS
       merges taps through the substrate.
     - high
     - ``make ring-ties`` traces the written GDS of ota and sc_network through li, the metals
       and their contacts, with wells and substrate left out: each p tap ring must land on vss
       and each n tap ring on vdd, or on the tail for the OTA's input pair. .ci/run runs it
       after the layout. The old check is gone.
     - make ring-ties; tests/test_ring_ties.tcl; fault ring_via of sc_network.toml, which drops
       the via stacks of the last NMOS ring group.
     - 3 rings of ota and 4 of sc_network, none untied. With ring_via the trace finds the ring
       at 51.12 um to 54.45 um on an unnamed net (signoff run of sc_network.toml, faults).
       signoff takes a command bench's figures only from a command that reads the netlist, so
       the trace is an own check on the open list with a reason that starts with "tool:".
   * - R39
     - A clk high pulse of 8.4 ns after 150 ns low put p2e and p1 at full rail together for
       1.3 ns at ss_cold, because the holds re-armed through minimum pfets.
     - medium
     - Each hold is armed by a wide pfet from its own phase's early path and released by one
       minimum nfet, and clk reaches the NOR pair through two inverters whose ordering stops
       the ending phase first on either edge. The datasheet states an 8.2 ns shortest pulse
       and asks for a glitch-free clock gate.
     - clkgen_pulse, row clock_pulse_overlap (at most 10 % of vdd), high and low pulses of 3 ns
       to 12 ns at every corner.
     - 0.39 %, 0.31 % and 0.35 % at tt, ss_cold and ff_hot, against 98 % to 99 % for the
       previous clkgen on the same bench; 0.54 % at most in a copy with 0.1 ns steps at nine
       corner and temperature points (design note Clock generator).
   * - R40
     - The gap from phase 2 to phase 1 was timed on p2 and p2b, which close no switch; the real
       gap from p2e to p1e at ss_cold was 5.3 ns against the 4 ns budget.
     - high
     - Every gap, lead and window is timed on p1, p1b, p1e and p2e; hold1 comes from phase 2's
       early path; p2 and p2b are held at vss and vdd. The bench prints window1_ns and
       window2_ns.
     - clock_nonoverlap, clock_nonoverlap_max, clock_early_lead, clock_read_delay at -40 C,
       27 C and 125 C at every corner.
     - Non-overlap 1.219 ns (ff, -40 C) to 2.856 ns (ss_cold, -40 C); windows 57.68 ns to
       60.71 ns (clkgen, schematic clkgen on the extracted sc_network).
   * - R41
     - At 16 MHz the delays would leave phase 1 about 23.8 ns with every switch closed at
       ss_cold, and the rising edge reached p2e 0.96 ns later than the falling edge reached p1e.
     - high
     - hold1 from the early path and p1b beside p1 shorten the delays; the input skew falls to
       0.34 ns to 0.56 ns at ss_cold and 0.22 ns at tt. The long read delay is kept, so the
       skew is not zero.
     - clkgen at every corner; the 2 Mb/s settling rows when that mode is built.
     - The shorter window at ss_cold scales to about 26.4 ns at 16 MHz, against 23.6 ns before.
       The 2 Mb/s mode is not built yet.
   * - R42
     - clkgen was sized and documented before K2 was switched, and its 55 um^2 input gate was
       justified by a coupling that no longer exists.
     - medium
     - Sizes, comments and the design note redone on the circuit as it now is; thd at ff_hot
       rerun with input gates of no size to 5 um x 14 um, and two 5 um x 13 um gates kept.
     - clkgen rows; thd at ff_hot.
     - -73.4 dBc at ff_hot with the gates kept, -71.6 dBc without them, where the read delay of
       0.21 ns at ff and -40 C misses its row (design note Clock generator, Read delay).
   * - R43
     - K2's injection was measured over a whole period, which cannot see charge that enters x2
       in p2 and returns in p1, and THD at ss_cold is not broken down.
     - low
     - open: x2's charge in p2 alone at every corner, and HD2 and HD3 apart.
     - open
     - open
   * - R44
     - The model took a 55 ns phase where the clkgen bench gives 56.3 ns to 60.1 ns, and its
       wiring from estimates; the 0.26 dB to 0.92 dB gap at 3 MHz was untraced.
     - medium
     - rnm runs the clkgen bench at the corner and takes window1_ns and window2_ns as the
       phase times, and reads the capacitance between its nets from the extracted core; only
       corbi's two wires outside the core stay estimated.
     - model_gain, model_agreement; error_2m_db and error_3m_db of the model bench.
     - 500 kHz gaps of 0.003 dB, 0.002 dB and 0.002 dB and 3 MHz gaps of 0.43 dB, 0.22 dB and
       0.84 dB at tt, ss_cold and ff_hot (model, .ci/run of commit f213962). At tt, 0.08 dB of the 3 MHz gap is the short
       record's start-up and about 0.22 dB the switches' resistance in OTA 2's p1 loop; the
       rest is not traced (design note Real-number model).
   * - R45
     - The datasheet asked for an anti-alias filter without a rejection, and called the zeros
       a double zero at half the clock rate.
     - medium
     - The datasheet gives the alias response, the rejection the stage ahead must give from
       5 MHz to 11 MHz, and the zeros at 3.73 MHz from K1 K5 / K2 = 3.954.
     - make alias (four tones above half the clock rate, read at the bins they land on).
     - 7.5 MHz lands at 500 kHz at -3.09 dB to -3.14 dB and 11 MHz at 3 MHz at -45.03 dB to
       -45.17 dB (alias, extracted core, commit 7939a9f; doc/tables/alias.rst).
   * - R46
     - The datasheet and power-down note called the current with clk held high equal within
       1 %, from the earlier clock generator.
     - low
     - Both say it is lower at tt and ff_hot.
     - none; documents only.
     - closed
