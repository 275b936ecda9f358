# Synthesis picked a multi-supply cell and reported undriven outputs

**Seen:** `check -assert` failed with undriven outputs, and abc mapped a buffer to
sky130_fd_sc_hd__lpflow_isobufsrc_1.

**Cause:** Yosys did not know the kit cells' pin directions, and the lpflow cells, which need a
second supply, were not excluded.

**Fix:** the synthesis script reads the Liberty file with `read_liberty -lib`, and abc and
dfflibmap get `-dont_use *lpflow*` and `-dont_use *probe*`, as the stock flow does.
