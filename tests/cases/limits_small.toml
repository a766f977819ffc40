kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "corner_gain"
figure = "filter.gain_500k_db"
min = -3.5
max = -2.5
unit = "dB"
about = "Gain at 500 kHz"

[[spec]]
name = "ota_gain"
figure = "ota_ac.dc_gain_db"
min = 65
unit = "dB"
about = "OTA gain"

[[spec]]
name = "model_gain"
figure = "rnm.gain_500k_db"
min = -3.5
max = -2.5
unit = "dB"
about = "Model gain"
