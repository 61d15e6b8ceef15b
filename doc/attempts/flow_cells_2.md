# flow_cells, attempt 2: ABC_AREA in the flow's synthesis

The flow's synthesis mapped for area (ABC_AREA) instead of delay.

Run: bench flow, on the logic of M3 and M4 and again in the CI run of cd78638.

Figure: 8,632 placed cells (8,586 without it) and 8,616 (8,190 without it, the CI run of
1795a2a). Synthesis placed fewer buffers (1,417 to 602), and the resizer added them back.

Result: not adopted (design notes, Logic's flow).
