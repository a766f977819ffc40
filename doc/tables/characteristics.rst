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
     - 66.876
     - 74.969
     - 76.446
     - dB
     - at least 65
     - transistors, extracted ota
   * - OTA phase margin in the load of each clock phase
     - 75.845
     - 83.614
     - 108.36
     - deg
     - at least 55
     - transistors, extracted ota and sc_network
   * - Filter gain at 50 kHz, whole circuit
     - -0.0039463
     - -0.002353
     - -0.0017548
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted core
   * - Gain at 500 kHz relative to 50 kHz, whole circuit
     - -3.0876
     - -3.0629
     - -3.0542
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted core
   * - Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch
     - -3.0773
     - -
     - -3.0565
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted core
   * - Attenuation at 2 MHz relative to 50 kHz, whole circuit
     - 28.709
     - 28.792
     - 28.925
     - dB
     - at least 22
     - transistors, extracted core
   * - THD, 0.6 Vpp output centred on 0.6 V at 100 kHz
     - -77.628
     - -77.628
     - -71.408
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
     - 0.44623
     - 0.44623
     - 0.44623
     - mA
     - at most 1.6
     - transistors, extracted core
   * - Whole circuit in test mode: input to tester pad at 100 kHz
     - 0.0077042
     - 0.0077042
     - 0.0077042
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted core
   * - Test-path gain error, 0.4 Vpp at 100 kHz into 20 pF
     - 0.035497
     - 0.048224
     - 0.19056
     - %
     - at most 1
     - transistors, schematic
   * - Test buffer phase margin as a follower into 20 pF
     - 74.056
     - 78.407
     - 83.039
     - deg
     - at least 55
     - transistors, schematic
   * - Model gain at 500 kHz relative to 50 kHz, parameters from block runs
     - -3.0807
     - -3.0611
     - -3.0505
     - dB
     - at least -3.5, at most -2.5
     - model, parameters from the extracted ota and sc_network
   * - Model against transistors, gain at 500 kHz
     - 0.0023718
     - 0.01523
     - 0.01523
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
     - 0.102
     - 0.102
     - 0.102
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
     - 361.16
     - 397.68
     - 464.31
     - uV
     - at most 200
     - estimate, extracted ota and sc_network
   * - Untrimmed OTA input offset sigma
     - 2.3203
     - -
     - 2.3203
     - mV
     - at most 3
     - transistors, extracted ota
   * - Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current
     - 0.66042
     - 0.89299
     - 1.1298
     - V
     - at least 0.3
     - transistors, extracted core
   * - Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout
     - 0.0011513
     - 0.0011513
     - 0.003748
     - mV
     - at most 0.6
     - transistors, extracted core
   * - Movement of v1 in the last 5 ns before p1e and p2e open, up to where each early phase leaves its level by 0.25 %
     - 0.23247
     - 0.23247
     - 0.28713
     - mV
     - at most 0.3
     - transistors, extracted core
   * - Movement of vout in the last 5 ns before p1e opens, up to where p1e leaves its level by 0.25 %, and before the read edge, which comes ahead of p2e
     - 0.23681
     - 0.26105
     - 0.29602
     - mV
     - at most 0.3
     - transistors, extracted core
   * - Gain at 50 kHz over the gain at 3 MHz at the read edge, where blockers beyond the adjacent channel fall. The quantised bilinear response gives 44.0 dB
     - 46.65
     - 47.156
     - 48.177
     - dB
     - at least 38
     - transistors, extracted core
   * - Gain at 50 kHz over the gain at 2 MHz at the read edge, with K2 switched so that the bilinear double zero at half the clock rate holds. The quantised response gives 28.17 dB
     - 28.709
     - 28.792
     - 28.925
     - dB
     - at least 27
     - transistors, extracted core
   * - Least time from a late phase falling to the other early phase rising, over both transitions, with clkgen driving the switch gates of sc_network; ff at -40 C is the fastest case
     - 1.163
     - 1.605
     - 2.881
     - ns
     - at least 1
     - transistors, schematic clkgen, extracted sc_network
   * - Greatest time from a late phase falling to the other early phase rising, over both transitions, since the non-overlap comes out of each phase's settling time
     - 1.259
     - 1.77
     - 2.937
     - ns
     - at most 4
     - transistors, schematic clkgen, extracted sc_network
   * - Least time by which p1e and p2e fall ahead of their late phases and complements, so the switches on vcm and the virtual grounds open first
     - 0.685
     - 0.988
     - 1.521
     - ns
     - at least 0.5
     - transistors, schematic clkgen, extracted sc_network
   * - Time from the read edge (clk at 10 % rising) to p2e at 90 % falling. The bench ADC's switch is open 0.6 ns after the read edge at the fastest corner, and no switch of the filter may move before that
     - 1.853
     - 2.616
     - 4.154
     - ns
     - at least 0.7
     - transistors, schematic clkgen, extracted sc_network
   * - Supply above which no output of testctl stands above half the supply, from the start of the ramp through the end of reset; the test buffer and the mux cannot pass a signal below 1 V
     - 0.61728
     - 0.61728
     - 0.61728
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

Values from the signoff run of corbi.toml inside the .ci/run of commit 08ec965 on two cores.
