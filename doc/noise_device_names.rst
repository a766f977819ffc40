Noise estimate missing the MOSFETs
==================================

The first run of the sampled noise estimate read 138.5 uV at tt (bench noise, extracted ota and
sc_network), which met the stretch row of 200 uV. Its OTA terms were 33 uV to 76 uV, less than
the kT/C of the capacitors.

ngspice names the integrated noise of each device in two forms. A resistor's line is
``onoise_total_r.xota1.xzero.rbody``, while a MOSFET's is ``onoise_total.m.xota1.x12.msky130_fd_pr__pfet_01v8_lvt``,
with a dot after ``onoise_total`` and its parts (``.id``, ``.1overf``, ``.rd``) on lines of their
own. The log reader took only the underscore form, so the OTA terms held the nulling resistor's
noise and nothing of the transistors.

The reader now takes both forms and drops any line whose name extends another device's name,
so that each device counts once. The same run then read 390.7 uV. The test log-devices holds
both forms with their parts.
