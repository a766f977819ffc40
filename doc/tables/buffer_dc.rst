Test buffer DC sweep
====================

Schematic, made by ``make buffer-dc`` (bench buffer_dc at ss_cold, input 0.3 V to 0.9 V).

=========================== ============
figure                      value
=========================== ============
tail_margin_v               0.1468
tail_margin_wide_v          0.05191
dc_gain_error_pct           0.04391
dc_gain_error_wide_pct      0.0922
offset_mv                   -0.4473
=========================== ============
