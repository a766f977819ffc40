.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - simulated
   * - OTA open-loop DC gain, output at 0.6 V
     - 66.879
     - 74.971
     - 76.447
     - dB
     - at least 65
     - transistors, extracted ota
   * - OTA phase margin in the load of each clock phase
     - 75.841
     - 83.608
     - 108.33
     - deg
     - at least 55
     - transistors, extracted ota and sc_network
   * - Filter gain at 50 kHz, whole circuit
     - -0.0036857
     - 0.0049858
     - 0.0049858
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted core
   * - Gain at 500 kHz relative to 50 kHz, whole circuit
     - -3.0887
     - -3.0691
     - -3.0547
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted core
   * - Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch
     - -3.0677
     - -
     - -3.0617
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted core
   * - Attenuation at 2 MHz relative to 50 kHz, whole circuit
     - 28.711
     - 28.788
     - 28.917
     - dB
     - at least 22
     - transistors, extracted core
   * - THD, 0.6 Vpp output centred on 0.6 V at 100 kHz
     - -72.768
     - -72.768
     - -70.759
     - dBc
     - at most -55
     - transistors, extracted core
   * - Settling of the output after the supply ramp, whole circuit
     - 0.12557
     - 3.0006
     - 3.2506
     - us
     - at most 20
     - transistors, extracted core
   * - Supply current, test buffer off
     - 0.44821
     - 0.44821
     - 0.44821
     - mA
     - at most 1.6
     - transistors, extracted core
   * - Whole circuit in test mode: input to tester pad at 100 kHz
     - 0.0065558
     - 0.0065558
     - 0.0065558
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted core
   * - Test-path gain error, 0.4 Vpp at 100 kHz into 20 pF
     - 0.0355
     - 0.04821
     - 0.19052
     - %
     - at most 1
     - transistors, schematic
   * - Test buffer phase margin as a follower into 20 pF
     - 74.055
     - 78.405
     - 83.032
     - deg
     - at least 55
     - transistors, schematic
   * - Model gain at 500 kHz relative to 50 kHz, parameters from block runs
     - -3.0805
     - -3.061
     - -3.0504
     - dB
     - at least -3.5, at most -2.5
     - model, parameters from the extracted ota and core
   * - Model against transistors, gain at 500 kHz
     - 0.0021692
     - 0.0027229
     - 0.0027229
     - dB
     - at most 0.3
     - model against transistors, extracted core
   * - Self-checking bench of the test controller around the model
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL and model
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL
   * - Test controller setup and hold slack, slow and fast corners
     - 0.113
     - 0.113
     - 0.113
     - ns
     - at least 0
     - routed layout
   * - Test controller routing and antenna violations
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed layout
   * - Integrated output noise, estimate from .noise
     - 360.97
     - 397.42
     - 463.92
     - uV
     - at most 200
     - estimate, extracted ota and sc_network
   * - Untrimmed OTA input offset sigma
     - 2.3749
     - -
     - 2.3749
     - mV
     - at most 3
     - transistors, extracted ota
   * - Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current
     - 0.64054
     - 0.876
     - 1.1137
     - V
     - at least 0.3
     - transistors, extracted core
   * - Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout
     - 0.0011325
     - 0.0011325
     - 0.0039099
     - mV
     - at most 0.6
     - transistors, extracted core
   * - Settling error that integrator 1 leaves on v1 at the end of p2, worst of 160 cycles. It is the rest of an exponential tail, fitted on a straight line through four points 4 ns apart that end where the clk source starts to rise, before p2e opens and before the ADC samples
     - 0.0020913
     - 0.0087766
     - 0.058496
     - mV
     - at most 0.3
     - transistors, extracted core
   * - Settling error that integrator 2 leaves on vout at the end of p1, worst of 160 cycles. It is read as for settle_v1 on vout plus C2/(CB + C6) of vin, which takes out vin's own path through K2, with the points ending where the clk source starts to fall, before p1e opens
     - 0.015211
     - 0.015211
     - 0.018708
     - mV
     - at most 0.3
     - transistors, extracted core
   * - Gain at 50 kHz over the gain at 3 MHz at the read edge, where blockers beyond the adjacent channel fall. The quantised bilinear response gives 44.0 dB
     - 46.636
     - 47.258
     - 48.118
     - dB
     - at least 38
     - transistors, extracted core
   * - Gain at 50 kHz over the gain at 2 MHz at the read edge, with K2 switched so that the bilinear double zero at half the clock rate holds. The quantised response gives 28.17 dB
     - 28.711
     - 28.788
     - 28.917
     - dB
     - at least 27
     - transistors, extracted core
   * - Least time from the last switch of one phase opening to the first of the other closing, at half level on p1, p1b, p1e and p2e, over both transitions, with clkgen driving the switch gates of sc_network; ff at -40 C is the fastest case
     - 1.219
     - 1.708
     - 2.804
     - ns
     - at least 1
     - transistors, schematic clkgen, extracted sc_network
   * - Greatest time from the last switch of one phase opening to the first of the other closing, over both transitions, since the non-overlap comes out of each phase's settling time
     - 1.268
     - 1.749
     - 2.856
     - ns
     - at most 4
     - transistors, schematic clkgen, extracted sc_network
   * - Least time by which p1e falls ahead of p1 and p1b, so the switches on vcm and the virtual grounds open first; phase 2 has only its early phase
     - 0.698
     - 0.991
     - 1.505
     - ns
     - at least 0.5
     - transistors, schematic clkgen, extracted sc_network
   * - Time from the read edge (clk at 10 % rising) to p2e at 90 % falling. The bench ADC's switch is open 0.6 ns after the read edge at the fastest corner, and no switch of the filter may move before that
     - 2.079
     - 2.9
     - 4.717
     - ns
     - at least 0.7
     - transistors, schematic clkgen, extracted sc_network
   * - Greatest level, in percent of vdd, that the lower of the two phases reaches at one instant, over high and low clk pulses of 3 ns to 12 ns after a long level; phase 1 is the highest of p1e, p1 and vdd - p1b, phase 2 is p2e, and p2 and p2b, which close no switch, are left out
     - 0.30993
     - 0.39493
     - 0.39493
     - %
     - at most 10
     - transistors, schematic clkgen, extracted sc_network
   * - Supply above which no output of testctl stands above half the supply, from the start of the ramp through the end of reset; the test buffer and the mux cannot pass a signal below 1 V
     - 0.6802
     - 0.6802
     - 0.6802
     - V
     - at most 1.0
     - transistors, schematic
   * - Edges of testctl's outputs, simulated on its gates' transistors, that are missing, extra or more than 20 ns after the RTL's clock edge
     - 0
     - 0
     - 0
     - 
     - at most 0
     - transistors, schematic
   * - Current into the supply and the iref pin with en low and clk held low, averaged over the last 10 us of 40 us after en falls, with testctl's gates
     - 0.00080524
     - 0.012661
     - 0.012661
     - uA
     - at most 1
     - transistors, extracted core
   * - Current into the supply and the iref pin with en low and clk held low at ff, 1.98 V, 125 C
     - 5.2649
     - -
     - 5.2649
     - uA
     - at most 20
     - transistors, extracted core
   * - Largest distance of a mirror gate from its power-down rail with en low and clk held low, over the last 10 us of 40 us after en falls: ib1, ib2 and ib_buf from vdd, the bias block's mirror and cascode gates from vss. A floating gate leaves no current that a finite run can judge
     - 1.3164e-08
     - 5.9441e-05
     - 0.01489
     - V
     - at most 0.1
     - transistors, extracted core
   * - Time from en rising to vout, read at the read edge, staying within 1 mV of its level over the run's last microsecond, from the state a long power-down leaves, with vin 0.1 V above vcm
     - 2.6251
     - 3.3751
     - 3.5002
     - us
     - at most 5
     - transistors, extracted core

Values from the signoff run of corbi.toml in the .ci/run of commit f213962.
