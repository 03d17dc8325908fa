* A loaded phase line's far end, which stretches a fast phase to 30 ns edges
.subckt edge_line near far
* The copy keeps the ladder off the near column's pin, so that column still
* sees the sequencer's own 1 ns edges.
ecopy drive 0 near 0 1
rsection1 drive node1 10k
csection1 node1 0 0.265p
rsection2 node1 node2 10k
csection2 node2 0 0.265p
rsection3 node2 far 10k
csection3 far 0 0.265p
.ends edge_line
