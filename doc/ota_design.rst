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
bias  iref                                   reference input, 10 uA in
bias  buf_en                                 logic level, low cuts ib_buf
bias  ib1, ib2, ib_buf                       10 uA sinks for OTA1, OTA2 and the buffer
===== ====================================== =========================================

The ota subcircuit takes no parameters, because LVS and extraction read it. The re-check bench
steps Cc, the output-stage length and the tail width on benches/ota_sweep.spice, a copy with
three parameters that ``make ota-variants`` writes from circuit/ota.spice.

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
Rz (res_high_po_1p41)     1.41/10.14   --           --                2.6 kohm, about 5/gm2
========================= ============ ============ ================= =====================================

The currents and gm/Id figures in this table are those of the sizing. Every transistor is now
built from single-finger units, one instance each in the schematic, as drawn in the layout (see
"OTA layout"). The pair has four 15/1.25 units a side, the mirror two 10/1 units a side and the
driver four 15.5/1 units. The bias diode, tail and output source share one 10/1 unit (1, 5 and
15 of them), so their ratios no longer depend on finger width. At tt this gives 49 uA in the
tail and 150 uA in the output stage.

Rz was 1 um by 7 um in the sizing. The kit's generators draw res_high_po only at 0.35, 0.69,
1.41, 2.85 and 5.73 um, so Rz is the 1.41 um device, at 10.14 um for the same 2.6 kohm at tt.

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

which for Rz = 2.6 kohm lies at about 80 MHz, above p2. The resistor adds a pole near
1/(2 pi Rz C1), at about 160 MHz. Above the unity-gain frequency the zero cancels p2 and the
loop gain levels off at about

.. math:: T_{shelf} = \beta \, g_{m1} \left(R_z - \frac{1}{g_{m6}}\right)

which must stay below one, or the loop gain crosses 0 dB late, at the resistor's pole, with
little phase left. With 3.6 kohm this level stood above 0 dB for OTA2 in held p2 at ss_cold
and -40 C (doc/ota_zero_shelf.rst). A smaller Rz moves the zero above p2 and costs margin at
ff_hot and 125 C, so 2.6 kohm sits between the two.

Rz tracks 1/gm6 only loosely. The res_high_po sheet moves by 14 % between the res corners and
rises by 0.05 % per kelvin, while gm6 falls with temperature. Rz gm6 is about 6.3 at ss_cold
(high res, -40 C, 2.9 kohm), 5.0 at tt and about 3.9 at ff_hot (low res, 125 C, 2.4 kohm).
The high end is held by ota_stb at ss_cold and -40 C, the low end by ota_stb and the open-loop
re-check at ff_hot and 125 C.

Results
-------

Every figure below is from ota_ac on the schematic with estimated wire loads
(the schematic of ota with the loads of benches/ota_sweep.spice, one run at each corner, units
as drawn, Rz of 1.41 um by 10.14 um), before signoff/corbi.toml took the extracted ota, in a 3.0 pF load, with the output servoed to 0.6 V. The margin is read open-loop,
with a feedback factor of one; the margin in each held phase load is the ota_stb row. The
same figures on the extracted layout are in "OTA layout".

=============== ======= ========== ========= ============ ========= ==========
bench, corner   temp, C gain (dB)  UGF (MHz) margin (deg) idd (uA)  tail (V)
=============== ======= ========== ========= ============ ========= ==========
ota_ac, tt      -40     76.3       59.0      72.1         209       0.36
ota_ac, tt      27      75.0       46.9      71.1         209       0.44
ota_ac, tt      125     71.1       38.2      69.2         210       0.57
ota_ac, ss_cold -40     76.4       60.0      79.1         205       0.098
ota_ac, ss_cold 27      75.4       45.9      79.0         206       0.18
ota_ac, ss_cold 125     72.9       36.8      76.9         207       0.31
ota_ac, ff_hot  -40     75.5       58.8      63.8         211       0.62
ota_ac, ff_hot  27      73.7       48.3      62.5         212       0.70
ota_ac, ff_hot  125     66.8       39.4      61.5         213       0.83
=============== ======= ========== ========= ============ ========= ==========

The tail column is the tail Vsd less its Vdsat. At ss_cold and -40 C it is 0.098 V, 2 mV short
of the 0.1 V that the plan asks for, because the equal bias units raised the tail current from
47 uA to 49 uA. This is on the open list. The iref pin keeps 0.66 V below vdd at ss_cold
(ota_ac, iref_margin_v) and each sink carries 9.9 uA to 10.1 uA into an OTA diode at every
corner.

The specification's margin row was re-checked after Rz was redrawn and the devices split into
units, with ota_stb on the schematic at -40, 27 and 125 C at each corner. The lowest margin
over both OTAs, both held phases and the three test-mux states is 79.2 degrees at tt
(125 C), 84.8 degrees at ss_cold (125 C) and 74.3 degrees at ff_hot (125 C), against 55.

The output range was checked with ota_ac at ss_cold and the output servoed to 0.25 V and
0.95 V (``--at out_shift=-0.35,0.35``). The lowest gain is 61.3 dB, at 0.25 V and 125 C.

The offset bench at tt gives a sigma of 2.11 mV over 30 mismatch samples, with a mean of
-0.23 mV (offset, tt, 30 samples, units as drawn).

Re-check
--------

``make ota-recheck`` steps Cc, the output-stage length and the tail current one step either
side of the design at every corner and temperature, in 63 AC runs. The result is kept in
doc/tables/ota_recheck.rst. With the drawn units and Rz the design passes with 61.5 degrees
at ff_hot and 125 C, and so do the larger Cc, the smaller tail and, by 0.02 degrees, the
20 % larger tail current. Sixteen Cc units and a 1.5 um output stage lose the margin at
ff_hot and 125 C, and a 0.75 um output stage loses the gain there, so the design sits inside
a narrow window on these axes, with only 1.5 degrees over the 60 degree bar of the re-check. The reference
reached a similar trade-off in its second iteration (section "Second iteration simulation"),
with a larger Cc and a shorter output stage.

Known limits
------------

The unity-gain frequency at ss and 125 C is 36.8 MHz, 26 % under the 50 MHz that settling
asks for. It was 45.7 MHz with the 3.6 kohm Rz, but part of that was the shelf described
above, which lifted the crossing. Raising it by a larger tail current or a smaller Cc costs
margin at ff_hot and 125 C (see the re-check table), so it is judged by the closed-loop
settling in the biquad: the filter bench's row adc_kick_settled at every corner.

The margin here is the open-loop one with a feedback factor of one. The specification's
margin row is read by the ota_stb bench in the switched-capacitor loop.
