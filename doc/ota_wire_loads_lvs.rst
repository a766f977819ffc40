Estimated wire loads refused by LVS
===================================

The first LVS of the drawn OTA (``signoff run signoff/ota.toml --only drc,lvs``) failed with
"the schematic holds ideal elements", naming the eight estimated wire-load capacitors
(cw_tail, cw_first and the others) in the ota subcircuit.

Cause. LVS compares the schematic with the layout and cannot accept an ideal capacitor, while
signoff/corbi.toml still simulates the schematic and needs the estimated loads, which the
specification requires until the extracted layout takes their place.

Fix. circuit/ota.spice holds only the kit's devices, so LVS and extraction read it.
signoff/corbi.toml simulates the extracted ota, whose wiring capacitance takes the place of
the estimated loads. tools/ota_variants.tcl writes benches/ota_sweep.spice, the copy with the re-check parameters (cc_scale, l_out, tail_scale),
which the product subcircuit no longer takes. A load is written only for a net that some
device reaches, because a node held by a capacitor alone has no operating point.
