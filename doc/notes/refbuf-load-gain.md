# Buffer gain at ff, 125 C

The buffer must reach 55 dB at ff, 125 C, where its systematic offset is largest. A device sweep at that corner showed that the Early voltage of pfet_g5v0d10v5 stops growing above L = 4 um, and in weak inversion it stays at 20 to 37 V with 3.8 V of Vsd. With the input pair at gm/ID 12 to 14, a mirror load sized for weak inversion would give only 48 to 52 dB.

Fix: the load runs in strong inversion at 3.75 uA a square (8/6 um at 5 uA), where its Early voltage is about 110 V. The larger Vsg also lowers the diode node, which shrinks the drain-voltage difference that sets the systematic offset. The input pair is 120/12 um, with a gm/gds near 1700 at its 0.8 V tail. The `refbuf_loop` bench gives 57.1 dB at ff_hot, and the offset there is 3.0 mV (schematic).
