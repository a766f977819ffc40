sc_network rule errors of the first drawing
===========================================

Failure
-------

The first ``signoff run signoff/sc_network.toml --only drc,lvs`` found errors in both decks:
capm.2b and capm.2b_a (bottom plates 0.5 um apart), capm.11 (trunks 0.5 um from MIM plates),
difftap.3 and licon.2 (guard rings of neighbouring switches 0.5 um apart), li.3 (the body bar
beside the gate contacts) and met1.2 (notches at the source and drain jogs). LVS failed as
well, because the schematic held the estimated wire capacitors of the undrawn network, which
LVS refuses as ideal elements.

Cause and fix
-------------

Bottom plates need 1.2 um to any other metal3 and MIM plates 1.34 um, so the column gap and
the channel margins are now 1.2 um. Switches of one size now share their guard ring, and
switches of different sizes stand 0.8 um apart, since their ring contacts do not line up.
The generator's cell box lies 0.055 um outside its implant, so the body bar is placed from
the measured ring and not from the placement box. The jog bars are as tall as the via pads.
The estimated wire loads were removed from ``circuit/sc_network.spice``, since the extracted
network now carries its own wiring.

Magic's own commands (box, paint, label) return an error with no message when they are
called from a procedure inside a Tcl namespace. The drawing helpers in ``layout/draw.tcl``
run them at level 0 for that reason.
