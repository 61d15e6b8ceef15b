# flow_cells, attempt 1: the margin map and counters made smaller

The margin scan's 1,224 map flip-flops went out (the counters' snapshot became a hold), counts
were shared, and the sequencer got one adder.

Run: bench flow (flow/run.sh, ORFS on ihp-sg13g2) on the logic of the design review's M3 and M4.

Figure: 18,556 placed cells before, 8,586 after, against the architecture's 5,000.

Result: adopted (design notes, Logic's flow).
