Datasheet plots
===============

Each plot is drawn by tools/plot.tcl from the run named here and converted to PNG with
ImageMagick, both by ``make plots``. "Extracted core" means the drawn core, the two OTAs and
sc_network with the wiring between them, was extracted (capacitance only) and the other blocks
simulated from their schematics.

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
     - extracted core
     - 08ec965
   * - filter_response.png, dashed curve
     - none, the coefficient script's response at the read edge
     -
     -
     - 08ec965
   * - filter_response.png, dotted curves
     - the model with the parameters of rnm, ``make model-records``
     - tt, ss_cold, ff_hot
     - model, extracted blocks
     - 08ec965
   * - thd_spectrum.png
     - thd
     - tt
     - extracted core
     - 08ec965
   * - startup.png
     - startup
     - tt
     - extracted core
     - 08ec965
   * - biquad_layout.png
     - none, ``make layout-png``
     -
     - drawn layout
     - 08ec965

The model's curves come from build/model/response_CORNER.txt, which ``make model-records``
writes at each corner (doc/tables/model_tt.rst, model_ss_cold.rst and model_ff_hot.rst). Every
run of the table was made by ``make plots`` and ``make model-records`` at commit 08ec965, with
the switched K2 and the transistor clock generator, and the response plot's axis and legend
were then moved to show the stopband from the same runs.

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
     - 0.00
     - -0.00
     - -0.01
     - 0.00
   * - 200 kHz
     - -0.09
     - -0.09
     - -0.10
     - -0.09
   * - 400 kHz
     - -1.48
     - -1.47
     - -1.49
     - -1.44
   * - 500 kHz
     - -3.07
     - -3.06
     - -3.09
     - -2.98
   * - 600 kHz
     - -5.05
     - -5.04
     - -5.09
     - -4.92
   * - 800 kHz
     - -9.31
     - -9.27
     - -9.34
     - -9.09
   * - 1.2 MHz
     - -16.74
     - -16.72
     - -16.82
     - -16.46
   * - 1.5 MHz
     - -21.51
     - -21.47
     - -21.59
     - -21.13
   * - 2 MHz
     - -28.74
     - -28.71
     - -28.91
     - -28.17
   * - 3 MHz
     - -47.22
     - -46.56
     - -48.18
     - -43.98
   * - 3.5 MHz
     - -61.60
     - -61.05
     - -57.82
     - -59.10
