Old gate closing after a pin change
===================================

The first run of the logic bench reported one failure. The pins changed from 01 to 10 (tm0
first, 120 ns apart) four cycles into the warm-up of code 01, and the v1 gate closed about
four cycles later, while the pins already showed 10. testctl takes a new code only after the
two-flop synchroniser and two agreeing history samples, so the warm-up of the old code ran on
and closed its gate before the new code restarted the sequence. The v1 gate then opened again,
and the vout gate closed eight cycles after buf_en, within 16 cycles of the last pin change.

This is the intended behaviour. Break-before-make holds, and the tester reads the pad no
earlier than 4 us after the last pin change, by which time the new gate has been closed for
more than 2 us. The bench's rule was wrong, not the controller. It now accepts the gate of the
previous code for up to 5 cycles after the last pin change. testctl was not changed.
