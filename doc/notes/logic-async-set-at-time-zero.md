# Logic: asynchronous reset and set need an edge in simulation

The far lane logic runs on fck312, which does not run during reset, so its flip-flops rely on their
asynchronous reset. In the first bench the reset was 0 from time zero and no flip-flop saw an edge,
so the far schedule stayed x. The same holds for the realign flag, which EN low sets without a clock:
the rx_gearbox check with EN already low at time zero left the flag x. In silicon both are levels.
The testbenches start reset and EN high and take them low, so every asynchronous control sees an
edge, and the reset test does the same.
