# m on the kit's fixed-width poly resistors multiplied nothing

**Seen:** the pre-emphasis arm's R3, written as one `sky130_fd_pr__res_xhigh_po_0p35 l=2.70 m=4`
for four 20 kOhm strips in parallel, read 19.8 kOhm in the block's impedance bench at typical,
not 5 kOhm. A 1 uA check at typical gave 20.0 kOhm for the same strip with m=4 and with m=1, and
5.0 kOhm for `sky130_fd_pr__res_xhigh_po w=0.35 l=2.741 m=4`; `res_high_po_0p35` behaves the same.

**Cause:** the fixed-width subcircuits are wrappers that call the scalable resistor inside them;
the instance's m reaches the wrapper, not the nested resistor. The MIM and varactor subcircuits
hold their devices directly, and m multiplies them.

**Fix:** R3 is four separate instances of the fixed-width strip (the name that the layout
extracts). The note on the kit's mult parameter still holds for devices; a fixed-width resistor
is never given m > 1.
