* DC-only hold of a node with no DC path of its own
* The current is proportional to the node's error low-passed at 0.16 mHz, so from 1 kHz up
* it carries no signal, and in a transient of nanoseconds it is a constant. The low-pass
* resistor is noiseless so that .noise sees nothing of the hold.
.subckt bench_hold node ref
eerr err 0 vol='v(ref) - v(node)'
rlp err lp 1e6 noisy=0
clp lp 0 1e-3
ghold 0 node lp 0 1e-3
.ends bench_hold
