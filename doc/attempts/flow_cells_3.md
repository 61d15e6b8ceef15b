# flow_cells, attempt 3: duplicated registers and popcounts removed

Duplicated registers and logic went out with behaviour unchanged: fwd keeps its count in its word
counter, the divider takes the sequencer's divisor directly, FINE and BRACKET share registers,
prbs_chk counts both kinds of transition with one popcount, and the trim's popcounts are adder
trees.

Run: bench flow in the CI run of 1795a2a, and in the CI runs of e6ac26c and b5176ca.

Figure: 8,190 placed cells in the CI run of 1795a2a and 8,189 in the later runs, 763 flip-flops.
On a copy, the enable flip-flops mapped onto the kit's mux-D flip-flop gave 7,589 (not adopted).

Result: adopted. Of the copy's 7,589 cells, ~920 are fanout-repair buffers, ~320 clock cells and
763 flip-flops, and the rest is datapath (eight 16-bit popcounts, the four 32-bit counters, the
read multiplexer, the PRBS7 reference, the scan's os arithmetic): 5,000 needs narrower counters
or fewer functions in the logic.
