# sense_amp layout: the tail filter's resistor beside the bias capacitors

**Seen:** the first placement of the tail filter's resistor XRT, in the gap between the plates of
XCB1 and XCB2, with XM7's row raised 0.5 um, passed sign-off, but IB2's extracted capacitance to
VSS rose from 8.31 to 9.83 fF and OUT's to VDD from 4.12 to 4.59 fF.

**Cause:** XCB2's plate edge saw XRT's substrate ring, and XM7's gate rows saw the substrate
between the new VTF well and the VDD well. IB2 is a bias gate held to VDD by XCB2; capacitance to
VSS works against that coupling.

**Fix:** XRT moved above XCB1, the VDD strip restored, XM7's row raised 1.5 um with its well drawn
down to 1.3 um from the VTF well, and the OUT strap raised 1 um: IB2 to VSS 8.11 fF, OUT to VDD
4.35 fF (layout/sense_amp.tcl).
