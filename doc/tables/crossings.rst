Crossings
=========

Made by ``make crossings``: each block's shortest bench once at each crossing, with
no mismatch sample, on the extracted ota and sc_network as signoff/corbi.toml simulates
them, and the switch sweep on the schematic, since it probes the switches' devices by name.
A row's figure is its worst over the temperatures the row names.

ss, 1.62 V, -40 C, res and cap high
-----------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - ota_gain
     - 72.9446 dB
     - at least 65
     - ss_cold temp=125
     - met
   * - ota_pm
     - 86.3194 deg
     - at least 55
     - ss_cold temp=125
     - met
   * - testpath_error
     - 0.0354966 %
     - at most 1
     - ss_cold
     - met
   * - buffer_pm
     - 80.2993 deg
     - at least 55
     - ss_cold temp=125
     - met
   * - testctl_gate_sequence
     - 0
     - at most 0
     - ss_cold
     - met

biquad at ss_cold: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.0645e-06 p1_off=5.0657e-06 p1b_off=5.0659e-06 p2e_on=5.0683e-06 p2_on=5.0698e-06 p2b_on=5.0695e-06 p2e_off=5.127e-06 p2_off=5.1281e-06 p2b_off=5.1282e-06 p1e_on=5.1308e-06 p1_on=5.1327e-06 p1b_on=5.1323e-06 p1e_next=5.1895e-06 p1_next=5.1907e-06 clk_supply=-1.0983e-05 nonoverlap_ns=2.41 early_lead_ns=1.121 phase_width_ns=58.047 clkgen_ua=10.983 gain_50k_db=-0.004459 gain_500k_db=-3.1048 atten_2m_db=25.062 settle_drift_mv=0.20815``

ss, 1.62 V, 125 C, res and cap high
-----------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - ota_gain
     - 72.9446 dB
     - at least 65
     - ss_cold temp=125.0
     - met
   * - ota_pm
     - 86.3194 deg
     - at least 55
     - ss_cold temp=125.0
     - met
   * - testpath_error
     - 0.0411628 %
     - at most 1
     - ss_cold temp=125.0
     - met
   * - buffer_pm
     - 80.2993 deg
     - at least 55
     - ss_cold temp=125.0
     - met
   * - testctl_gate_sequence
     - 0
     - at most 0
     - ss_cold temp=125.0
     - met

biquad at ss_cold temp=125.0: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.0642e-06 p1_off=5.0655e-06 p1b_off=5.0655e-06 p2e_on=5.068e-06 p2_on=5.0693e-06 p2b_on=5.0692e-06 p2e_off=5.1269e-06 p2_off=5.128e-06 p2b_off=5.128e-06 p1e_on=5.1304e-06 p1_on=5.1319e-06 p1b_on=5.1317e-06 p1e_next=5.1892e-06 p1_next=5.1905e-06 clk_supply=-1.1459e-05 nonoverlap_ns=2.4 early_lead_ns=1.107 phase_width_ns=58.539 clkgen_ua=11.459 gain_50k_db=-0.012749 gain_500k_db=-3.1021 atten_2m_db=25.185 settle_drift_mv=0.2174``

ff, 1.62 V, 125 C, res and cap low
----------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - ota_gain
     - 66.7744 dB
     - at least 65
     - ff_hot temp=125 vdd=1.62
     - met
   * - ota_pm
     - 75.6561 deg
     - at least 55
     - ff_hot temp=125 vdd=1.62
     - met
   * - testpath_error
     - 0.198198 %
     - at most 1
     - ff_hot vdd=1.62
     - met
   * - buffer_pm
     - 74.0052 deg
     - at least 55
     - ff_hot temp=125 vdd=1.62
     - met
   * - testctl_gate_sequence
     - 0
     - at most 0
     - ff_hot vdd=1.62
     - met

biquad at ff_hot vdd=1.62: ``clk_fall=5.0633e-06 clk_rise=5.1257e-06 p1e_off=5.064e-06 p1_off=5.0649e-06 p1b_off=5.065e-06 p2e_on=5.0666e-06 p2_on=5.0676e-06 p2b_on=5.0675e-06 p2e_off=5.1265e-06 p2_off=5.1273e-06 p2b_off=5.1273e-06 p1e_on=5.1291e-06 p1_on=5.1302e-06 p1b_on=5.13e-06 p1e_next=5.189e-06 p1_next=5.1899e-06 clk_supply=-1.2103e-05 nonoverlap_ns=1.635 early_lead_ns=0.831 phase_width_ns=59.71 clkgen_ua=12.103 gain_50k_db=-0.0091701 gain_500k_db=-3.1083 atten_2m_db=25.249 settle_drift_mv=0.21529``

