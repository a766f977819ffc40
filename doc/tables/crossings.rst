Crossings
=========

Made by ``make crossings``: each block's shortest bench once at each crossing, with
no mismatch sample, on the extracted ota and sc_network, and the whole filter on the extracted
core, as signoff/corbi.toml simulates them, and the switch sweep on the schematic, since it
probes the switches' devices by name.
A row's figure is its worst over the temperatures the row names.

Whole filter, ss, 1.62 V, 125 C, res and cap high
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - limit
     - where
     - status
   * - passband_gain
     - -0.0058553 dB
     - at least -0.5, at most 0.5
     - ss_cold temp=125.0
     - met
   * - corner_gain
     - -3.06269 dB
     - at least -3.5, at most -2.5
     - ss_cold temp=125.0
     - met
   * - adjacent_attenuation
     - 28.7103 dB
     - at least 22
     - ss_cold temp=125.0
     - met
   * - iref_headroom
     - 0.69994 V
     - at least 0.3
     - ss_cold temp=125.0
     - met
   * - adc_kick_settled
     - 0.0108251 mV
     - at most 0.6
     - ss_cold temp=125.0
     - met
   * - settle_v1
     - 0.138809 mV
     - at most 0.3
     - ss_cold temp=125.0
     - met
   * - settle_vout
     - 0.272199 mV
     - at most 0.3
     - ss_cold temp=125.0
     - met
   * - stopband_3m
     - 46.7014 dB
     - at least 38
     - ss_cold temp=125.0
     - met
   * - stopband_2m
     - 28.7103 dB
     - at least 27
     - ss_cold temp=125.0
     - met

filter at ss_cold temp=125.0: ``iref_level=0.92006 supply_level=1.62 iref_margin_v=0.69994 gain_50k_db=-0.0058553 gain_500k_db=-3.0627 atten_2m_db=28.71 atten_3m_db=46.701 settle_drift_mv=0.010825 drift_v1_mv=0.13881 drift_vout_mv=0.2722``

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
     - 72.7744 dB
     - at least 65
     - ss_cold temp=125
     - met
   * - ota_pm
     - 86.6104 deg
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

biquad at ss_cold: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.067e-06 p1_off=5.0685e-06 p1b_off=5.0691e-06 p2e_on=5.0721e-06 p2_on=5.0731e-06 p2b_on=5.0739e-06 p2e_off=5.1302e-06 p2_off=5.1318e-06 p2b_off=5.1327e-06 p1e_on=5.1354e-06 p1_on=5.1361e-06 p1b_on=5.1365e-06 p1e_next=5.192e-06 p1_next=5.1935e-06 clk_supply=-2.2931e-05 nonoverlap_ns=2.702 early_lead_ns=1.561 phase_width_ns=56.598 clkgen_ua=22.931 gain_50k_db=-0.0074555 gain_500k_db=-3.0496 atten_2m_db=28.709 atten_3m_db=46.611 settle_drift_mv=0.0040375``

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
     - 72.7744 dB
     - at least 65
     - ss_cold temp=125.0
     - met
   * - ota_pm
     - 86.6104 deg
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

biquad at ss_cold temp=125.0: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.0663e-06 p1_off=5.0678e-06 p1b_off=5.0683e-06 p2e_on=5.0709e-06 p2_on=5.0717e-06 p2b_on=5.0725e-06 p2e_off=5.1301e-06 p2_off=5.1317e-06 p2b_off=5.1325e-06 p1e_on=5.135e-06 p1_on=5.1358e-06 p1b_on=5.1362e-06 p1e_next=5.1913e-06 p1_next=5.1928e-06 clk_supply=-2.4404e-05 nonoverlap_ns=2.547 early_lead_ns=1.516 phase_width_ns=56.328 clkgen_ua=24.404 gain_50k_db=-0.0069419 gain_500k_db=-3.0597 atten_2m_db=28.703 atten_3m_db=46.715 settle_drift_mv=0.011574``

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
     - 66.4736 dB
     - at least 65
     - ff_hot temp=125 vdd=1.62
     - met
   * - ota_pm
     - 75.8564 deg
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

biquad at ff_hot vdd=1.62: ``clk_fall=5.0633e-06 clk_rise=5.1257e-06 p1e_off=5.0656e-06 p1_off=5.0665e-06 p1b_off=5.0669e-06 p2e_on=5.0685e-06 p2_on=5.069e-06 p2b_on=5.0695e-06 p2e_off=5.1282e-06 p2_off=5.1292e-06 p2b_off=5.1297e-06 p1e_on=5.1312e-06 p1_on=5.1317e-06 p1b_on=5.132e-06 p1e_next=5.1906e-06 p1_next=5.1915e-06 clk_supply=-2.6878e-05 nonoverlap_ns=1.472 early_lead_ns=0.901 phase_width_ns=59.444 clkgen_ua=26.878 gain_50k_db=-0.0038748 gain_500k_db=-3.0873 atten_2m_db=28.948 atten_3m_db=48.403 settle_drift_mv=0.0013696``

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
     - 72.7655 dB
     - at least 65
     - ss_passive_low temp=125
     - met
   * - ota_pm
     - 74.9445 deg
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

