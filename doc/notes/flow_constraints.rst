Mode outputs timed inside the half cycle
========================================

The control logic changes its mode outputs (track, sign_decision, nulling, output_short) at the falling CLK edge, and the phase generator re-times them in sg13g2_dfrbp_1 flops at the fall of P2 or the rise of P1, both after the next CLK rise (second review R2-4). The flow's constraint file therefore times them against that rise with a max output delay of 2 ns, which covers the flop's setup of 0.84 ns at slow and the inverter ahead of it and takes no credit for the later phase edges, and with a min output delay of -15 ns, which holds every bit until the P1 rise (at most 10 ns of non-overlap and its gates) plus the flop's hold of 0.31 ns. DOUT is timed against the falling edge with 40 ns of output delay, so it is stable 40 ns before DVALID rises, and PD is a false path because it only reaches the two-flop release synchronizer. The first run (flow/run.sh /work/runs/flow/run1) stopped in detailed routing with one Metal3 spacing error that did not clear, between the clk pin on the left edge and the via stack that joins a followpin rail to the ring, so the pins were moved to the top and bottom edges. The second run (flow/run.sh /work/runs/flow/run2, routed and extracted, slow and fast corners, 5% derate) gave 0 routing violations, a worst setup slack of 42.27 ns at slow on the DOUT budget, a worst hold slack of 0.127 ns at fast between two registers, a setup slack of 80.29 ns at slow and a hold slack of 68.58 ns at fast on the mode outputs, in 89 CPU-seconds on one core. The command bench gave the same three figures through signoff sim on a scratch configuration (run folder /work/runs/flow/sim1).