ss, 1.62 V, -40 C, res and cap low
----------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - ota_gain
     - 72.9358 dB
     - at least 65
     - ss_passive_low temp=125
     - met
   * - ota_pm
     - 74.4835 deg
     - at least 55
     - ss_passive_low temp=125
     - met
   * - testpath_error
     - 0.028341 %
     - at most 1
     - ss_passive_low
     - met
   * - buffer_pm
     - 73.0289 deg
     - at least 55
     - ss_passive_low temp=125
     - met
   * - testctl_gate_sequence
     - 0
     - at most 0
     - ss_passive_low
     - met

biquad at ss_passive_low: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.0645e-06 p1_off=5.0657e-06 p1b_off=5.0659e-06 p2e_on=5.0683e-06 p2_on=5.0699e-06 p2b_on=5.0696e-06 p2e_off=5.127e-06 p2_off=5.1282e-06 p2b_off=5.1282e-06 p1e_on=5.1307e-06 p1_on=5.1326e-06 p1b_on=5.1323e-06 p1e_next=5.1895e-06 p1_next=5.1907e-06 clk_supply=-1.0979e-05 nonoverlap_ns=2.434 early_lead_ns=1.131 phase_width_ns=58.074 clkgen_ua=10.979 gain_50k_db=-0.0030144 gain_500k_db=-3.1072 atten_2m_db=25.085 settle_drift_mv=0.20939``

ff, 1.98 V, 125 C, res and cap high
-----------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - ota_gain
     - 66.8391 dB
     - at least 65
     - ff_passive_high temp=125
     - met
   * - ota_pm
     - 86.6432 deg
     - at least 55
     - ff_passive_high temp=125
     - met
   * - testpath_error
     - 0.205612 %
     - at most 1
     - ff_passive_high
     - met
   * - buffer_pm
     - 81.1041 deg
     - at least 55
     - ff_passive_high temp=125
     - met
   * - testctl_gate_sequence
     - 0
     - at most 0
     - ff_passive_high
     - met

biquad at ff_passive_high: ``clk_fall=5.0632e-06 clk_rise=5.1257e-06 p1e_off=5.0636e-06 p1_off=5.0643e-06 p1b_off=5.0644e-06 p2e_on=5.0656e-06 p2_on=5.0663e-06 p2b_on=5.0662e-06 p2e_off=5.126e-06 p2_off=5.1266e-06 p2b_off=5.1266e-06 p1e_on=5.1279e-06 p1_on=5.1287e-06 p1b_on=5.1285e-06 p1e_next=5.1886e-06 p1_next=5.1893e-06 clk_supply=-1.5223e-05 nonoverlap_ns=1.209 early_lead_ns=0.6 phase_width_ns=60.293 clkgen_ua=15.223 gain_50k_db=-0.029156 gain_500k_db=-3.0766 atten_2m_db=25.269 settle_drift_mv=0.21855``

Switches, ss, 1.62 V, -40 C, res and cap high
---------------------------------------------

switch_sweep at ss_cold: ``ron_kohm=2.7114 ron_c_ns=1.6318 ron_k1_kohm=2.7114 ron_k4_kohm=2.7114 ron_k5_kohm=0.91721 ron_k6_kohm=0.91721 unit_ff=61.347``

Switches, ss, 1.62 V, 125 C, res and cap high
---------------------------------------------

switch_sweep at ss_cold temp=125.0: ``ron_kohm=1.3838 ron_c_ns=0.841 ron_k1_kohm=1.3838 ron_k4_kohm=1.3838 ron_k5_kohm=0.47271 ron_k6_kohm=0.47271 unit_ff=61.347``

Switches, ff, 1.62 V, 125 C, res and cap low
--------------------------------------------

switch_sweep at ff_hot vdd=1.62: ``ron_kohm=0.74479 ron_c_ns=0.35355 ron_k1_kohm=0.74479 ron_k4_kohm=0.74479 ron_k5_kohm=0.26803 ron_k6_kohm=0.26803 unit_ff=45.484``

Switches, ss, 1.62 V, -40 C, res and cap low
--------------------------------------------

switch_sweep at ss_passive_low: ``ron_kohm=2.7114 ron_c_ns=1.2098 ron_k1_kohm=2.7114 ron_k4_kohm=2.7114 ron_k5_kohm=0.91721 ron_k6_kohm=0.91721 unit_ff=45.484``

Switches, ff, 1.98 V, 125 C, res and cap high
---------------------------------------------

switch_sweep at ff_passive_high: ``ron_kohm=0.22321 ron_c_ns=0.15402 ron_k1_kohm=0.22321 ron_k4_kohm=0.22321 ron_k5_kohm=0.086573 ron_k6_kohm=0.086573 unit_ff=61.347``
