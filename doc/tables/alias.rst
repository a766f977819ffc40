Alias response
==============

Made by ``make alias`` at commit 7939a9f: the alias bench, one run a corner
(signoff sim --samples 0, extracted core). Each tone above half the clock rate is read at
the bin it lands on, in dB relative to the 50 kHz gain.

========= ================== ================== ================== ==================
corner    8.2 MHz at 200 kHz 7.5 MHz at 500 kHz 6 MHz at 2 MHz     11 MHz at 3 MHz
========= ================== ================== ================== ==================
tt        -0.08              -3.12              -28.99             -45.14
ss_cold   -0.12              -3.09              -28.77             -45.03
ff_hot    -0.07              -3.14              -29.17             -45.17
========= ================== ================== ================== ==================
