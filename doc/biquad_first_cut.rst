Biquad core failures of the first drawing
=========================================

Script stopped before drawing
-----------------------------

The first ``layout/biquad.tcl`` defined a Tcl procedure named ``port`` for its port labels.
Magic's own ``port`` command has that name, and ``draw::port`` calls it to make each label a
port, so the script stopped with a wrong-argument error before anything was written. The
procedure is now ``label_port``. Procedures in a Magic script must never take the name of a
Magic command, because Magic's commands live in the global namespace.

Metal3 minimum area
-------------------

``signoff run signoff/biquad.toml --only drc,lvs`` on that first layout found 10 KLayout
errors (m3.6) and 30 Magic errors (met3.6) at the metal2 to metal4 via stacks in the
channels and on the vdd strap. A stack's metal3 is only the via pads, 0.44 um and 0.40 um
square, which is below the 0.24 um2 minimum area. Each stack now carries a 0.5 um square of
metal3. LVS matched on the first run.

Core bench without its supply vector
------------------------------------

The first run of the core bench gave no figure. Its phase measures take their threshold
from ``v(vdd)``, which the deck did not save, so every ``meas`` failed and signoff voided the
run. The deck now saves ``v(vdd)``.

Virtual grounds beside the outputs
----------------------------------

In the first wiring the metal2 columns ran in the order v1, x1, vout, x2, vcm, vss, and the
middle channel held x1 next to vout. The extraction of that layout (tt) gave 6.3 fF from
vout to x1 and 6.1 fF from v1 to vout beyond the couplings that sc_network and ota carry
alone, and x1 and x2 each gained 23 fF and 30 fF of wiring against the 5 fF estimate. The
columns now run v1, vout, vss, x1, vcm, x2, and vcm lies between x1 and vout in the middle
channel, so a quiet net or a supply separates each virtual ground from the outputs.
