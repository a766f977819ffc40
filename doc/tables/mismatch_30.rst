Mismatch, 30 samples
====================

Made by ``make mismatch-30``: the filter bench on the schematic and the offset bench on the
extracted OTA, 30 fixed-seed mismatch samples at tt and at ss_cold, as signoff sim tabled them.

::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Filter gain at 50 kHz, whole circuit | at least -0.5, at most 0.5 | -0.011241 | dB | tt | -0.011241 | -0.011241 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit | at least -3.5, at most -2.5 | -3.0961 | dB | tt | -3.0961 | -3.0961 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch | at least -3.5, at most -2.5 |  | dB |  |  |  | not measured |
    | Attenuation at 2 MHz relative to 50 kHz, whole circuit | at least 22 | 24.899 | dB | tt | 24.899 | 24.899 | met on the schematic |
    | Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current | at least 0.3 | 0.89299 | V | tt | 0.89299 | 0.89299 | met on the schematic |
    | Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout | at most 0.6 | 0.248 | mV | tt | 0.248 | 0.248 | met on the schematic |

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Filter gain at 50 kHz, whole circuit | at least -0.5, at most 0.5 | -0.009351 | dB | ss_cold | -0.009351 | -0.009351 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit | at least -3.5, at most -2.5 | -3.0939 | dB | ss_cold | -3.0939 | -3.0939 | met on the schematic |
    | Gain at 500 kHz relative to 50 kHz, whole circuit, under mismatch | at least -3.5, at most -2.5 |  | dB |  |  |  | not measured |
    | Attenuation at 2 MHz relative to 50 kHz, whole circuit | at least 22 | 24.86 | dB | ss_cold | 24.86 | 24.86 | met on the schematic |
    | Supply minus the iref pin voltage at 10 uA, so a reference on the same supply keeps its current | at least 0.3 | 0.66042 | V | ss_cold | 0.66042 | 0.66042 | met on the schematic |
    | Movement of vout in the last 5 ns before the read edge, with the ADC's 1 pF sampling capacitor on vout | at most 0.6 | 0.24063 | mV | ss_cold | 0.24063 | 0.24063 | met on the schematic |

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Untrimmed OTA input offset sigma | at most 3 | 1.9684 | mV | tt, sigma of 30 samples | 1.9471 | 1.9684 | met on the schematic (stretch) |

Four samples at each corner (tt samples 8 to 11 and the same at ss_cold) passed signoff's
30 minute time-out while a .ci/run shared the machine, so signoff printed the mismatch row as
not measured. The 26 samples that finished at each corner, read from their post.log files,
give 500 kHz gains of -3.1023 dB to -3.0801 dB at tt (mean -3.0939 dB, sigma 0.0059 dB) and
-3.1055 dB to -3.0891 dB at ss_cold (mean -3.0972 dB, sigma 0.0043 dB), against -3.5 dB to
-2.5 dB. The four missing samples were not rerun.
