# Register failures

## n_sel write lost after reset

The first cold start at N = 14 and 18 locked at N = 16. The bench wrote n_sel on the first edge after rst_n
rose, and the register block was still held by the reset synchroniser, which lets go just after the second
edge. The register port takes writes from the third rising edge of ref_clk after rst_n rises, and the bench
now writes from there on.
