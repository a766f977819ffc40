Datasheet plots
===============

Each plot is drawn by tools/plot.tcl from the run named here and converted to PNG with
ImageMagick, both by ``make plots``. "Extracted" means the drawn ota and sc_network were
extracted (capacitance only) and the other blocks simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - plot
     - bench
     - corner
     - netlist
     - commit
   * - filter_response.png, transistor points
     - response
     - tt, ss_cold, ff_hot
     - extracted
     - 95dd5e6
   * - filter_response.png, dashed curve
     - none, the coefficient script's response at the read edge
     -
     -
     - 95dd5e6
   * - filter_response.png, dotted curves
     - the model with the parameters of rnm, ``make model-records``
     - tt, ss_cold, ff_hot
     - model, extracted blocks
     - cab7f7e
   * - thd_spectrum.png
     - thd
     - tt
     - extracted
     - 9c0215d
   * - startup.png
     - startup
     - tt
     - extracted
     - 9c0215d
   * - biquad_layout.png
     - none, ``make layout-png``
     -
     - drawn layout
     -

The response runs at tt and ss_cold were made a second time from the same deck, after commit
e21027f, and printed the same figures to every digit.

The model's curves come from build/model/response_CORNER.txt, which ``make model-records``
writes at each corner (doc/tables/model_tt.rst, model_ss_cold.rst and model_ff_hot.rst). The
plot was redrawn with them at commit cab7f7e from the same response runs.

The response bench reads eleven 20 mV tones at 50 kHz, 200 kHz, 400 kHz, 500 kHz, 600 kHz,
800 kHz, 1.2 MHz, 1.5 MHz, 2 MHz, 3 MHz and 3.5 MHz, which fall on whole bins of the 20 us
window from 5 us. Their phases keep the sum within 0.11 V of vcm.

.. list-table:: Gain from vin to vout at the read edge in dB (response, extracted)
   :header-rows: 1

   * - tone
     - tt
     - ss_cold
     - ff_hot
     - coefficients
   * - 50 kHz
     - -0.01
     - -0.01
     - -0.02
     - -0.00
   * - 200 kHz
     - -0.10
     - -0.10
     - -0.11
     - -0.11
   * - 400 kHz
     - -1.50
     - -1.51
     - -1.51
     - -1.52
   * - 500 kHz
     - -3.11
     - -3.11
     - -3.12
     - -3.10
   * - 600 kHz
     - -5.12
     - -5.12
     - -5.13
     - -5.10
   * - 800 kHz
     - -9.46
     - -9.44
     - -9.48
     - -9.37
   * - 1.2 MHz
     - -17.00
     - -16.97
     - -17.03
     - -16.83
   * - 1.5 MHz
     - -21.31
     - -21.25
     - -21.37
     - -21.02
   * - 2 MHz
     - -25.17
     - -25.06
     - -25.27
     - -24.57
   * - 3 MHz
     - -24.89
     - -24.77
     - -25.00
     - -24.21
   * - 3.5 MHz
     - -24.11
     - -23.99
     - -24.19
     - -23.42