biquad at ss_passive_low: ``clk_fall=5.0634e-06 clk_rise=5.1258e-06 p1e_off=5.067e-06 p1_off=5.0685e-06 p1b_off=5.0691e-06 p2e_on=5.0721e-06 p2_on=5.0731e-06 p2b_on=5.0739e-06 p2e_off=5.1302e-06 p2_off=5.1318e-06 p2b_off=5.1327e-06 p1e_on=5.1353e-06 p1_on=5.1361e-06 p1b_on=5.1365e-06 p1e_next=5.192e-06 p1_next=5.1935e-06 clk_supply=-2.2931e-05 nonoverlap_ns=2.691 early_lead_ns=1.561 phase_width_ns=56.614 clkgen_ua=22.931 gain_50k_db=-0.0034048 gain_500k_db=-3.076 atten_2m_db=28.915 atten_3m_db=47.875 settle_drift_mv=0.0015975``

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
     - 66.8876 dB
     - at least 65
     - ff_passive_high temp=125
     - met
   * - ota_pm
     - 86.8292 deg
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

biquad at ff_passive_high: ``clk_fall=5.0632e-06 clk_rise=5.1256e-06 p1e_off=5.065e-06 p1_off=5.0658e-06 p1b_off=5.0661e-06 p2e_on=5.0675e-06 p2_on=5.0679e-06 p2b_on=5.0683e-06 p2e_off=5.1279e-06 p2_off=5.1287e-06 p2b_off=5.1291e-06 p1e_on=5.1305e-06 p1_on=5.1309e-06 p1b_on=5.1311e-06 p1e_next=5.19e-06 p1_next=5.1908e-06 clk_supply=-3.5907e-05 nonoverlap_ns=1.384 early_lead_ns=0.767 phase_width_ns=59.548 clkgen_ua=35.907 gain_50k_db=-0.0058212 gain_500k_db=-3.065 atten_2m_db=28.673 atten_3m_db=46.535 settle_drift_mv=0.0095351``

Switches, ss, 1.62 V, -40 C, res and cap high
---------------------------------------------

switch_sweep at ss_cold: ``ron_kohm=5.7455 ron_c_ns=1.6318 ron_k1_kohm=2.7114 ron_k4_kohm=2.7114 ron_k5_kohm=0.91721 ron_k6_kohm=0.91721 ron_k2_kohm=5.7455 ron_c_k2_ns=0.70494 unit_ff=61.347``

Switches, ss, 1.62 V, 125 C, res and cap high
---------------------------------------------

switch_sweep at ss_cold temp=125.0: ``ron_kohm=2.8926 ron_c_ns=0.841 ron_k1_kohm=1.3838 ron_k4_kohm=1.3838 ron_k5_kohm=0.47271 ron_k6_kohm=0.47271 ron_k2_kohm=2.8926 ron_c_k2_ns=0.35491 unit_ff=61.347``

Switches, ff, 1.62 V, 125 C, res and cap low
--------------------------------------------

switch_sweep at ff_hot vdd=1.62: ``ron_kohm=1.4526 ron_c_ns=0.35355 ron_k1_kohm=0.74479 ron_k4_kohm=0.74479 ron_k5_kohm=0.26803 ron_k6_kohm=0.26803 ron_k2_kohm=1.4526 ron_c_k2_ns=0.13214 unit_ff=45.484``

Switches, ss, 1.62 V, -40 C, res and cap low
--------------------------------------------

switch_sweep at ss_passive_low: ``ron_kohm=5.7455 ron_c_ns=1.2098 ron_k1_kohm=2.7114 ron_k4_kohm=2.7114 ron_k5_kohm=0.91721 ron_k6_kohm=0.91721 ron_k2_kohm=5.7455 ron_c_k2_ns=0.52266 unit_ff=45.484``

Switches, ff, 1.98 V, 125 C, res and cap high
---------------------------------------------

switch_sweep at ff_passive_high: ``ron_kohm=0.4201 ron_c_ns=0.15402 ron_k1_kohm=0.22321 ron_k4_kohm=0.22321 ron_k5_kohm=0.086573 ron_k6_kohm=0.086573 ron_k2_kohm=0.4201 ron_c_k2_ns=0.051544 unit_ff=61.347``

Every run of this table was made at commit 55123cd.
