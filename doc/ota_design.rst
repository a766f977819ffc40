OTA and bias
============

Design
------

The OTA is a two-stage Miller amplifier. A pfet_01v8_lvt input pair, in an n-well tied to
the tail node, drives an nfet_01v8 current-mirror load. An nfet_01v8 common-source stage
follows, with a pfet_01v8 current source. All three PMOS sources mirror a local diode, into
which the ibias pin sinks 10 uA from the bias block. Cc is an array of cap_mim_m3_1 units in
series with a res_high_po nulling resistor, with the bottom plates on the output.

The bias block takes the 10 uA reference into a wide-swing cascoded NMOS diode. The reference
current passes through a 15 kohm res_high_po before it reaches the cascode drain, so the
cascode gates sit 0.15 V above the mirror gate. The cascodes are nfet_01v8_lvt, which leaves
the mirror devices about 0.25 V of drain voltage, and the iref pin sits one mirror Vgs plus
0.15 V above ground instead of two Vgs. Three copies of the reference pair sink 10 uA each
into ib1, ib2 and ib_buf. A series switch inside the ib_buf cascode opens when buf_en is low.

Ports
-----

===== ====================================== =========================================
block port                                   function
===== ====================================== =========================================
ota   inp, inn                               non-inverting and inverting inputs
ota   out                                    output, to be loaded by at most 3.0 pF
ota   ibias                                  local PMOS diode, 10 uA drawn out
ota   cc_scale, l_out, tail_scale            Cc unit width, output-stage L and tail
                                             width, each 1 (L in um) by default
bias  iref                                   reference input, 10 uA in
bias  buf_en                                 logic level, low cuts ib_buf
bias  ib1, ib2, ib_buf                       10 uA sinks for OTA1, OTA2 and the buffer
===== ====================================== =========================================

The three ota parameters exist so that the re-check bench can step them. Their defaults are
the design and no instance sets them.

Sizing by gm/Id
---------------

