Mismatch, 30 samples
====================

Made by ``make mismatch-30``: the filter bench on the extracted core and the offset bench on
the extracted OTA, 30 fixed-seed mismatch samples at tt and at ss_cold, as signoff sim tabled
them, at commit f785a16.

::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Filter gain at 50 kHz, whole circuit | at least -0.5, at most 0.5 | -0.002353 | dB | tt | -0.002353 | -0.002353 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit | at least -3.5, at most -2.5 | -3.0629 | dB | tt | -3.0629 | -3.0629 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch | at least -3.5, at most -2.5 | -3.0822 | dB | tt sample 9 | -3.0822 | -3.0501 | met on the schematic |
    | Attenuation at 2 MHz relative to 50 kHz, whole circuit | at least 22 | 28.792 | dB | tt | 28.792 | 28.792 | met on the schematic |
    | Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current | at least 0.3 | 0.89299 | V | tt | 0.89299 | 0.89299 | met on the schematic |
    | Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout | at most 0.6 | 0.0011513 | mV | tt | 0.0011513 | 0.0011513 | met on the schematic |
    | Movement of v1 in the last 5 ns before p1e and p2e open, up to where each early phase leaves its level by 0.25 % | at most 0.3 | 0.23247 | mV | tt | 0.23247 | 0.23247 | met on the schematic |
    | Movement of vout in the last 5 ns before p1e opens, up to where p1e leaves its level by 0.25 %, and before the read edge, which comes ahead of p2e | at most 0.3 | 0.26105 | mV | tt | 0.26105 | 0.26105 | met on the schematic |
    | Gain at 50 kHz over the gain at 3 MHz at the read edge, where blockers beyond the adjacent channel fall. The quantised bilinear response gives 44.0 dB | at least 38 | 47.156 | dB | tt | 47.156 | 47.156 | met on the schematic |
    | Gain at 50 kHz over the gain at 2 MHz at the read edge, with K2 switched so that the bilinear double zero at half the clock rate holds. The quantised response gives 28.17 dB | at least 27 | 28.792 | dB | tt | 28.792 | 28.792 | met on the schematic |

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Filter gain at 50 kHz, whole circuit | at least -0.5, at most 0.5 | -0.0039463 | dB | ss_cold | -0.0039463 | -0.0039463 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit | at least -3.5, at most -2.5 | -3.0542 | dB | ss_cold | -3.0542 | -3.0542 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch | at least -3.5, at most -2.5 | -3.0606 | dB | ss_cold sample 21 | -3.0606 | -3.0467 | met on the schematic |
    | Attenuation at 2 MHz relative to 50 kHz, whole circuit | at least 22 | 28.709 | dB | ss_cold | 28.709 | 28.709 | met on the schematic |
    | Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current | at least 0.3 | 0.66042 | V | ss_cold | 0.66042 | 0.66042 | met on the schematic |
    | Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout | at most 0.6 | 0.003748 | mV | ss_cold | 0.003748 | 0.003748 | met on the schematic |
    | Movement of v1 in the last 5 ns before p1e and p2e open, up to where each early phase leaves its level by 0.25 % | at most 0.3 | 0.28713 | mV | ss_cold | 0.28713 | 0.28713 | met on the schematic |
    | Movement of vout in the last 5 ns before p1e opens, up to where p1e leaves its level by 0.25 %, and before the read edge, which comes ahead of p2e | at most 0.3 | 0.23681 | mV | ss_cold | 0.23681 | 0.23681 | met on the schematic |
    | Gain at 50 kHz over the gain at 3 MHz at the read edge, where blockers beyond the adjacent channel fall. The quantised bilinear response gives 44.0 dB | at least 38 | 46.65 | dB | ss_cold | 46.65 | 46.65 | met on the schematic |
    | Gain at 50 kHz over the gain at 2 MHz at the read edge, with K2 switched so that the bilinear double zero at half the clock rate holds. The quantised response gives 28.17 dB | at least 27 | 28.709 | dB | ss_cold | 28.709 | 28.709 | met on the schematic |

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Untrimmed OTA input offset sigma | at most 3 | 2.3203 | mV | tt, sigma of 30 samples | 2.2774 | 2.3203 | met on the schematic (stretch) |
