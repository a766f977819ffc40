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
     - 66.828
     - 75.008
     - 76.397
     - dB
     - at least 65
     - transistors, extracted ota
   * - OTA phase margin in the load of each clock phase
     - 75.602
     - 83.307
     - 107.69
     - deg
     - at least 55
     - transistors, extracted ota and sc_network
   * - Filter gain at 50 kHz, whole circuit
     - -0.012729
     - -0.0067338
     - -0.0042323
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted ota and sc_network
   * - Gain at 500 kHz relative to 50 kHz, whole circuit
     - -3.1041
     - -3.1001
     - -3.1001
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted ota and sc_network
   * - Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch
     - -3.1081
     - -
     - -3.0995
     - dB
     - at least -3.5, at most -2.5
     - transistors, extracted ota and sc_network
   * - Attenuation at 2 MHz relative to 50 kHz, whole circuit
     - 25.047
     - 25.166
     - 25.261
     - dB
     - at least 22
     - transistors, extracted ota and sc_network
   * - THD, 0.6 Vpp output centred on 0.6 V at 100 kHz
     - -79.964
     - -79.964
     - -70.623
     - dBc
     - at most -55
     - transistors, extracted ota and sc_network
   * - Settling of the output after the supply ramp, whole circuit
     - 0.37555
     - 3.0006
     - 3.2506
     - us
     - at most 20
     - transistors, extracted ota and sc_network
   * - Supply current, test buffer off
     - 0.43275
     - 0.43275
     - 0.43275
     - mA
     - at most 1.6
     - transistors, extracted ota and sc_network
   * - Whole circuit in test mode: input to tester pad at 100 kHz
     - 0.00030523
     - 0.00030523
     - 0.00030523
     - dB
     - at least -0.5, at most 0.5
     - transistors, extracted ota and sc_network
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
     - -3.1388
     - -3.1293
     - -3.1274
     - dB
     - at least -3.5, at most -2.5
     - model, parameters from the extracted ota and sc_network
   * - Model against transistors, gain at 500 kHz
     - 0.022956
     - 0.025112
     - 0.037295
     - dB
     - at most 0.3
     - model against transistors, extracted ota and sc_network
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
     - 353.06
     - 390.68
     - 458.23
     - uV
     - at most 200
     - estimate, extracted ota and sc_network
   * - Untrimmed OTA input offset sigma
     - 1.9684
     - -
     - 1.9684
     - mV
     - at most 3
     - transistors, extracted ota
   * - Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current
     - 0.66042
     - 0.89299
     - 1.1298
     - V
     - at least 0.3
     - transistors, extracted ota and sc_network
   * - Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout
     - 0.21846
     - 0.22355
     - 0.22355
     - mV
     - at most 0.6
     - transistors, extracted ota and sc_network
   * - Supply above which no output of testctl stands above half the supply, from the start of the ramp through the end of reset; the test buffer and the mux cannot pass a signal below 1 V
     - 0.61554
     - 0.61554
     - 0.61554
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

Values from the signoff run of signoff/corbi.toml inside the .ci/run of commit 2a35ff9 on a clean clone (tt, ss_cold and ff_hot; rows with temperatures also at -40 C, 27 C and 125 C; the mismatch rows at tt).