The sizes follow the method of "Two-stage Miller-compensated OTA" (section "Parameter
calculation"): each device gets a gm/Id and a length from characterisation tables, and the
gain, unity-gain frequency and slew are written in terms of them. The tables come from
``make gmid``, which sweeps nfet_01v8 and pfet_01v8_lvt, 10 um wide at 0.6 V of drain
voltage, at tt. They are gmid_nfet_01v8_tt.csv and gmid_pfet_01v8_lvt_tt.csv in
doc/tables, with gm/gds, fT (gm over 2 pi Cgg) and Id/W against gm/Id for each length.

========================= ============ ============ ================= =====================================
device                    W/L (um)     Id (uA)      gm/Id at tt (1/V) reason
========================= ============ ============ ================= =====================================
input pair (lvt PMOS)     60/1.25      23.5         11.8              75 um^2 for offset, Vsg 0.78 V at
                                                                      ss_cold, gain at ff_hot
mirror load (NMOS)        20/1         23.5         16.5              20 um^2, mirror pole above 150 MHz
output driver (NMOS)      62/1         142          13.5              gm/gds of 160, C1 near 0.35 pF
output source (PMOS)      150/1        142          10.8              15 times the diode
tail (PMOS)               50/1         47           10.8              Vdsat under 0.15 V at ss_cold
bias diode (PMOS)         10/1         10           10.6              ibias pin near vdd - 0.8 V
Cc                        18 units     --           --                0.92 pF
Rz (res_high_po)          1/10         --           --                3.6 kohm, about 7/gm2
========================= ============ ============ ================= =====================================

The pair length of 1.25 um lies between the 1 um and 2 um rows of the table. At 1 um the
pair's gm/gds is about 60, and at ff, 1.98 V and 125 C its drain voltage falls to 0.3 V,
where its output conductance doubles. The longer pair and the 1 um output stage hold the gain
above 65 dB there.

Equations
---------

The DC gain is the product of the two stages,

.. math:: A_0 = \frac{g_{m1}}{g_{ds2} + g_{ds4}} \cdot \frac{g_{m6}}{g_{ds6} + g_{ds7}}

and the unity-gain frequency and internal slew are set by the pair and Cc,

.. math:: f_u = \frac{g_{m1}}{2 \pi C_c}, \qquad SR = \frac{I_{tail}}{C_c}

With gm1 = 276 uS and Cc = 0.92 pF, fu is 48 MHz and the internal slew 51 V/us at tt. The
output source limits the rising edge to about 140 uA / 3.9 pF, or 36 V/us.

The hand calculation of the reference lost 15 degrees against simulation because it took the
second pole as gm2/CL (section "Design results against specifications"). Here the second pole
includes the pull of the Miller capacitor,

.. math:: p_2 = \frac{g_{m6} C_c}{C_1 C_2 + C_c (C_1 + C_2)}

With C1 = 0.38 pF at the driver gate, C2 = 3.15 pF and gm6 = 1.92 mS, p2 is 63 MHz, against
97 MHz for gm6/C2. The nulling resistor moves the zero to

.. math:: f_z = \frac{1}{2 \pi C_c (R_z - 1/g_{m6})}

which for Rz = 3.6 kohm lies at 56 MHz, on top of p2. The resistor adds a pole near
1/(2 pi Rz C1), at 116 MHz. A larger Rz pulls the zero below the unity-gain frequency and the
magnitude curve then crosses late, which cost margin at ss_cold and -40 C in the sizing runs.

Rz tracks 1/gm6 only loosely. The res_high_po sheet moves by 14 % between the res corners and
rises by 0.05 % per kelvin, while gm6 falls with temperature. Rz gm6 is about 8.6 at ss_cold
(high res, -40 C), 7.0 at tt and about 5.4 at ff_hot (low res, 125 C). Both ends are held by
the ota_ac rows at those corners.

Results
-------

Every figure below is from the schematic with estimated wire loads, in a 3.0 pF load, with the
output servoed to 0.6 V. The margin is read open-loop, with a feedback factor of one.

=============== ======= ========== ========= ============ ========= ==========
bench, corner   temp, C gain (dB)  UGF (MHz) margin (deg) idd (uA)  tail (V)
=============== ======= ========== ========= ============ ========= ==========
ota_ac, tt      -40     76.4       72.7      69.4         196       0.37
ota_ac, tt      27      75.1       54.9      73.2         199       0.45
ota_ac, tt      125     71.1       43.0      73.3         202       0.58
ota_ac, ss_cold -40     76.5       83.8      65.9         194       0.11
ota_ac, ss_cold 27      75.4       61.0      75.6         197       0.20
ota_ac, ss_cold 125     72.9       45.7      78.7         199       0.32
ota_ac, ff_hot  -40     76.0       64.5      66.2         197       0.63
ota_ac, ff_hot  27      74.2       51.7      66.4         200       0.71
ota_ac, ff_hot  125     67.3       41.4      65.9         203       0.84
=============== ======= ========== ========= ============ ========= ==========

The tail column is the tail Vsd less its Vdsat. The input pair Vsg is 0.775 V at ss_cold and
-40 C. The iref pin keeps 0.66 V below vdd at ss_cold (ota_ac, iref_margin_v) and each sink
carries 9.9 uA to 10.1 uA into an OTA diode at every corner.

The output range was checked with ota_ac at ss_cold and the output servoed to 0.25 V and
0.95 V (``--at out_shift=-0.35,0.35``). The lowest gain is 62.0 dB, at 0.25 V and 125 C.

The offset bench at tt gives a sigma of 1.84 mV over 30 mismatch samples, with a mean of
0.94 mV (offset, tt, 30 samples).

Re-check
--------

``make ota-recheck`` steps Cc, the output-stage length and the tail current one step either
side of the design at every corner and temperature, in 63 AC runs. The result is kept in
doc/tables/ota_recheck.rst. The design and both Cc steps pass. A shorter output stage
(0.75 um) loses the gain at ff_hot and 125 C, a longer one (1.5 um) and a 20 % larger tail
current lose the margin at ss_cold and -40 C, so the design sits inside a narrow window on
those two axes. The reference reached a similar trade-off in its second iteration (section
"Second iteration simulation"), with a larger Cc and a shorter output stage.

Known limits
------------

The unity-gain frequency at ss and 125 C is 45.7 MHz, 9 % under the 50 MHz that settling
asks for. Raising it by a larger tail current or a smaller Cc costs margin at -40 C (see the
re-check table), so it has to be judged against the closed-loop settling in the biquad.

The margin here is the open-loop one with a feedback factor of one. The specification's
margin row is read by the ota_stb bench in the switched-capacitor loop.
